Becwell read column, a read of 0 then of 1 with the neighbours opposite
* ==============================================================================
* column.sp          Interior read column on the real control chain
* ==============================================================================

* ------------------------------------------------------------------------------
* Wire loads of the array
* ------------------------------------------------------------------------------
* The parameters c_* come from the extracted 8 by 8 tile, per cell of its
* middle column and row, scaled to the 127 unselected cells of a column or
* the 16 cells of a row. benches/column.py writes them beside this deck.
* The bitline loads are written for 127 unselected cells, and this bench
* selects two rows, so they are cut to 126 here.
.param unselected_share = {126/127}

* ------------------------------------------------------------------------------
* Three columns and their selected row
* ------------------------------------------------------------------------------
* Columns l and r are the aggressors, column v the victim. Row 127 holds 1 in
* the victim and row 126 holds 0, so the victim bitline reads 0 and then 1. LQ
* and LQB set the data of the 126 unselected cells of every column.
.subckt column_slice PA PB PA_ZERO WLEN_R WLEN_W CLAMP PCH_B SAE ISO WE LAT CLK D_V D_N
+ PROBE PROBEB TRIP LQ LQB VDD VDDP VVSS VHOST VSS

* Row 127
XROW   PA PB WLEN_R WLEN_W CLAMP wwl rwl rwlb VDDP VSS row_driver

XCL    wbl_l wblb_l rbl_l wwl rwl rwlb VDD VVSS VSS bitcell10t
XCV    wbl_v wblb_v rbl_v wwl rwl rwlb VDD VVSS VSS bitcell10t
XCR    wbl_r wblb_r rbl_r wwl rwl rwlb VDD VVSS VSS bitcell10t

XGRWL  VSS rwl  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=26
XGRWLB VSS rwlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=13
XGWWL  VSS wwl  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=26

CWRWL  rwl  VSS {c_rwl}
CWRWLB rwlb VSS {c_rwlb}
CWWWL  wwl  VSS {c_wwl}

* Row 126
XROW0  PA_ZERO PB WLEN_R WLEN_W CLAMP wwl0 rwl0 rwlb0 VDDP VSS row_driver

XCL0   wbl_l wblb_l rbl_l wwl0 rwl0 rwlb0 VDD VVSS VSS bitcell10t
XCV0   wbl_v wblb_v rbl_v wwl0 rwl0 rwlb0 VDD VVSS VSS bitcell10t
XCR0   wbl_r wblb_r rbl_r wwl0 rwl0 rwlb0 VDD VVSS VSS bitcell10t

XGRWL0  VSS rwl0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=26
XGRWLB0 VSS rwlb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=13
XGWWL0  VSS wwl0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=26

CWRWL0  rwl0  VSS {c_rwl}
CWRWLB0 rwlb0 VSS {c_rwlb}
CWWWL0  wwl0  VSS {c_wwl}

* ------------------------------------------------------------------------------
* Unselected cells, 126 a column
* ------------------------------------------------------------------------------
* Read ports with RWL low and RWLB high, write access drains on the bitlines.
XUL1   rbl_l  VSS  xu_l VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=126
XUL2   xu_l   LQB  yu_l VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=126
XUL3   yu_l   VSS  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=126
XUL4   VDD    VDDP xu_l VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126
XULA   wbl_l  VSS  LQ   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126
XULB   wblb_l VSS  LQB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126

XUV1   rbl_v  VSS  xu_v VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=126
XUV2   xu_v   LQB  yu_v VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=126
XUV3   yu_v   VSS  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=126
XUV4   VDD    VDDP xu_v VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126
XUVA   wbl_v  VSS  LQ   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126
XUVB   wblb_v VSS  LQB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126

XUR1   rbl_r  VSS  xu_r VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=126
XUR2   xu_r   LQB  yu_r VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=126
XUR3   yu_r   VSS  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=126
XUR4   VDD    VDDP xu_r VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126
XURA   wbl_r  VSS  LQ   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126
XURB   wblb_r VSS  LQB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126

* ------------------------------------------------------------------------------
* Bitline wire
* ------------------------------------------------------------------------------
* Every net that a read sees static counts as ground, including the outer
* neighbours of the aggressors.
CGL    rbl_l  VSS    {c_rbl_l_gnd*unselected_share}
CGV    rbl_v  VSS    {c_rbl_v_gnd*unselected_share}
CGR    rbl_r  VSS    {c_rbl_r_gnd*unselected_share}
CSLA   rbl_l  wbl_l  {c_rbl_l_wbl*unselected_share}
CSLB   rbl_l  wblb_l {c_rbl_l_wblb*unselected_share}
CSVA   rbl_v  wbl_v  {c_rbl_v_wbl*unselected_share}
CSVB   rbl_v  wblb_v {c_rbl_v_wblb*unselected_share}
CSRA   rbl_r  wbl_r  {c_rbl_r_wbl*unselected_share}
CSRB   rbl_r  wblb_r {c_rbl_r_wblb*unselected_share}
CNLV   rbl_l  rbl_v  {c_rbl_lv*unselected_share}
CNVR   rbl_v  rbl_r  {c_rbl_vr*unselected_share}

CWLA   wbl_l  VSS    {c_wbl_l_gnd*unselected_share}
CWLB   wblb_l VSS    {c_wblb_l_gnd*unselected_share}
CWVA   wbl_v  VSS    {c_wbl_v_gnd*unselected_share}
CWVB   wblb_v VSS    {c_wblb_v_gnd*unselected_share}
CWRA   wbl_r  VSS    {c_wbl_r_gnd*unselected_share}
CWRB   wblb_r VSS    {c_wblb_r_gnd*unselected_share}

* ------------------------------------------------------------------------------
* Column periphery and host capture
* ------------------------------------------------------------------------------
XPL    rbl_l PCH_B VDDP rbl_precharge
XPV    rbl_v PCH_B VDDP rbl_precharge
XPR    rbl_r PCH_B VDDP rbl_precharge

XSL    rbl_l SAE ISO q_l VDDP VDD VSS sense_skewed
XSV    rbl_v SAE ISO q_v VDDP VDD VSS sense_skewed
XSR    rbl_r SAE ISO q_r VDDP VDD VSS sense_skewed

XWL    D_N WE LAT wbl_l wblb_l VDDP VSS write_driver
XWV    D_V WE LAT wbl_v wblb_v VDDP VSS write_driver
XWR    D_N WE LAT wbl_r wblb_r VDDP VSS write_driver

XFL    CLK q_l VSS VSS VHOST VHOST o_l sky130_fd_sc_hd__dfxtp_1
XFV    CLK q_v VSS VSS VHOST VHOST o_v sky130_fd_sc_hd__dfxtp_1
XFR    CLK q_r VSS VSS VHOST VHOST o_r sky130_fd_sc_hd__dfxtp_1

* Trip probe
* Off through the accesses, where it leaks RBL toward TRIP at 0 V. Once CLK
* has stopped, this transmission gate drives RBL from TRIP, so the trip is
* taken on the very sense inverter that reads. The nFET's body sits on TRIP,
* as in an isolated p-well, because with its source near mid-rail and its body
* on VSS it could not keep RBL on the ramp at ss, 0 C, 1.62 V.
XPRBN  rbl_v PROBE  TRIP TRIP sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPRBP  rbl_v PROBEB TRIP VDD  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58

.ends column_slice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VHOST  vhost  0 {vdd}

* ------------------------------------------------------------------------------
* Host, one 40 ns cycle at 25 MHz each
* ------------------------------------------------------------------------------
* CLK rises at 10 ns and every 40 ns after. RST_N is released before the first
* edge, and the sequencer raises ACC_EN on the third, where an access may
* start. The host changes its inputs on falling edges, so its flops present
* them just after the next rising edge. Cycle 2 (90 ns) writes 1 into the
* victim and 0 into the aggressors of row 127, cycle 3 writes the inverse into
* row 126, cycle 4 reads row 126 and cycle 5 reads row 127, so the read of 1
* starts from the precharge that follows a read of 0. Cycle 6 captures it.
* CLK then stops low, with the precharge off, for the trip ramp.
Vhost_clk   host_clk   0 PWL(0n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd}
+ 70n {vdd} 70.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd}
+ 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 190n {vdd} 190.1n 0 210n 0 210.1n {vdd}
+ 230n {vdd} 230.1n 0 250n 0 250.1n {vdd} 270n {vdd} 270.1n 0)
Vhost_rst_n host_rst_n 0 PWL(0n 0 5n 0 5.5n {vdd})
Vhost_sleep host_sleep 0 PWL(0n 0)
Vhost_cen   host_cen   0 PWL(0n {vdd} 70n {vdd} 70.5n 0 230n 0 230.5n {vdd})
Vhost_wen   host_wen   0 PWL(0n {vdd} 70n {vdd} 70.5n 0 150n 0 150.5n {vdd})
Vhost_a0    host_a0    0 PWL(0n 0 70n 0 70.5n {vdd} 110n {vdd} 110.5n 0 190n 0 190.5n {vdd})
Vhost_a     host_a     0 PWL(0n 0 70n 0 70.5n {vdd})
Vhost_d_v   host_d_v   0 PWL(0n 0 70n 0 70.5n {vdd} 110n {vdd} 110.5n 0)
Vhost_d_n   host_d_n   0 PWL(0n {vdd} 70n {vdd} 70.5n 0 110n 0 110.5n {vdd})

XCLK   host_clk   0 0 vhost vhost clk   sky130_fd_sc_hd__clkbuf_4
XSLEEP host_sleep 0 0 vhost vhost sleep sky130_fd_sc_hd__buf_2
XRST   host_rst_n 0 0 vhost vhost rst_n sky130_fd_sc_hd__buf_2

XHCEN clk host_cen 0 0 vhost vhost cen sky130_fd_sc_hd__dfxtp_1
XHWEN clk host_wen 0 0 vhost vhost wen sky130_fd_sc_hd__dfxtp_1
XHA0  clk host_a0  0 0 vhost vhost a0  sky130_fd_sc_hd__dfxtp_1
XHA1  clk host_a   0 0 vhost vhost a1  sky130_fd_sc_hd__dfxtp_1
XHA2  clk host_a   0 0 vhost vhost a2  sky130_fd_sc_hd__dfxtp_1
XHA3  clk host_a   0 0 vhost vhost a3  sky130_fd_sc_hd__dfxtp_1
XHA4  clk host_a   0 0 vhost vhost a4  sky130_fd_sc_hd__dfxtp_1
XHA5  clk host_a   0 0 vhost vhost a5  sky130_fd_sc_hd__dfxtp_1
XHA6  clk host_a   0 0 vhost vhost a6  sky130_fd_sc_hd__dfxtp_1
XHDV  clk host_d_v 0 0 vhost vhost d_v sky130_fd_sc_hd__dfxtp_1
XHDN  clk host_d_n 0 0 vhost vhost d_n sky130_fd_sc_hd__dfxtp_1

XHRDY clk ready 0 0 vhost vhost ready_host sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Sequencer and power switch on the always-on supply
* ------------------------------------------------------------------------------
XSEQ clk rst_n sleep hdr_en ftr_en clamp iso acc_en ready vdd 0 sequencer
XPSW hdr_en ftr_en vdd vddp vvss 0 power_switch

* ------------------------------------------------------------------------------
* Timing control and its wires
* ------------------------------------------------------------------------------
XTIM clk cen wen acc_en iso wlen_r_far wlen_w_far we_far pch_b wlen_r wlen_w we sae lat vddp 0 timing_ctrl

* Estimated wire loads: the enables cross 128 rows (350 um) to row 127 at the
* far end, and WE crosses 16 columns (80 um).
Rwlen_r1 wlen_r    wlen_r_1   104
Rwlen_r2 wlen_r_1  wlen_r_2   104
Rwlen_r3 wlen_r_2  wlen_r_far 104
Cwlen_r1 wlen_r_1   0 23f
Cwlen_r2 wlen_r_2   0 23f
Cwlen_r3 wlen_r_far 0 23f
Rwlen_w1 wlen_w    wlen_w_1   104
Rwlen_w2 wlen_w_1  wlen_w_2   104
Rwlen_w3 wlen_w_2  wlen_w_far 104
Cwlen_w1 wlen_w_1   0 23f
Cwlen_w2 wlen_w_2   0 23f
Cwlen_w3 wlen_w_far 0 23f
Rwe      we        we_far     70
Cwe      we_far    0 16f
Csae     sae       0 16f
Cpch     pch_b     0 16f
Clat     lat       0 16f

* Gates of the 124 other row drivers
Xload_wlen_r_p vddp wlen_r_far vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=124
Xload_wlen_r_n 0    wlen_r_far 0    0    sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=124
Xload_wlen_w_p vddp wlen_w_far vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=124
Xload_wlen_w_n 0    wlen_w_far 0    0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=124
Xload_clamp    0    clamp      0    0    sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=248

* Gates of the 10 other columns
Xload_pch_b    vddp pch_b  vddp vddp sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=10
Xload_sae_p    vddp sae    vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20
Xload_sae_n    0    sae    0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20
Xload_iso_p    vdd  iso    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=10
Xload_iso_q    vddp iso    vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
Xload_iso_n    0    iso    0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20
Xload_we_p     vddp we_far vddp vddp sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=20
Xload_we_n     0    we_far 0    0    sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58 m=20
Xload_lat_p    vddp lat    vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20
Xload_lat_n    0    lat    0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20

* ------------------------------------------------------------------------------
* Predecoder and its lines
* ------------------------------------------------------------------------------
XPRE a0 a1 a2 a3 a4 a5 a6 lat
+ pa_near_0 pa_near_1 pa_near_2 pa_near_3 pa_near_4 pa_near_5 pa_near_6 pa_near_7
+ pb_near_0 pb_near_1 pb_near_2 pb_near_3 pb_near_4 pb_near_5 pb_near_6 pb_near_7
+ pb_near_8 pb_near_9 pb_near_10 pb_near_11 pb_near_12 pb_near_13 pb_near_14 pb_near_15
+ vddp 0 predecoder

* Each line is 350 um of wire across the rows in one pi section, loaded by
* the row gates of its 16 (PA) or 8 (PB) rows. Both slices sit on rows 126
* and 127.
Rpa_7     pa_near_7  pa_7 312
Cpa_near_7 pa_near_7 0 35f
Cpa_7     pa_7       0 35f
Xload_pa_7_rp vddp pa_7 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Xload_pa_7_rn 0    pa_7 0    0    sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=14
Xload_pa_7_wp vddp pa_7 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14
Xload_pa_7_wn 0    pa_7 0    0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=14
Rpa_6     pa_near_6  pa_6 312
Cpa_near_6 pa_near_6 0 35f
Cpa_6     pa_6       0 35f
Xload_pa_6_rp vddp pa_6 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Xload_pa_6_rn 0    pa_6 0    0    sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=14
Xload_pa_6_wp vddp pa_6 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14
Xload_pa_6_wn 0    pa_6 0    0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=14
Rpb_15     pb_near_15 pb_15 312
Cpb_near_15 pb_near_15 0 35f
Cpb_15     pb_15      0 35f
* Both slices hold rows 126 and 127, so four of PB_15's eight row drivers are
* real and the other four are lumped here.
Xload_pb_15_rp vddp pb_15 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
Xload_pb_15_rn 0    pb_15 0    0    sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=4
Xload_pb_15_wp vddp pb_15 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xload_pb_15_wn 0    pb_15 0    0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4

* The other lines are taken as lumped wire and gate capacitance at the near end.
.subckt predecode_line LINE VDDP VSS rows=8
CWIRE  LINE VSS 70f
XRP    VDDP LINE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={rows}
XRN    VSS  LINE VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m={rows}
XWP    VDDP LINE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={rows}
XWN    VSS  LINE VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m={rows}
.ends predecode_line

XLPA0  pa_near_0  vddp 0 predecode_line rows=16
XLPA1  pa_near_1  vddp 0 predecode_line rows=16
XLPA2  pa_near_2  vddp 0 predecode_line rows=16
XLPA3  pa_near_3  vddp 0 predecode_line rows=16
XLPA4  pa_near_4  vddp 0 predecode_line rows=16
XLPA5  pa_near_5  vddp 0 predecode_line rows=16
XLPB0  pb_near_0  vddp 0 predecode_line
XLPB1  pb_near_1  vddp 0 predecode_line
XLPB2  pb_near_2  vddp 0 predecode_line
XLPB3  pb_near_3  vddp 0 predecode_line
XLPB4  pb_near_4  vddp 0 predecode_line
XLPB5  pb_near_5  vddp 0 predecode_line
XLPB6  pb_near_6  vddp 0 predecode_line
XLPB7  pb_near_7  vddp 0 predecode_line
XLPB8  pb_near_8  vddp 0 predecode_line
XLPB9  pb_near_9  vddp 0 predecode_line
XLPB10 pb_near_10 vddp 0 predecode_line
XLPB11 pb_near_11 vddp 0 predecode_line
XLPB12 pb_near_12 vddp 0 predecode_line
XLPB13 pb_near_13 vddp 0 predecode_line
XLPB14 pb_near_14 vddp 0 predecode_line

* ------------------------------------------------------------------------------
* Trip ramp
* ------------------------------------------------------------------------------
* The probe takes RBL to 0.75 VDD and ramps it down to 0.40 VDD at
* trip_slope, which is slow enough that halving it moves the trip by under 1 mV.
.param trip_slope = 1e6
.param trip_start = 280n
.param trip_stop  = {trip_start + 0.35*vdd/trip_slope}
VTRIP  trip       0 PWL(0n 0 272n 0 273n {0.75*vdd} {trip_start} {0.75*vdd} {trip_stop} {0.40*vdd})
VPROBE  probe_src  0 PWL(0n 0 274n 0 275n {vdd})
VPROBEB probeb_src 0 PWL(0n {vdd} 274n {vdd} 275n 0)
RPROBE  probe_src  probe  10k
RPROBEB probeb_src probeb 10k

* ------------------------------------------------------------------------------
* Background patterns
* ------------------------------------------------------------------------------
* Slice a: the 127 unselected cells of each column store 0; slice b: they store 1.
XA pa_7 pb_15 pa_6 wlen_r_far wlen_w_far clamp pch_b sae iso we_far lat clk d_v d_n probe probeb trip 0 vdd
+ vdd vddp vvss vhost 0 column_slice
XB pa_7 pb_15 pa_6 wlen_r_far wlen_w_far clamp pch_b sae iso we_far lat clk d_v d_n probe probeb trip vdd 0
+ vdd vddp vvss vhost 0 column_slice

* Cells start opposite to the data of their writes, so that every write must flip them.
.ic v(xa.xcv.q)=0 v(xa.xcv.qb)={vdd} v(xa.xcl.qb)=0 v(xa.xcl.q)={vdd} v(xa.xcr.qb)=0 v(xa.xcr.q)={vdd}
.ic v(xb.xcv.q)=0 v(xb.xcv.qb)={vdd} v(xb.xcl.qb)=0 v(xb.xcl.q)={vdd} v(xb.xcr.qb)=0 v(xb.xcr.q)={vdd}
.ic v(xa.xcv0.qb)=0 v(xa.xcv0.q)={vdd} v(xa.xcl0.q)=0 v(xa.xcl0.qb)={vdd} v(xa.xcr0.q)=0 v(xa.xcr0.qb)={vdd}
.ic v(xb.xcv0.qb)=0 v(xb.xcv0.q)={vdd} v(xb.xcl0.q)=0 v(xb.xcl0.qb)={vdd} v(xb.xcr0.q)=0 v(xb.xcr0.qb)={vdd}

.save v(vdd) v(clk) v(vddp) v(pch_b) v(sae) v(xa.wwl) v(xa.wwl0) v(xa.xcv.q) v(xa.xcv0.q)
.save v(xa.rwl) v(xa.rwl0) v(xa.rbl_v) v(xa.q_v) v(xa.xsv.sn) v(xa.o_l) v(xa.o_v) v(xa.o_r)
.save v(xb.rwl) v(xb.rwl0) v(xb.rbl_v) v(xb.q_v) v(xb.xsv.sn) v(xb.o_l) v(xb.o_v) v(xb.o_r)

.tran 0.5n {trip_stop + 2n}

.control
run

let half  = v(vdd)[0]/2
let halfp = v(vddp)[0]/2

* Read controls after the falling edge of cycle 5
meas tran clkfall when v(clk)=$&half fall=1 td=220n
meas tran pchrise when v(pch_b)=$&halfp rise=1 td=220n
meas tran saerise when v(sae)=$&halfp rise=1 td=220n

* Read of 0 (cycle 4, row 126) and of 1 (cycle 5, row 127)
meas tran wl0a when v(xa.rwl0)=$&half rise=1
meas tran wl0b when v(xb.rwl0)=$&half rise=1
meas tran wl1a when v(xa.rwl)=$&half rise=1
meas tran wl1b when v(xb.rwl)=$&half rise=1
meas tran q0a when v(xa.q_v)=$&half fall=1 td=190n
meas tran q0b when v(xb.q_v)=$&half fall=1 td=190n
meas tran q1a when v(xa.q_v)=$&half rise=1 td=215n
meas tran q1b when v(xb.q_v)=$&half rise=1 td=215n

* Victim bitline 10 ns after the wordline of the read of 1
let m1a = wl1a + 10n
let m1b = wl1b + 10n
meas tran rbla find v(xa.rbl_v) at=$&m1a
meas tran rblb find v(xb.rbl_v) at=$&m1b

* Writes, wordline to cell node
meas tran ww1 when v(xa.wwl)=$&half rise=1
meas tran ww0 when v(xa.wwl0)=$&half rise=1
meas tran cq1 when v(xa.xcv.q)=$&half rise=1 td=90n
meas tran cq0 when v(xa.xcv0.q)=$&half fall=1 td=130n

* Precharge to 90% after the read of 0
let p90 = v(vddp)[0] * 0.9
meas tran pch0 when v(pch_b)=$&halfp fall=1 td=205n
meas tran pch90a when v(xa.rbl_v)=$&p90 rise=1 td=205n
meas tran pch90b when v(xb.rbl_v)=$&p90 rise=1 td=205n

* Host capture at the end of each read
meas tran o0la find v(xa.o_l) at=213n
meas tran o0va find v(xa.o_v) at=213n
meas tran o0ra find v(xa.o_r) at=213n
meas tran o1la find v(xa.o_l) at=253n
meas tran o1va find v(xa.o_v) at=253n
meas tran o1ra find v(xa.o_r) at=253n
meas tran o0lb find v(xb.o_l) at=213n
meas tran o0vb find v(xb.o_v) at=213n
meas tran o0rb find v(xb.o_r) at=213n
meas tran o1lb find v(xb.o_l) at=253n
meas tran o1vb find v(xb.o_v) at=253n
meas tran o1rb find v(xb.o_r) at=253n

* Trip, where SN crosses VDDP/2 on the ramp
meas tran tripta when v(xa.xsv.sn)=$&halfp rise=1 td=276n
meas tran triptb when v(xb.xsv.sn)=$&halfp rise=1 td=276n
meas tran tripa find v(xa.rbl_v) at=$&tripta
meas tran tripb find v(xb.rbl_v) at=$&triptb
let before = tripta - 1n
let after  = tripta + 1n
meas tran rampbefore find v(xa.rbl_v) at=$&before
meas tran rampafter find v(xa.rbl_v) at=$&after

let errors = (o1la gt half) + (o1va lt half) + (o1ra gt half) + (o0la lt half) + (o0va gt half) + (o0ra lt half)
let errors = errors + (o1lb gt half) + (o1vb lt half) + (o1rb gt half) + (o0lb lt half) + (o0vb gt half) + (o0rb lt half)
echo "errors = $&errors"

* Each pattern printed on its own, column.py takes the worst
let read1_a   = (q1a - wl1a) * 1e9
let read1_b   = (q1b - wl1b) * 1e9
let read0_a   = (q0a - wl0a) * 1e9
let read0_b   = (q0b - wl0b) * 1e9
let margin_a  = (rbla - tripa) * 1e3
let margin_b  = (rblb - tripb) * 1e3
let trip_a    = tripa * 1e3
let trip_b    = tripb * 1e3
let rbl1_a    = rbla * 1e3
let rbl1_b    = rblb * 1e3
let precharge_a = (pch90a - pch0) * 1e9
let precharge_b = (pch90b - pch0) * 1e9
let order_pch = (pchrise - clkfall) * 1e9
let order_sae = (saerise - clkfall) * 1e9
let order_rwl = (wl1a - clkfall) * 1e9
let write     = max(cq1 - ww1, cq0 - ww0) * 1e9
let slope     = (rampbefore - rampafter) * 500
echo "t_pch_b_rise_ns = $&order_pch"
echo "t_sae_rise_ns = $&order_sae"
echo "t_rwl_rise_ns = $&order_rwl"
echo "trip_slope_mv_ns = $&slope"
echo "t_write_ns = $&write"
echo "t_precharge_a_ns = $&precharge_a"
echo "t_precharge_b_ns = $&precharge_b"
echo "t_read1_a_ns = $&read1_a"
echo "t_read1_b_ns = $&read1_b"
echo "t_read0_a_ns = $&read0_a"
echo "t_read0_b_ns = $&read0_b"
echo "read1_margin_a_mv = $&margin_a"
echo "read1_margin_b_mv = $&margin_b"
echo "trip_a_mv = $&trip_a"
echo "trip_b_mv = $&trip_b"
echo "rbl1_a_mv = $&rbl1_a"
echo "rbl1_b_mv = $&rbl1_b"
.endc

.end
