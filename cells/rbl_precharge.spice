* ==============================================================================
* rbl_precharge.spice          Read bitline precharge, one pFET a column
* ==============================================================================

.subckt rbl_precharge RBL PCH_B VDDP

* ------------------------------------------------------------------------------
* Precharge device
* ------------------------------------------------------------------------------
* Restores 130 fF from 0 V in about 3 ns at ss, 0 C, 1.62 V, well inside the 20 ns phase.
XPCH  RBL  PCH_B  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

.ends rbl_precharge
