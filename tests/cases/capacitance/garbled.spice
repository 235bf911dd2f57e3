* One capacitor line has lost its value.
.subckt bitcell_tile RBL0 RBL1 WBL0 VSS
Cw0 RBL0 VSS 0.6f
Cw1 RBL0 WBL0
Cw2 RBL0 RBL1 0.1f
.ends bitcell_tile
