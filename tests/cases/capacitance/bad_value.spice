* One capacitor value is not a number.
.subckt bitcell_tile RBL0 WBL0 VSS
Cw0 RBL0 VSS 0.6f
Cw1 RBL0 WBL0 0.6x
.ends bitcell_tile
