* The tile as drawn in the schematic, with no capacitor.
.subckt bitcell_tile WBL0 WBLB0 RBL0 WWL0 RWL0 RWLB0 VDD VVSS VSS
XR0C0 WBL0 WBLB0 RBL0 WWL0 RWL0 RWLB0 VDD VVSS VSS bitcell10t
.ends bitcell_tile
