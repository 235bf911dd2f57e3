* ==============================================================================
* write_driver.spice          Data latch and write bitline driver
* ==============================================================================

.subckt write_driver D WE LAT WBL WBLB VDDP VSS

* ------------------------------------------------------------------------------
* Data latch, transparent while LAT is high
* ------------------------------------------------------------------------------
XAP   LATB LAT  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN   LATB LAT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clocked inverter from D, so DN carries the inverted bit.
XIP1  IP   D    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XIP2  DN   LATB IP   VDDP sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XIN2  DN   LAT  IN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1  IN   D    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DL drives one pull-down gate and the feedback, so it is a little stronger.
XDP   DL   DN   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN   DL   DN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XKP1  KP   DL   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP2  DN   LAT  KP   VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2  DN   LATB KN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN1  KN   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Write pull-downs
* ------------------------------------------------------------------------------
* Each stack pulls 100 fF of bitline to 0.1 VDDP in about 1 ns at ss, 0 C, 1.62 V.
XW0E  WBL  WE   W0   VSS  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XW0D  W0   DN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XW1E  WBLB WE   W1   VSS  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XW1D  W1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Bitline pull-ups
* ------------------------------------------------------------------------------
* Cross-coupled pair keeps the high bitline at VDDP during a write.
XXP0  WBL  WBLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XXP1  WBLB WBL  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* Both bitlines are driven high whenever WE is low, because each one shields an RBL.
* The low bitline is restored within about 3 ns at ss, 0 C, 1.62 V.
XHP0  WBL  WE   VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XHP1  WBLB WE   VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

.ends write_driver
