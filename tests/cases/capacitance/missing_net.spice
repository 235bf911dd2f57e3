* The tile of tile.spice with every capacitor of WBLB2 lost.
.subckt bitcell_tile_decoy RBL2 WBL2 VSS
C0 RBL2 WBL2 9f
C1 RBL2 VSS 9f
.ends bitcell_tile_decoy

.subckt bitcell_tile WBL0 WBL1 WBL2 WBL3 WBL4 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4
+ RBL0 RBL1 RBL2 RBL3 RBL4 WWL0 WWL1 RWL0 RWL1 RWLB0 RWLB1 VDD VVSS VSS
X0 RBL2 RWL1 x2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* column 1
Cw0 RBL1 VSS 0.6f
Cw1 RBL1 VDD 2e-16
Cw2 RBL1 WBL1 0.8f
Cw3 RBL1 WBLB1 400a
Cw4 RBL0 RBL1 0.1f
Cw5 RBL1 RBL2 0.06f
Cw6 WBL1 VSS 0.4f
Cw7 WBLB1 VSS 0.3f
* column 2, one pair written twice in both orders
Cw8 RBL2 VSS 0.5f
Cw9 VSS RBL2 0.1f
Cw10 RBL2 VDD 0.3f
Cw11 RBL2 WBL2
+ 1.0f
* RBL2 to WBLB2 lost
Cw13 RBL2 RBL3 0.02f
Cw14 RBL2 x2 0.04f
Cw15 WBL2 VSS 0.5f
Cw16 WBL2 VDD 0.1f
* WBLB2 lost
* column 3
Cw18 RBL3 VSS 0.7f
Cw19 RBL3 WBL3 0.9f
Cw20 RBL3 WBLB3 0.5f
Cw21 RBL3 RBL4 0.08f
Cw22 WBL3 VSS 0.45f
Cw23 WBLB3 VSS 0.35f
* row 1
Cw24 RWL1 VSS 2.0f
Cw25 RWL1 RWLB1 0.4f
Cw26 RWLB1 VSS 1.0f
Cw27 VDD WWL1 1.5f
Cw28 RWL1 RWL1 5f
.ends bitcell_tile
