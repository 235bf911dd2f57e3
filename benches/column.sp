Becwell read column with both neighbours reading the opposite bit
* ==============================================================================
* column.sp          Interior read column between two aggressor columns
* ==============================================================================

* ------------------------------------------------------------------------------
* Three columns and their selected row
* ------------------------------------------------------------------------------
* Columns l and r are the aggressors, column v the victim. LQ and LQB set the
* data of the 127 unselected cells of every column.
.subckt column_slice PA PB WLEN_R WLEN_W CLAMP PCH_B SAE ISO WE LAT CLK D_V D_N
+ PROBE LQ LQB VDD VDDP VSS

* Selected row
XROW   PA PB WLEN_R WLEN_W CLAMP wwl rwl rwlb VDDP VSS row_driver

* VVSS is tied straight to VSS because the footer is judged in the macro bench.
XCL    wbl_l wblb_l rbl_l wwl rwl rwlb VDD VSS VSS bitcell10t
XCV    wbl_v wblb_v rbl_v wwl rwl rwlb VDD VSS VSS bitcell10t
XCR    wbl_r wblb_r rbl_r wwl rwl rwlb VDD VSS VSS bitcell10t

* Gates of the other 13 cells of the row
XGRWL  VSS rwl  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=26
XGRWLB VSS rwlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=13
XGWWL  VSS wwl  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=26

* Wordline wire, estimated at 0.6 fF a cell over 16 cells (ideal C until the tile is drawn)
CWRWL  rwl  VSS 9.6f
CWRWLB rwlb VSS 9.6f
CWWWL  wwl  VSS 9.6f

* ------------------------------------------------------------------------------
* Unselected cells, 127 a column
* ------------------------------------------------------------------------------
* Read ports with RWL low and RWLB high, write access drains on the bitlines.
XUL1   rbl_l  VSS  xu_l VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XUL2   xu_l   LQB  yu_l VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XUL3   yu_l   VSS  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XUL4   VDD    VDDP xu_l VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XULA   wbl_l  VSS  LQ   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XULB   wblb_l VSS  LQB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127

XUV1   rbl_v  VSS  xu_v VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XUV2   xu_v   LQB  yu_v VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XUV3   yu_v   VSS  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XUV4   VDD    VDDP xu_v VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XUVA   wbl_v  VSS  LQ   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XUVB   wblb_v VSS  LQB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127

XUR1   rbl_r  VSS  xu_r VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XUR2   xu_r   LQB  yu_r VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XUR3   yu_r   VSS  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XUR4   VDD    VDDP xu_r VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XURA   wbl_r  VSS  LQ   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XURB   wblb_r VSS  LQB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127

* ------------------------------------------------------------------------------
* Bitline wire, estimated for 128 cells (ideal C until the tile is drawn)
* ------------------------------------------------------------------------------
* Per cell an RBL has 0.25 fF to ground, 0.2 fF to each write bitline that
* shields it, and 0.02 fF through the shield to each neighbouring RBL.
CGL    rbl_l  VSS    32f
CGV    rbl_v  VSS    32f
CGR    rbl_r  VSS    32f
CSLA   rbl_l  wbl_l  25.6f
CSLB   rbl_l  wblb_l 25.6f
CSVA   rbl_v  wbl_v  25.6f
CSVB   rbl_v  wblb_v 25.6f
CSRA   rbl_r  wbl_r  25.6f
CSRB   rbl_r  wblb_r 25.6f
CNLV   rbl_l  rbl_v  2.56f
CNVR   rbl_v  rbl_r  2.56f
* The outer neighbours of the aggressors are taken as static.
CNLO   rbl_l  VSS    2.56f
CNRO   rbl_r  VSS    2.56f

* Write bitlines, 0.25 fF a cell to ground
CWLA   wbl_l  VSS    32f
CWLB   wblb_l VSS    32f
CWVA   wbl_v  VSS    32f
CWVB   wblb_v VSS    32f
CWRA   wbl_r  VSS    32f
CWRB   wblb_r VSS    32f

* ------------------------------------------------------------------------------
* Column periphery
* ------------------------------------------------------------------------------
XPL    rbl_l PCH_B VDDP rbl_precharge
XPV    rbl_v PCH_B VDDP rbl_precharge
XPR    rbl_r PCH_B VDDP rbl_precharge

XSL    rbl_l SAE ISO q_l VDDP VDD VSS sense_skewed
XSV    rbl_v SAE ISO q_v VDDP VDD VSS sense_skewed
XSR    rbl_r SAE ISO q_r VDDP VDD VSS sense_skewed

XFL    CLK q_l VSS VSS VDD VDD o_l sky130_fd_sc_hd__dfxtp_1
XFV    CLK q_v VSS VSS VDD VDD o_v sky130_fd_sc_hd__dfxtp_1
XFR    CLK q_r VSS VSS VDD VDD o_r sky130_fd_sc_hd__dfxtp_1

XWL    D_N WE LAT wbl_l wblb_l VDDP VSS write_driver
XWV    D_V WE LAT wbl_v wblb_v VDDP VSS write_driver
XWR    D_N WE LAT wbl_r wblb_r VDDP VSS write_driver

* Trip probe
* The trip is read from the victim's own sense inverter, so it carries this
* instance's mismatch. After the last read, this weak device pulls the floating
* RBL down at a few mV/ns, and the trip is RBL where SN crosses VDDP/2. Its
* gate is grounded during the reads, where it leaks under a picoampere.
XPRB   rbl_v PROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends column_slice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VDDP   vddp   0 {vdd}

* ------------------------------------------------------------------------------
* Controls, one 40 ns cycle at 25 MHz each
* ------------------------------------------------------------------------------
* Cycle 0 writes 1 into the victim and 0 into the aggressors, cycle 1 reads,
* cycle 2 writes the inverse, cycle 3 reads, and cycle 4 finds the trip.
VCLK   in_clk    0 PWL(0n 0 0.5n 0 0.6n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0
+ 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd}
+ 180n {vdd} 180.1n 0)
VPCH   in_pch_b  0 PWL(0n 0 19n 0 19.1n {vdd} 41n {vdd} 41.1n 0 59n 0 59.1n {vdd} 81n {vdd} 81.1n 0
+ 99n 0 99.1n {vdd} 121n {vdd} 121.1n 0 139n 0 139.1n {vdd} 161n {vdd} 161.1n 0 179n 0 179.1n {vdd})
VLAT   in_lat    0 PWL(0n {vdd} 18n {vdd} 18.1n 0 42n 0 42.1n {vdd} 58n {vdd} 58.1n 0 82n 0 82.1n {vdd}
+ 98n {vdd} 98.1n 0 122n 0 122.1n {vdd} 138n {vdd} 138.1n 0)
VWE    in_we     0 PWL(0n 0 21n 0 21.1n {vdd} 38.5n {vdd} 38.6n 0 101n 0 101.1n {vdd} 118.5n {vdd} 118.6n 0)
VWLW   in_wlen_w 0 PWL(0n 0 21.5n 0 21.6n {vdd} 37.5n {vdd} 37.6n 0 101.5n 0 101.6n {vdd} 117.5n {vdd} 117.6n 0)
VWLR   in_wlen_r 0 PWL(0n 0 61n 0 61.1n {vdd} 79.5n {vdd} 79.6n 0 141n 0 141.1n {vdd} 159.5n {vdd} 159.6n 0)
VSAE   in_sae    0 PWL(0n 0 61.5n 0 61.6n {vdd} 80n {vdd} 80.1n 0 141.5n 0 141.6n {vdd} 160n {vdd} 160.1n 0
+ 181n 0 181.1n {vdd})
VISO   in_iso    0 PWL(0n {vdd} 5n {vdd} 5.1n 0)
VDV    in_d_v    0 PWL(0n {vdd} 81n {vdd} 81.1n 0)
VDN    in_d_n    0 PWL(0n 0 81n 0 81.1n {vdd})
VPA    in_pa     0 {vdd}
VPB    in_pb     0 {vdd}
VCLMP  in_clamp  0 0

XBCLK  in_clk    0 0 vdd vdd clk    sky130_fd_sc_hd__buf_4
XBPCH  in_pch_b  0 0 vdd vdd pch_b  sky130_fd_sc_hd__buf_4
XBLAT  in_lat    0 0 vdd vdd lat    sky130_fd_sc_hd__buf_2
XBWE   in_we     0 0 vdd vdd we     sky130_fd_sc_hd__buf_4
XBWLW  in_wlen_w 0 0 vdd vdd wlen_w sky130_fd_sc_hd__buf_2
XBWLR  in_wlen_r 0 0 vdd vdd wlen_r sky130_fd_sc_hd__buf_2
XBSAE  in_sae    0 0 vdd vdd sae    sky130_fd_sc_hd__buf_4
XBISO  in_iso    0 0 vdd vdd iso    sky130_fd_sc_hd__buf_2
XBDV   in_d_v    0 0 vdd vdd d_v    sky130_fd_sc_hd__buf_2
XBDN   in_d_n    0 0 vdd vdd d_n    sky130_fd_sc_hd__buf_2
XBPA   in_pa     0 0 vdd vdd pa     sky130_fd_sc_hd__buf_2
XBPB   in_pb     0 0 vdd vdd pb     sky130_fd_sc_hd__buf_2
XBCLMP in_clamp  0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_2

* Probe gate ramp through a 10 kohm source impedance
VPRB   in_probe  0 PWL(0n 0 182n 0 300n {vdd})
RPRB   in_probe  probe 10k

* ------------------------------------------------------------------------------
* Background patterns
* ------------------------------------------------------------------------------
* Slice a: the 127 unselected cells of each column store 0; slice b: they store 1.
XA     pa pb wlen_r wlen_w clamp pch_b sae iso we lat clk d_v d_n probe 0 vdd vdd vddp 0 column_slice
XB     pa pb wlen_r wlen_w clamp pch_b sae iso we lat clk d_v d_n probe vdd 0 vdd vddp 0 column_slice

* Cells start opposite to the data of cycle 0, so that the write must flip them.
.ic v(xa.xcv.q)=0 v(xa.xcl.qb)=0 v(xa.xcr.qb)=0
.ic v(xb.xcv.q)=0 v(xb.xcl.qb)=0 v(xb.xcr.qb)=0

.save v(vdd) v(vddp)
.save v(pch_b) v(xa.wwl) v(xa.xcv.q)
.save v(xa.rwl) v(xa.rbl_v) v(xa.q_v) v(xa.xsv.sn) v(xa.o_l) v(xa.o_v) v(xa.o_r)
.save v(xb.rwl) v(xb.rbl_v) v(xb.q_v) v(xb.xsv.sn) v(xb.o_l) v(xb.o_v) v(xb.o_r)

.tran 0.1n 300n

.control
run

let half  = v(vdd)[0]/2
let halfp = v(vddp)[0]/2

* Read of 1 (cycle 1) and of 0 (cycle 3)
meas tran wl1a when v(xa.rwl)=$&half rise=1
meas tran wl1b when v(xb.rwl)=$&half rise=1
meas tran wl0a when v(xa.rwl)=$&half rise=2
meas tran wl0b when v(xb.rwl)=$&half rise=2
meas tran q1a when v(xa.q_v)=$&half rise=1 td=40n
meas tran q1b when v(xb.q_v)=$&half rise=1 td=40n
meas tran q0a when v(xa.q_v)=$&half fall=1 td=120n
meas tran q0b when v(xb.q_v)=$&half fall=1 td=120n

* Bitline of the victim 10 ns after the wordline
let m1a = wl1a + 10n
let m1b = wl1b + 10n
meas tran rbla find v(xa.rbl_v) at=$&m1a
meas tran rblb find v(xb.rbl_v) at=$&m1b

* Trip
meas tran tripta when v(xa.xsv.sn)=$&halfp rise=1 td=182n
meas tran triptb when v(xb.xsv.sn)=$&halfp rise=1 td=182n
meas tran tripa find v(xa.rbl_v) at=$&tripta
meas tran tripb find v(xb.rbl_v) at=$&triptb
let tsa = tripta - 1n
let tsb = tripta + 1n
meas tran slowa find v(xa.rbl_v) at=$&tsa
meas tran slowb find v(xa.rbl_v) at=$&tsb

* Write of 1 (cycle 0) and of 0 (cycle 2), wordline to cell node
meas tran ww1 when v(xa.wwl)=$&half rise=1
meas tran ww0 when v(xa.wwl)=$&half rise=2
meas tran cq1 when v(xa.xcv.q)=$&half rise=1 td=20n
meas tran cq0 when v(xa.xcv.q)=$&half fall=1 td=100n

* Precharge of the discharged victim RBL to 90% (cycle 4)
let p90 = v(vddp)[0] * 0.9
meas tran pch0 when v(pch_b)=$&half fall=1 td=160n
meas tran pch90 when v(xa.rbl_v)=$&p90 rise=1 td=160n

* Data captured by the output flip-flops
meas tran o1la find v(xa.o_l) at=82n
meas tran o1va find v(xa.o_v) at=82n
meas tran o1ra find v(xa.o_r) at=82n
meas tran o0la find v(xa.o_l) at=162n
meas tran o0va find v(xa.o_v) at=162n
meas tran o0ra find v(xa.o_r) at=162n
meas tran o1lb find v(xb.o_l) at=82n
meas tran o1vb find v(xb.o_v) at=82n
meas tran o1rb find v(xb.o_r) at=82n
meas tran o0lb find v(xb.o_l) at=162n
meas tran o0vb find v(xb.o_v) at=162n
meas tran o0rb find v(xb.o_r) at=162n

let errors = (o1la gt half) + (o1va lt half) + (o1ra gt half) + (o0la lt half) + (o0va gt half) + (o0ra lt half)
let errors = errors + (o1lb gt half) + (o1vb lt half) + (o1rb gt half) + (o0lb lt half) + (o0vb gt half) + (o0rb lt half)
echo "errors = $&errors"

let access = (q1a - wl1a) * 1e9
let access = max(access, (q1b - wl1b) * 1e9)
let access = max(access, (q0a - wl0a) * 1e9)
let access = max(access, (q0b - wl0b) * 1e9)
let margina = (rbla - tripa) * 1e3
let marginb = (rblb - tripb) * 1e3
let margin = margina
let trip = tripa * 1e3
let rbl = rbla * 1e3
if marginb lt margina
  let margin = marginb
  let trip = tripb * 1e3
  let rbl = rblb * 1e3
end
let slope = (slowa - slowb) * 500
echo "trip_slope_mv_ns = $&slope"
let write = max(cq1 - ww1, cq0 - ww0) * 1e9
let precharge = (pch90 - pch0) * 1e9
let read1 = max(q1a - wl1a, q1b - wl1b) * 1e9
let read0 = max(q0a - wl0a, q0b - wl0b) * 1e9
echo "t_write_ns = $&write"
echo "t_precharge_ns = $&precharge"
echo "t_read1_ns = $&read1"
echo "t_read0_ns = $&read0"
if errors eq 0
  echo "t_access_ns = $&access"
end
echo "read1_margin_mv = $&margin"
echo "trip_mv = $&trip"
echo "rbl1_mv = $&rbl"
.endc

.end
