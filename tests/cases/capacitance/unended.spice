* The subcircuit is cut off before its end.
.subckt bitcell_tile RBL0 VSS
Cw0 RBL0 VSS 0.6f
