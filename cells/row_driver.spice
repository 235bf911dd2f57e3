* ==============================================================================
* row_driver.spice          Row gate and wordline drivers for one row
* ==============================================================================

.subckt row_driver PA PB WLEN_R WLEN_W CLAMP WWL RWL RWLB VDDP VSS

* ------------------------------------------------------------------------------
* Read row gate, its output is RWLB
* ------------------------------------------------------------------------------
* RWLB drives 16 MR4 gates and about 70 um of wire, near 26 fF.
XRP1  RWLB PA     VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP2  RWLB PB     VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP3  RWLB WLEN_R VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRN1  RWLB PA     RN1  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XRN2  RN1  PB     RN2  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XRN3  RN2  WLEN_R VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Read wordline driver
* ------------------------------------------------------------------------------
* RWL carries 32 read-port gates, near 46 fF, and must rise in well under 1 ns.
XRWP  RWL  RWLB   VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XRWN  RWL  RWLB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Write row gate and wordline driver
* ------------------------------------------------------------------------------
XWP1  WWLB PA     VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP2  WWLB PB     VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP3  WWLB WLEN_W VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN1  WWLB PA     WN1  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XWN2  WN1  PB     WN2  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XWN3  WN2  WLEN_W VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* WWL carries 32 access gates, near 37 fF.
XWWP  WWL  WWLB   VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XWWN  WWL  WWLB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Always-on wordline clamps
* ------------------------------------------------------------------------------
* Sized to win against a driver output that glitches while VDDP ramps.
XCLW  WWL  CLAMP  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XCLR  RWL  CLAMP  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

.ends row_driver
