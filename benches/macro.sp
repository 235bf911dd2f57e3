Becwell macro bench: critical row and column through sleep and wake
* ==============================================================================
* macro.sp          Whole macro slice, write, read, sleep and wake
* ==============================================================================

.param scenario  = 1
.param vvss_deep = 0.6

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The macro and the host logic draw from separate sources, so that read
* energy counts the macro alone. The patch's supply is taken as its regulator
* and the chip's grid, 5 Ohm and 2 nH in series, with 100 pF of decoupling
* beside the macro.
VDD      vsupply   0 {vdd}
Rsupply  vsupply   vsupply_l 5
Lsupply  vsupply_l vdd       2n
Cdecap   vdd       0         100p
VHOST    vhost     0 {vdd}

* ------------------------------------------------------------------------------
* Host
* ------------------------------------------------------------------------------
.include macro_stimulus.inc

XCLK   host_clk   0 0 vhost vhost clk   sky130_fd_sc_hd__clkbuf_4
XSLEEP host_sleep 0 0 vhost vhost sleep sky130_fd_sc_hd__buf_2
XRST   host_rst_n 0 0 vhost vhost rst_n sky130_fd_sc_hd__buf_2

XHCEN clk host_cen 0 0 vhost vhost cen sky130_fd_sc_hd__dfxtp_1
XHWEN clk host_wen 0 0 vhost vhost wen sky130_fd_sc_hd__dfxtp_1
XHA0  clk host_a0  0 0 vhost vhost a0  sky130_fd_sc_hd__dfxtp_1
XHA1  clk host_a1  0 0 vhost vhost a1  sky130_fd_sc_hd__dfxtp_1
XHA2  clk host_a2  0 0 vhost vhost a2  sky130_fd_sc_hd__dfxtp_1
XHA3  clk host_a3  0 0 vhost vhost a3  sky130_fd_sc_hd__dfxtp_1
XHA4  clk host_a4  0 0 vhost vhost a4  sky130_fd_sc_hd__dfxtp_1
XHA5  clk host_a5  0 0 vhost vhost a5  sky130_fd_sc_hd__dfxtp_1
XHA6  clk host_a6  0 0 vhost vhost a6  sky130_fd_sc_hd__dfxtp_1
XHD0  clk host_d0  0 0 vhost vhost d_0  sky130_fd_sc_hd__dfxtp_1
XHD1  clk host_d1  0 0 vhost vhost d_1  sky130_fd_sc_hd__dfxtp_1
XHD2  clk host_d2  0 0 vhost vhost d_2  sky130_fd_sc_hd__dfxtp_1
XHD3  clk host_d3  0 0 vhost vhost d_3  sky130_fd_sc_hd__dfxtp_1
XHD4  clk host_d4  0 0 vhost vhost d_4  sky130_fd_sc_hd__dfxtp_1
XHD5  clk host_d5  0 0 vhost vhost d_5  sky130_fd_sc_hd__dfxtp_1
XHD6  clk host_d6  0 0 vhost vhost d_6  sky130_fd_sc_hd__dfxtp_1
XHD7  clk host_d7  0 0 vhost vhost d_7  sky130_fd_sc_hd__dfxtp_1
XHD8  clk host_d8  0 0 vhost vhost d_8  sky130_fd_sc_hd__dfxtp_1
XHD9  clk host_d9  0 0 vhost vhost d_9  sky130_fd_sc_hd__dfxtp_1
XHD10 clk host_d10 0 0 vhost vhost d_10 sky130_fd_sc_hd__dfxtp_1
XHD11 clk host_d11 0 0 vhost vhost d_11 sky130_fd_sc_hd__dfxtp_1
XHD12 clk host_d12 0 0 vhost vhost d_12 sky130_fd_sc_hd__dfxtp_1
XHD13 clk host_d13 0 0 vhost vhost d_13 sky130_fd_sc_hd__dfxtp_1
XHD14 clk host_d14 0 0 vhost vhost d_14 sky130_fd_sc_hd__dfxtp_1
XHD15 clk host_d15 0 0 vhost vhost d_15 sky130_fd_sc_hd__dfxtp_1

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
Cwe      we_far    0 16f
Csae     sae       0 16f
* CLAMP crosses 128 rows (350 um) to its 256 clamp gates.
Cclamp   clamp     0 69f
Cpch     pch_b     0 16f
Clat     lat       0 16f

* ------------------------------------------------------------------------------
* Row decoder: predecoder, rows 126 and 127
* ------------------------------------------------------------------------------
XPRE a0 a1 a2 a3 a4 a5 a6 lat
+ pa_near_0 pa_near_1 pa_near_2 pa_near_3 pa_near_4 pa_near_5 pa_near_6 pa_near_7
+ pb_near_0 pb_near_1 pb_near_2 pb_near_3 pb_near_4 pb_near_5 pb_near_6 pb_near_7
+ pb_near_8 pb_near_9 pb_near_10 pb_near_11 pb_near_12 pb_near_13 pb_near_14 pb_near_15
+ vddp 0 predecoder

XROW126 pa_6 pb_15 wlen_r_far wlen_w_far clamp wwl_126 rwl_126 rwlb_126 vddp 0 row_driver
XROW127 pa_7 pb_15 wlen_r_far wlen_w_far clamp wwl_127 rwl_127 rwlb_127 vddp 0 row_driver

* Estimated wordline wire, 16 cells of 4.5 um
Cwwl_126  wwl_126  0 15f
Crwl_126  rwl_126  0 15f
Crwlb_126 rwlb_126 0 15f
Cwwl_127  wwl_127  0 15f
Crwl_127  rwl_127  0 15f
Crwlb_127 rwlb_127 0 15f

* ------------------------------------------------------------------------------
* Array slice, sense and write columns, host capture flops
* ------------------------------------------------------------------------------
.include macro_slice.inc

* Deepest sleep at the start: VDDP collapsed, VVSS at its clamp level
.ic v(vddp)=0 v(vvss)={vvss_deep}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.save v(clk) v(sleep) i(VDD) v(vdd) v(hdr_en) v(vddp) v(vvss)
+ v(q_0) v(q_1) v(q_2) v(q_3) v(q_4) v(q_5) v(q_6) v(q_7)
+ v(q_8) v(q_9) v(q_10) v(q_11) v(q_12) v(q_13) v(q_14) v(q_15)
+ v(qc_0) v(qc_1) v(qc_2) v(qc_3) v(qc_4) v(qc_5) v(qc_6) v(qc_7)
+ v(qc_8) v(qc_9) v(qc_10) v(qc_11) v(qc_12) v(qc_13) v(qc_14) v(qc_15)
+ v(wwl_126) v(rwl_126) v(wwl_127) v(rwl_127)
* The sequencer's eight flip-flops by their RTL names (step[1] is CLAMP's), counted
* while CLK is stopped
+ v(xseq.n_reset_meta) v(xseq.n_reset_n) v(xseq.n_step_0_) v(xseq.n_power_on)
+ v(ready) v(acc_en) v(clamp) v(iso)
* Header and VDDP pull-down currents, and the pull-down's gate
+ @m.xpsw.xhdr.msky130_fd_pr__pfet_01v8[id] @m.xpsw.xpd.msky130_fd_pr__nfet_01v8[id]
+ v(xpsw.pulldown_gate)
* Periphery enables, held idle from the always-on side while VDDP ramps
+ v(we) v(sae) v(wlen_w) v(wlen_r) v(pch_b) v(lat)
* Storage nodes of four real cells, for the step through a sleep
+ v(xcell_127_0.q) v(xcell_127_0.qb) v(xcell_127_1.q) v(xcell_127_1.qb)
+ v(xcell_126_0.q) v(xcell_126_0.qb) v(xcell_126_1.q) v(xcell_126_1.qb)

* The runs, one ngspice process a scenario, are started by benches/macro.py.
.end
