* ==============================================================================
* bitcell_tile.spice          Drawn 8 by 8 tile of bitcell10t
* ==============================================================================

.subckt bitcell_tile
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7
+ VDD VVSS VSS

* ------------------------------------------------------------------------------
* Row 0
* ------------------------------------------------------------------------------
XR0C0  WBL0 WBLB0 RBL0 WWL0 RWL0 RWLB0 VDD VVSS VSS bitcell10t
XR0C1  WBL1 WBLB1 RBL1 WWL0 RWL0 RWLB0 VDD VVSS VSS bitcell10t
XR0C2  WBL2 WBLB2 RBL2 WWL0 RWL0 RWLB0 VDD VVSS VSS bitcell10t
XR0C3  WBL3 WBLB3 RBL3 WWL0 RWL0 RWLB0 VDD VVSS VSS bitcell10t
XR0C4  WBL4 WBLB4 RBL4 WWL0 RWL0 RWLB0 VDD VVSS VSS bitcell10t
XR0C5  WBL5 WBLB5 RBL5 WWL0 RWL0 RWLB0 VDD VVSS VSS bitcell10t
XR0C6  WBL6 WBLB6 RBL6 WWL0 RWL0 RWLB0 VDD VVSS VSS bitcell10t
XR0C7  WBL7 WBLB7 RBL7 WWL0 RWL0 RWLB0 VDD VVSS VSS bitcell10t

* ------------------------------------------------------------------------------
* Row 1
* ------------------------------------------------------------------------------
XR1C0  WBL0 WBLB0 RBL0 WWL1 RWL1 RWLB1 VDD VVSS VSS bitcell10t
XR1C1  WBL1 WBLB1 RBL1 WWL1 RWL1 RWLB1 VDD VVSS VSS bitcell10t
XR1C2  WBL2 WBLB2 RBL2 WWL1 RWL1 RWLB1 VDD VVSS VSS bitcell10t
XR1C3  WBL3 WBLB3 RBL3 WWL1 RWL1 RWLB1 VDD VVSS VSS bitcell10t
XR1C4  WBL4 WBLB4 RBL4 WWL1 RWL1 RWLB1 VDD VVSS VSS bitcell10t
XR1C5  WBL5 WBLB5 RBL5 WWL1 RWL1 RWLB1 VDD VVSS VSS bitcell10t
XR1C6  WBL6 WBLB6 RBL6 WWL1 RWL1 RWLB1 VDD VVSS VSS bitcell10t
XR1C7  WBL7 WBLB7 RBL7 WWL1 RWL1 RWLB1 VDD VVSS VSS bitcell10t

* ------------------------------------------------------------------------------
* Row 2
* ------------------------------------------------------------------------------
XR2C0  WBL0 WBLB0 RBL0 WWL2 RWL2 RWLB2 VDD VVSS VSS bitcell10t
XR2C1  WBL1 WBLB1 RBL1 WWL2 RWL2 RWLB2 VDD VVSS VSS bitcell10t
XR2C2  WBL2 WBLB2 RBL2 WWL2 RWL2 RWLB2 VDD VVSS VSS bitcell10t
XR2C3  WBL3 WBLB3 RBL3 WWL2 RWL2 RWLB2 VDD VVSS VSS bitcell10t
XR2C4  WBL4 WBLB4 RBL4 WWL2 RWL2 RWLB2 VDD VVSS VSS bitcell10t
XR2C5  WBL5 WBLB5 RBL5 WWL2 RWL2 RWLB2 VDD VVSS VSS bitcell10t
XR2C6  WBL6 WBLB6 RBL6 WWL2 RWL2 RWLB2 VDD VVSS VSS bitcell10t
XR2C7  WBL7 WBLB7 RBL7 WWL2 RWL2 RWLB2 VDD VVSS VSS bitcell10t

* ------------------------------------------------------------------------------
* Row 3
* ------------------------------------------------------------------------------
XR3C0  WBL0 WBLB0 RBL0 WWL3 RWL3 RWLB3 VDD VVSS VSS bitcell10t
XR3C1  WBL1 WBLB1 RBL1 WWL3 RWL3 RWLB3 VDD VVSS VSS bitcell10t
XR3C2  WBL2 WBLB2 RBL2 WWL3 RWL3 RWLB3 VDD VVSS VSS bitcell10t
XR3C3  WBL3 WBLB3 RBL3 WWL3 RWL3 RWLB3 VDD VVSS VSS bitcell10t
XR3C4  WBL4 WBLB4 RBL4 WWL3 RWL3 RWLB3 VDD VVSS VSS bitcell10t
XR3C5  WBL5 WBLB5 RBL5 WWL3 RWL3 RWLB3 VDD VVSS VSS bitcell10t
XR3C6  WBL6 WBLB6 RBL6 WWL3 RWL3 RWLB3 VDD VVSS VSS bitcell10t
XR3C7  WBL7 WBLB7 RBL7 WWL3 RWL3 RWLB3 VDD VVSS VSS bitcell10t

* ------------------------------------------------------------------------------
* Row 4
* ------------------------------------------------------------------------------
XR4C0  WBL0 WBLB0 RBL0 WWL4 RWL4 RWLB4 VDD VVSS VSS bitcell10t
XR4C1  WBL1 WBLB1 RBL1 WWL4 RWL4 RWLB4 VDD VVSS VSS bitcell10t
XR4C2  WBL2 WBLB2 RBL2 WWL4 RWL4 RWLB4 VDD VVSS VSS bitcell10t
XR4C3  WBL3 WBLB3 RBL3 WWL4 RWL4 RWLB4 VDD VVSS VSS bitcell10t
XR4C4  WBL4 WBLB4 RBL4 WWL4 RWL4 RWLB4 VDD VVSS VSS bitcell10t
XR4C5  WBL5 WBLB5 RBL5 WWL4 RWL4 RWLB4 VDD VVSS VSS bitcell10t
XR4C6  WBL6 WBLB6 RBL6 WWL4 RWL4 RWLB4 VDD VVSS VSS bitcell10t
XR4C7  WBL7 WBLB7 RBL7 WWL4 RWL4 RWLB4 VDD VVSS VSS bitcell10t

* ------------------------------------------------------------------------------
* Row 5
* ------------------------------------------------------------------------------
XR5C0  WBL0 WBLB0 RBL0 WWL5 RWL5 RWLB5 VDD VVSS VSS bitcell10t
XR5C1  WBL1 WBLB1 RBL1 WWL5 RWL5 RWLB5 VDD VVSS VSS bitcell10t
XR5C2  WBL2 WBLB2 RBL2 WWL5 RWL5 RWLB5 VDD VVSS VSS bitcell10t
XR5C3  WBL3 WBLB3 RBL3 WWL5 RWL5 RWLB5 VDD VVSS VSS bitcell10t
XR5C4  WBL4 WBLB4 RBL4 WWL5 RWL5 RWLB5 VDD VVSS VSS bitcell10t
XR5C5  WBL5 WBLB5 RBL5 WWL5 RWL5 RWLB5 VDD VVSS VSS bitcell10t
XR5C6  WBL6 WBLB6 RBL6 WWL5 RWL5 RWLB5 VDD VVSS VSS bitcell10t
XR5C7  WBL7 WBLB7 RBL7 WWL5 RWL5 RWLB5 VDD VVSS VSS bitcell10t

* ------------------------------------------------------------------------------
* Row 6
* ------------------------------------------------------------------------------
XR6C0  WBL0 WBLB0 RBL0 WWL6 RWL6 RWLB6 VDD VVSS VSS bitcell10t
XR6C1  WBL1 WBLB1 RBL1 WWL6 RWL6 RWLB6 VDD VVSS VSS bitcell10t
XR6C2  WBL2 WBLB2 RBL2 WWL6 RWL6 RWLB6 VDD VVSS VSS bitcell10t
XR6C3  WBL3 WBLB3 RBL3 WWL6 RWL6 RWLB6 VDD VVSS VSS bitcell10t
XR6C4  WBL4 WBLB4 RBL4 WWL6 RWL6 RWLB6 VDD VVSS VSS bitcell10t
XR6C5  WBL5 WBLB5 RBL5 WWL6 RWL6 RWLB6 VDD VVSS VSS bitcell10t
XR6C6  WBL6 WBLB6 RBL6 WWL6 RWL6 RWLB6 VDD VVSS VSS bitcell10t
XR6C7  WBL7 WBLB7 RBL7 WWL6 RWL6 RWLB6 VDD VVSS VSS bitcell10t

* ------------------------------------------------------------------------------
* Row 7
* ------------------------------------------------------------------------------
XR7C0  WBL0 WBLB0 RBL0 WWL7 RWL7 RWLB7 VDD VVSS VSS bitcell10t
XR7C1  WBL1 WBLB1 RBL1 WWL7 RWL7 RWLB7 VDD VVSS VSS bitcell10t
XR7C2  WBL2 WBLB2 RBL2 WWL7 RWL7 RWLB7 VDD VVSS VSS bitcell10t
XR7C3  WBL3 WBLB3 RBL3 WWL7 RWL7 RWLB7 VDD VVSS VSS bitcell10t
XR7C4  WBL4 WBLB4 RBL4 WWL7 RWL7 RWLB7 VDD VVSS VSS bitcell10t
XR7C5  WBL5 WBLB5 RBL5 WWL7 RWL7 RWLB7 VDD VVSS VSS bitcell10t
XR7C6  WBL6 WBLB6 RBL6 WWL7 RWL7 RWLB7 VDD VVSS VSS bitcell10t
XR7C7  WBL7 WBLB7 RBL7 WWL7 RWL7 RWLB7 VDD VVSS VSS bitcell10t

.ends bitcell_tile
