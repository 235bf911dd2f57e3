* ==============================================================================
* sense_skewed.spice          Skewed-inverter sense, Q latch, isolation NOR
* ==============================================================================

.subckt sense_skewed RBL SAE ISO Q VDDP VDD VSS

* ------------------------------------------------------------------------------
* Skewed inverter on VDDP
* ------------------------------------------------------------------------------
* Strong pFET against a long nFET puts the trip at 0.49 to 0.64 VDDP over the
* corners, so a falling RBL is caught early.
XSP   SN   RBL  VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
* Area keeps the trip spread small, since the read-one margin is taken without trim.
XSN   SN   RBL  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
XEP   SAEB SAE  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN   SAEB SAE  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Q latch, transparent while SAE is high
* ------------------------------------------------------------------------------
* Clocked inverter from SN, so L carries the stored bit.
XTP1  TP   SN   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP2  L    SAEB TP   VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN2  L    SAE  TN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN1  TN   SN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XLP   LB   L    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN   LB   L    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Feedback pull-up also passes through an ISO pFET, so the reset below never fights it.
XFP1  FP1  LB   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP2  FP2  ISO  FP1  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP3  L    SAE  FP2  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN2  L    SAEB FN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN1  FN   LB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ISO reset
XRST  L    ISO  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Isolation NOR on VDD
* ------------------------------------------------------------------------------
* The ISO pFET sits next to VDD, so a floating LB in sleep draws no current from VDD.
* It carries the whole VDD across it through every sleep, and at L=0.15 a 1 um
* pfet_01v8 leaks about 32 nA at ff, 70 C, 1.98 V against under 2 pA from
* L=0.30 to 0.50, so it is drawn at L=0.35 in the middle of that flat range.
XOP1  OP   ISO  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XOP2  Q    LB   OP   VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XON1  Q    ISO  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON2  Q    LB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense_skewed
