* ==============================================================================
* bitcell10t.spice          10T cell, write pair and data-independent read port
* ==============================================================================

.subckt bitcell10t WBL WBLB RBL WWL RWL RWLB VDD VVSS VSS

* ------------------------------------------------------------------------------
* Storage core on VVSS
* ------------------------------------------------------------------------------
* Long, narrow pull-ups lose every write to the access pair and cut leakage.
XPU_Q   Q   QB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU_QB  QB  Q   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Bodies stay on VSS, so a raised VVSS in sleep back-biases both pull-downs.
XPD_Q   Q   QB  VVSS VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPD_QB  QB  Q   VVSS VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* ------------------------------------------------------------------------------
* Write access pair
* ------------------------------------------------------------------------------
* Minimum width is ample, since no read ever disturbs the core.
XAX_Q   WBL  WWL Q   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAX_QB  WBLB WWL QB  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Read port MR1 to MR4, regular threshold only
* ------------------------------------------------------------------------------
* Three stacked devices set the read current, so they are wider than the core.
XMR1    RBL  RWL  X   VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMR2    X    QB   Y   VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMR3    Y    RWL  VSS VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* Only holds X near VDD minus a threshold in unselected rows, so minimum size.
XMR4    VDD  RWLB X   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell10t
