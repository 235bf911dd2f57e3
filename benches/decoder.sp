Becwell decoder bench, input-latch race at two row changes
* ==============================================================================
* decoder.sp          Row decoder race between enables and addresses
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VHOST  vhost  0 {vdd}

* ------------------------------------------------------------------------------
* Host, one 40 ns cycle at 25 MHz each
* ------------------------------------------------------------------------------
* CLK rises at 10 ns and every 40 ns after, and the sequencer raises ACC_EN
* on the third edge. The host changes its inputs on falling edges, so its
* flops present them just after the next rising edge: a write of row 127 at
* 90 ns, a read of row 126 at 130 ns, a write of row 126 at 170 ns and a read
* of row 127 at 210 ns. The row changes race at 130 ns and at 210 ns.
Vhost_clk   host_clk   0 PWL(0n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd}
+ 70n {vdd} 70.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd}
+ 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 190n {vdd} 190.1n 0 210n 0 210.1n {vdd}
+ 230n {vdd} 230.1n 0 250n 0 250.1n {vdd})
Vhost_rst_n host_rst_n 0 PWL(0n 0 5n 0 5.5n {vdd})
Vhost_sleep host_sleep 0 PWL(0n 0)
Vhost_cen   host_cen   0 PWL(0n {vdd} 70n {vdd} 70.5n 0 230n 0 230.5n {vdd})
Vhost_wen   host_wen   0 PWL(0n {vdd} 70n {vdd} 70.5n 0 110n 0 110.5n {vdd}
+ 150n {vdd} 150.5n 0 190n 0 190.5n {vdd})
Vhost_a0    host_a0    0 PWL(0n 0 70n 0 70.5n {vdd} 110n {vdd} 110.5n 0 190n 0 190.5n {vdd})
Vhost_a     host_a     0 PWL(0n {vdd})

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

* ------------------------------------------------------------------------------
* Sequencer and power switch on the always-on supply
* ------------------------------------------------------------------------------
XSEQ clk rst_n sleep hdr_en ftr_en clamp iso acc_en ready vdd 0 sequencer
XPSW hdr_en ftr_en vdd vddp vvss 0 power_switch

* ------------------------------------------------------------------------------
* Timing control and its wires
* ------------------------------------------------------------------------------
XTIM clk cen wen acc_en iso wlen_r_far wlen_w_far we_far pch_b wlen_r wlen_w we sae lat vddp 0 timing_ctrl

* Estimated wire loads: the enables cross 128 rows (350 um) to rows 126 and
* 127 at the far end, and WE crosses 16 columns (80 um).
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
Cwe      we_far     0 16f
Csae     sae        0 16f
Cclamp   clamp      0 69f
Cpch     pch_b      0 16f
Clat     lat        0 16f

* Gates of the 126 other row drivers, clamps included
Xload_wlen_r_p vddp wlen_r_far vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=126
Xload_wlen_r_n 0    wlen_r_far 0    0    sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=126
Xload_wlen_w_p vddp wlen_w_far vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126
Xload_wlen_w_n 0    wlen_w_far 0    0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=126
Xload_clamp    0    clamp      0    0    sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=252

* Gates of the 16 columns
Xload_pch_b    vddp pch_b  vddp vddp sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=16
Xload_sae_p    vddp sae    vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
Xload_sae_n    0    sae    0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
Xload_iso_p    vdd  iso    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=16
Xload_iso_q    vddp iso    vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
Xload_iso_n    0    iso    0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
Xload_we_p     vddp we_far vddp vddp sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=32
Xload_we_n     0    we_far 0    0    sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58 m=32
Xload_lat_p    vddp lat    vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
Xload_lat_n    0    lat    0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32

* ------------------------------------------------------------------------------
* Predecoder and its lines
* ------------------------------------------------------------------------------
XPRE a0 a1 a2 a3 a4 a5 a6 lat
+ pa_near_0 pa_near_1 pa_near_2 pa_near_3 pa_near_4 pa_near_5 pa_near_6 pa_near_7
+ pb_near_0 pb_near_1 pb_near_2 pb_near_3 pb_near_4 pb_near_5 pb_near_6 pb_near_7
+ pb_near_8 pb_near_9 pb_near_10 pb_near_11 pb_near_12 pb_near_13 pb_near_14 pb_near_15
+ vddp 0 predecoder

* Each line is 350 um of wire across the rows in one pi section, loaded at
* its far end by the row gates of its 16 (PA) or 8 (PB) rows that are not
* simulated as row drivers.
.subckt predecode_line NEAR FAR VDDP VSS rows=16
RWIRE  NEAR FAR 312
CNEAR  NEAR VSS 35f
CFAR   FAR  VSS 35f
XRP    VDDP FAR VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={rows}
XRN    VSS  FAR VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m={rows}
XWP    VDDP FAR VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={rows}
XWN    VSS  FAR VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m={rows}
.ends predecode_line

XLPA0  pa_near_0  pa_0  vddp 0 predecode_line rows=16
XLPA1  pa_near_1  pa_1  vddp 0 predecode_line rows=16
XLPA2  pa_near_2  pa_2  vddp 0 predecode_line rows=16
XLPA3  pa_near_3  pa_3  vddp 0 predecode_line rows=16
XLPA4  pa_near_4  pa_4  vddp 0 predecode_line rows=16
XLPA5  pa_near_5  pa_5  vddp 0 predecode_line rows=16
XLPA6  pa_near_6  pa_6  vddp 0 predecode_line rows=15
XLPA7  pa_near_7  pa_7  vddp 0 predecode_line rows=15
XLPB0  pb_near_0  pb_0  vddp 0 predecode_line rows=8
XLPB1  pb_near_1  pb_1  vddp 0 predecode_line rows=8
XLPB2  pb_near_2  pb_2  vddp 0 predecode_line rows=8
XLPB3  pb_near_3  pb_3  vddp 0 predecode_line rows=8
XLPB4  pb_near_4  pb_4  vddp 0 predecode_line rows=8
XLPB5  pb_near_5  pb_5  vddp 0 predecode_line rows=8
XLPB6  pb_near_6  pb_6  vddp 0 predecode_line rows=8
XLPB7  pb_near_7  pb_7  vddp 0 predecode_line rows=8
XLPB8  pb_near_8  pb_8  vddp 0 predecode_line rows=8
XLPB9  pb_near_9  pb_9  vddp 0 predecode_line rows=8
XLPB10 pb_near_10 pb_10 vddp 0 predecode_line rows=8
XLPB11 pb_near_11 pb_11 vddp 0 predecode_line rows=8
XLPB12 pb_near_12 pb_12 vddp 0 predecode_line rows=8
XLPB13 pb_near_13 pb_13 vddp 0 predecode_line rows=8
XLPB14 pb_near_14 pb_14 vddp 0 predecode_line rows=8
XLPB15 pb_near_15 pb_15 vddp 0 predecode_line rows=6

* ------------------------------------------------------------------------------
* Rows 126 and 127 at the far end
* ------------------------------------------------------------------------------
XROW126 pa_6 pb_15 wlen_r_far wlen_w_far clamp wwl_126 rwl_126 rwlb_126 vddp 0 row_driver
XROW127 pa_7 pb_15 wlen_r_far wlen_w_far clamp wwl_127 rwl_127 rwlb_127 vddp 0 row_driver

* Wordline wire of 16 cells of 4.5 um, and the gates of their 16 cells
Cwwl_126  wwl_126  0 15f
Crwl_126  rwl_126  0 15f
Crwlb_126 rwlb_126 0 15f
Xgate_wwl_126  0 wwl_126  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
Xgate_rwl_126  0 rwl_126  0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32
Xgate_rwlb_126 0 rwlb_126 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
Cwwl_127  wwl_127  0 15f
Crwl_127  rwl_127  0 15f
Crwlb_127 rwlb_127 0 15f
Xgate_wwl_127  0 wwl_127  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
Xgate_rwl_127  0 rwl_127  0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32
Xgate_rwlb_127 0 rwlb_127 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.save v(wlen_w_far) v(pa_6) v(pa_7) v(pb_15)
+ v(wwl_126) v(rwl_126) v(wwl_127) v(rwl_127)
+ @m.xrow126.xwn3.msky130_fd_pr__nfet_01v8[vth]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A 20 ps step puts the margins within 3 ps of a 10 ps step at ff_hot, where
* 50 ps moved them by 18 ps.
tran 10p 255n 0 20p
wrdata decoder.txt v(wlen_w_far) v(pa_6) v(pa_7) v(pb_15) v(wwl_126) v(rwl_126) v(wwl_127) v(rwl_127) @m.xrow126.xwn3.msky130_fd_pr__nfet_01v8[vth]
.endc

.end
