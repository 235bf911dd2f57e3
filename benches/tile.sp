Becwell drawn 8 by 8 tile, checkerboard and inverse through every extracted cell
* ==============================================================================
* tile.sp          Write and read of every cell of the drawn tile
* ==============================================================================

* ------------------------------------------------------------------------------
* Tile
* ------------------------------------------------------------------------------
* VVSS is tied to VSS here because the footer is judged in the macro bench.
XTILE
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7
+ vdd 0 0 bitcell_tile

* ------------------------------------------------------------------------------
* Periphery blocks
* ------------------------------------------------------------------------------
* Only the tile is drawn, so the blocks around it are simulated from their
* schematics.
.include ../cells/row_driver.spice
.include ../cells/write_driver.spice
.include ../cells/rbl_precharge.spice
.include ../cells/sense_skewed.spice

* ------------------------------------------------------------------------------
* Row drivers, one a row
* ------------------------------------------------------------------------------
* PA selects the row and PB is held high, as a predecoder would for one block.
XROW0  pa0 pb wlen_r wlen_w clamp WWL0 RWL0 RWLB0 vddp 0 row_driver
XROW1  pa1 pb wlen_r wlen_w clamp WWL1 RWL1 RWLB1 vddp 0 row_driver
XROW2  pa2 pb wlen_r wlen_w clamp WWL2 RWL2 RWLB2 vddp 0 row_driver
XROW3  pa3 pb wlen_r wlen_w clamp WWL3 RWL3 RWLB3 vddp 0 row_driver
XROW4  pa4 pb wlen_r wlen_w clamp WWL4 RWL4 RWLB4 vddp 0 row_driver
XROW5  pa5 pb wlen_r wlen_w clamp WWL5 RWL5 RWLB5 vddp 0 row_driver
XROW6  pa6 pb wlen_r wlen_w clamp WWL6 RWL6 RWLB6 vddp 0 row_driver
XROW7  pa7 pb wlen_r wlen_w clamp WWL7 RWL7 RWLB7 vddp 0 row_driver

* ------------------------------------------------------------------------------
* Column periphery
* ------------------------------------------------------------------------------
XWD0   d0 we lat WBL0 WBLB0 vddp 0 write_driver
XWD1   d1 we lat WBL1 WBLB1 vddp 0 write_driver
XWD2   d2 we lat WBL2 WBLB2 vddp 0 write_driver
XWD3   d3 we lat WBL3 WBLB3 vddp 0 write_driver
XWD4   d4 we lat WBL4 WBLB4 vddp 0 write_driver
XWD5   d5 we lat WBL5 WBLB5 vddp 0 write_driver
XWD6   d6 we lat WBL6 WBLB6 vddp 0 write_driver
XWD7   d7 we lat WBL7 WBLB7 vddp 0 write_driver

XPCH0  RBL0 pch_b vddp rbl_precharge
XPCH1  RBL1 pch_b vddp rbl_precharge
XPCH2  RBL2 pch_b vddp rbl_precharge
XPCH3  RBL3 pch_b vddp rbl_precharge
XPCH4  RBL4 pch_b vddp rbl_precharge
XPCH5  RBL5 pch_b vddp rbl_precharge
XPCH6  RBL6 pch_b vddp rbl_precharge
XPCH7  RBL7 pch_b vddp rbl_precharge

XSA0   RBL0 sae iso q0 vddp vdd 0 sense_skewed
XSA1   RBL1 sae iso q1 vddp vdd 0 sense_skewed
XSA2   RBL2 sae iso q2 vddp vdd 0 sense_skewed
XSA3   RBL3 sae iso q3 vddp vdd 0 sense_skewed
XSA4   RBL4 sae iso q4 vddp vdd 0 sense_skewed
XSA5   RBL5 sae iso q5 vddp vdd 0 sense_skewed
XSA6   RBL6 sae iso q6 vddp vdd 0 sense_skewed
XSA7   RBL7 sae iso q7 vddp vdd 0 sense_skewed

XFF0   clk q0 0 0 vdd vdd o0 sky130_fd_sc_hd__dfxtp_1
XFF1   clk q1 0 0 vdd vdd o1 sky130_fd_sc_hd__dfxtp_1
XFF2   clk q2 0 0 vdd vdd o2 sky130_fd_sc_hd__dfxtp_1
XFF3   clk q3 0 0 vdd vdd o3 sky130_fd_sc_hd__dfxtp_1
XFF4   clk q4 0 0 vdd vdd o4 sky130_fd_sc_hd__dfxtp_1
XFF5   clk q5 0 0 vdd vdd o5 sky130_fd_sc_hd__dfxtp_1
XFF6   clk q6 0 0 vdd vdd o6 sky130_fd_sc_hd__dfxtp_1
XFF7   clk q7 0 0 vdd vdd o7 sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VDDP   vddp   0 {vdd}

* ------------------------------------------------------------------------------
* Controls, one 40 ns cycle at 25 MHz each
* ------------------------------------------------------------------------------
* Cycles 0 to 7 write checkerboard into rows 0 to 7, cycles 8 to 15 read them,
* cycles 16 to 23 write the inverse and cycles 24 to 31 read it. Precharge and
* LAT follow CLK high, the wordline and SAE follow CLK low.
VCLK   in_clk    0 PULSE(0 {vdd} 0.5n 0.1n 0.1n 19.5n 40n)
VPCH   in_pch_b  0 PULSE({vdd} 0 1.5n 0.1n 0.1n 17.4n 40n)
VLAT   in_lat    0 PULSE(0 {vdd} 2n 0.1n 0.1n 15.9n 40n)
VISO   in_iso    0 PWL(0n {vdd} 5n {vdd} 5.1n 0)
VPB    in_pb     0 {vdd}
VCLMP  in_clamp  0 0

VWE    in_we      0 PWL(0n 0 21n 0 21.1n {vdd} 38.5n {vdd} 38.6n 0 61n 0 61.1n {vdd} 78.5n {vdd}
+ 78.6n 0 101n 0 101.1n {vdd} 118.5n {vdd} 118.6n 0 141n 0 141.1n {vdd} 158.5n {vdd} 158.6n 0 181n 0
+ 181.1n {vdd} 198.5n {vdd} 198.6n 0 221n 0 221.1n {vdd} 238.5n {vdd} 238.6n 0 261n 0 261.1n {vdd}
+ 278.5n {vdd} 278.6n 0 301n 0 301.1n {vdd} 318.5n {vdd} 318.6n 0 661n 0 661.1n {vdd} 678.5n {vdd}
+ 678.6n 0 701n 0 701.1n {vdd} 718.5n {vdd} 718.6n 0 741n 0 741.1n {vdd} 758.5n {vdd} 758.6n 0
+ 781n 0 781.1n {vdd} 798.5n {vdd} 798.6n 0 821n 0 821.1n {vdd} 838.5n {vdd} 838.6n 0 861n 0
+ 861.1n {vdd} 878.5n {vdd} 878.6n 0 901n 0 901.1n {vdd} 918.5n {vdd} 918.6n 0 941n 0 941.1n {vdd}
+ 958.5n {vdd} 958.6n 0)
VWLW   in_wlen_w  0 PWL(0n 0 21.5n 0 21.6n {vdd} 37.5n {vdd} 37.6n 0 61.5n 0 61.6n {vdd} 77.5n {vdd}
+ 77.6n 0 101.5n 0 101.6n {vdd} 117.5n {vdd} 117.6n 0 141.5n 0 141.6n {vdd} 157.5n {vdd} 157.6n 0
+ 181.5n 0 181.6n {vdd} 197.5n {vdd} 197.6n 0 221.5n 0 221.6n {vdd} 237.5n {vdd} 237.6n 0 261.5n 0
+ 261.6n {vdd} 277.5n {vdd} 277.6n 0 301.5n 0 301.6n {vdd} 317.5n {vdd} 317.6n 0 661.5n 0
+ 661.6n {vdd} 677.5n {vdd} 677.6n 0 701.5n 0 701.6n {vdd} 717.5n {vdd} 717.6n 0 741.5n 0
+ 741.6n {vdd} 757.5n {vdd} 757.6n 0 781.5n 0 781.6n {vdd} 797.5n {vdd} 797.6n 0 821.5n 0
+ 821.6n {vdd} 837.5n {vdd} 837.6n 0 861.5n 0 861.6n {vdd} 877.5n {vdd} 877.6n 0 901.5n 0
+ 901.6n {vdd} 917.5n {vdd} 917.6n 0 941.5n 0 941.6n {vdd} 957.5n {vdd} 957.6n 0)
VWLR   in_wlen_r  0 PWL(0n 0 341n 0 341.1n {vdd} 359.5n {vdd} 359.6n 0 381n 0 381.1n {vdd}
+ 399.5n {vdd} 399.6n 0 421n 0 421.1n {vdd} 439.5n {vdd} 439.6n 0 461n 0 461.1n {vdd} 479.5n {vdd}
+ 479.6n 0 501n 0 501.1n {vdd} 519.5n {vdd} 519.6n 0 541n 0 541.1n {vdd} 559.5n {vdd} 559.6n 0
+ 581n 0 581.1n {vdd} 599.5n {vdd} 599.6n 0 621n 0 621.1n {vdd} 639.5n {vdd} 639.6n 0 981n 0
+ 981.1n {vdd} 999.5n {vdd} 999.6n 0 1021n 0 1021.1n {vdd} 1039.5n {vdd} 1039.6n 0 1061n 0
+ 1061.1n {vdd} 1079.5n {vdd} 1079.6n 0 1101n 0 1101.1n {vdd} 1119.5n {vdd} 1119.6n 0 1141n 0
+ 1141.1n {vdd} 1159.5n {vdd} 1159.6n 0 1181n 0 1181.1n {vdd} 1199.5n {vdd} 1199.6n 0 1221n 0
+ 1221.1n {vdd} 1239.5n {vdd} 1239.6n 0 1261n 0 1261.1n {vdd} 1279.5n {vdd} 1279.6n 0)
VSAE   in_sae     0 PWL(0n 0 341.5n 0 341.6n {vdd} 360n {vdd} 360.1n 0 381.5n 0 381.6n {vdd}
+ 400n {vdd} 400.1n 0 421.5n 0 421.6n {vdd} 440n {vdd} 440.1n 0 461.5n 0 461.6n {vdd} 480n {vdd}
+ 480.1n 0 501.5n 0 501.6n {vdd} 520n {vdd} 520.1n 0 541.5n 0 541.6n {vdd} 560n {vdd} 560.1n 0
+ 581.5n 0 581.6n {vdd} 600n {vdd} 600.1n 0 621.5n 0 621.6n {vdd} 640n {vdd} 640.1n 0 981.5n 0
+ 981.6n {vdd} 1000n {vdd} 1000.1n 0 1021.5n 0 1021.6n {vdd} 1040n {vdd} 1040.1n 0 1061.5n 0
+ 1061.6n {vdd} 1080n {vdd} 1080.1n 0 1101.5n 0 1101.6n {vdd} 1120n {vdd} 1120.1n 0 1141.5n 0
+ 1141.6n {vdd} 1160n {vdd} 1160.1n 0 1181.5n 0 1181.6n {vdd} 1200n {vdd} 1200.1n 0 1221.5n 0
+ 1221.6n {vdd} 1240n {vdd} 1240.1n 0 1261.5n 0 1261.6n {vdd} 1280n {vdd} 1280.1n 0)

VPA0   in_pa0     0 PWL(0n {vdd} 41n {vdd} 41.1n 0 321n 0 321.1n {vdd} 361n {vdd} 361.1n 0 641n 0
+ 641.1n {vdd} 681n {vdd} 681.1n 0 961n 0 961.1n {vdd} 1001n {vdd} 1001.1n 0)
VPA1   in_pa1     0 PWL(0n 0 41n 0 41.1n {vdd} 81n {vdd} 81.1n 0 361n 0 361.1n {vdd} 401n {vdd}
+ 401.1n 0 681n 0 681.1n {vdd} 721n {vdd} 721.1n 0 1001n 0 1001.1n {vdd} 1041n {vdd} 1041.1n 0)
VPA2   in_pa2     0 PWL(0n 0 81n 0 81.1n {vdd} 121n {vdd} 121.1n 0 401n 0 401.1n {vdd} 441n {vdd}
+ 441.1n 0 721n 0 721.1n {vdd} 761n {vdd} 761.1n 0 1041n 0 1041.1n {vdd} 1081n {vdd} 1081.1n 0)
VPA3   in_pa3     0 PWL(0n 0 121n 0 121.1n {vdd} 161n {vdd} 161.1n 0 441n 0 441.1n {vdd} 481n {vdd}
+ 481.1n 0 761n 0 761.1n {vdd} 801n {vdd} 801.1n 0 1081n 0 1081.1n {vdd} 1121n {vdd} 1121.1n 0)
VPA4   in_pa4     0 PWL(0n 0 161n 0 161.1n {vdd} 201n {vdd} 201.1n 0 481n 0 481.1n {vdd} 521n {vdd}
+ 521.1n 0 801n 0 801.1n {vdd} 841n {vdd} 841.1n 0 1121n 0 1121.1n {vdd} 1161n {vdd} 1161.1n 0)
VPA5   in_pa5     0 PWL(0n 0 201n 0 201.1n {vdd} 241n {vdd} 241.1n 0 521n 0 521.1n {vdd} 561n {vdd}
+ 561.1n 0 841n 0 841.1n {vdd} 881n {vdd} 881.1n 0 1161n 0 1161.1n {vdd} 1201n {vdd} 1201.1n 0)
VPA6   in_pa6     0 PWL(0n 0 241n 0 241.1n {vdd} 281n {vdd} 281.1n 0 561n 0 561.1n {vdd} 601n {vdd}
+ 601.1n 0 881n 0 881.1n {vdd} 921n {vdd} 921.1n 0 1201n 0 1201.1n {vdd} 1241n {vdd} 1241.1n 0)
VPA7   in_pa7     0 PWL(0n 0 281n 0 281.1n {vdd} 321n {vdd} 321.1n 0 601n 0 601.1n {vdd} 641n {vdd}
+ 641.1n 0 921n 0 921.1n {vdd} 961n {vdd} 961.1n 0 1241n 0 1241.1n {vdd})

VD0    in_d0      0 PWL(0n 0 41n 0 41.1n {vdd} 81n {vdd} 81.1n 0 121n 0 121.1n {vdd} 161n {vdd}
+ 161.1n 0 201n 0 201.1n {vdd} 241n {vdd} 241.1n 0 281n 0 281.1n {vdd} 681n {vdd} 681.1n 0 721n 0
+ 721.1n {vdd} 761n {vdd} 761.1n 0 801n 0 801.1n {vdd} 841n {vdd} 841.1n 0 881n 0 881.1n {vdd}
+ 921n {vdd} 921.1n 0)
VD1    in_d1      0 PWL(0n {vdd} 41n {vdd} 41.1n 0 81n 0 81.1n {vdd} 121n {vdd} 121.1n 0 161n 0
+ 161.1n {vdd} 201n {vdd} 201.1n 0 241n 0 241.1n {vdd} 281n {vdd} 281.1n 0 681n 0 681.1n {vdd}
+ 721n {vdd} 721.1n 0 761n 0 761.1n {vdd} 801n {vdd} 801.1n 0 841n 0 841.1n {vdd} 881n {vdd}
+ 881.1n 0 921n 0 921.1n {vdd})
VD2    in_d2      0 PWL(0n 0 41n 0 41.1n {vdd} 81n {vdd} 81.1n 0 121n 0 121.1n {vdd} 161n {vdd}
+ 161.1n 0 201n 0 201.1n {vdd} 241n {vdd} 241.1n 0 281n 0 281.1n {vdd} 681n {vdd} 681.1n 0 721n 0
+ 721.1n {vdd} 761n {vdd} 761.1n 0 801n 0 801.1n {vdd} 841n {vdd} 841.1n 0 881n 0 881.1n {vdd}
+ 921n {vdd} 921.1n 0)
VD3    in_d3      0 PWL(0n {vdd} 41n {vdd} 41.1n 0 81n 0 81.1n {vdd} 121n {vdd} 121.1n 0 161n 0
+ 161.1n {vdd} 201n {vdd} 201.1n 0 241n 0 241.1n {vdd} 281n {vdd} 281.1n 0 681n 0 681.1n {vdd}
+ 721n {vdd} 721.1n 0 761n 0 761.1n {vdd} 801n {vdd} 801.1n 0 841n 0 841.1n {vdd} 881n {vdd}
+ 881.1n 0 921n 0 921.1n {vdd})
VD4    in_d4      0 PWL(0n 0 41n 0 41.1n {vdd} 81n {vdd} 81.1n 0 121n 0 121.1n {vdd} 161n {vdd}
+ 161.1n 0 201n 0 201.1n {vdd} 241n {vdd} 241.1n 0 281n 0 281.1n {vdd} 681n {vdd} 681.1n 0 721n 0
+ 721.1n {vdd} 761n {vdd} 761.1n 0 801n 0 801.1n {vdd} 841n {vdd} 841.1n 0 881n 0 881.1n {vdd}
+ 921n {vdd} 921.1n 0)
VD5    in_d5      0 PWL(0n {vdd} 41n {vdd} 41.1n 0 81n 0 81.1n {vdd} 121n {vdd} 121.1n 0 161n 0
+ 161.1n {vdd} 201n {vdd} 201.1n 0 241n 0 241.1n {vdd} 281n {vdd} 281.1n 0 681n 0 681.1n {vdd}
+ 721n {vdd} 721.1n 0 761n 0 761.1n {vdd} 801n {vdd} 801.1n 0 841n 0 841.1n {vdd} 881n {vdd}
+ 881.1n 0 921n 0 921.1n {vdd})
VD6    in_d6      0 PWL(0n 0 41n 0 41.1n {vdd} 81n {vdd} 81.1n 0 121n 0 121.1n {vdd} 161n {vdd}
+ 161.1n 0 201n 0 201.1n {vdd} 241n {vdd} 241.1n 0 281n 0 281.1n {vdd} 681n {vdd} 681.1n 0 721n 0
+ 721.1n {vdd} 761n {vdd} 761.1n 0 801n 0 801.1n {vdd} 841n {vdd} 841.1n 0 881n 0 881.1n {vdd}
+ 921n {vdd} 921.1n 0)
VD7    in_d7      0 PWL(0n {vdd} 41n {vdd} 41.1n 0 81n 0 81.1n {vdd} 121n {vdd} 121.1n 0 161n 0
+ 161.1n {vdd} 201n {vdd} 201.1n 0 241n 0 241.1n {vdd} 281n {vdd} 281.1n 0 681n 0 681.1n {vdd}
+ 721n {vdd} 721.1n 0 761n 0 761.1n {vdd} 801n {vdd} 801.1n 0 841n 0 841.1n {vdd} 881n {vdd}
+ 881.1n 0 921n 0 921.1n {vdd})

XBCLK  in_clk    0 0 vdd vdd clk    sky130_fd_sc_hd__buf_4
XBPCH  in_pch_b  0 0 vdd vdd pch_b  sky130_fd_sc_hd__buf_4
XBLAT  in_lat    0 0 vdd vdd lat    sky130_fd_sc_hd__buf_4
XBWE   in_we     0 0 vdd vdd we     sky130_fd_sc_hd__buf_4
XBWLW  in_wlen_w 0 0 vdd vdd wlen_w sky130_fd_sc_hd__buf_4
XBWLR  in_wlen_r 0 0 vdd vdd wlen_r sky130_fd_sc_hd__buf_4
XBSAE  in_sae    0 0 vdd vdd sae    sky130_fd_sc_hd__buf_4
XBISO  in_iso    0 0 vdd vdd iso    sky130_fd_sc_hd__buf_4
XBPB   in_pb     0 0 vdd vdd pb     sky130_fd_sc_hd__buf_4
XBCLMP in_clamp  0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_4
XBPA0  in_pa0   0 0 vdd vdd pa0    sky130_fd_sc_hd__buf_2
XBPA1  in_pa1   0 0 vdd vdd pa1    sky130_fd_sc_hd__buf_2
XBPA2  in_pa2   0 0 vdd vdd pa2    sky130_fd_sc_hd__buf_2
XBPA3  in_pa3   0 0 vdd vdd pa3    sky130_fd_sc_hd__buf_2
XBPA4  in_pa4   0 0 vdd vdd pa4    sky130_fd_sc_hd__buf_2
XBPA5  in_pa5   0 0 vdd vdd pa5    sky130_fd_sc_hd__buf_2
XBPA6  in_pa6   0 0 vdd vdd pa6    sky130_fd_sc_hd__buf_2
XBPA7  in_pa7   0 0 vdd vdd pa7    sky130_fd_sc_hd__buf_2
XBD0   in_d0    0 0 vdd vdd d0     sky130_fd_sc_hd__buf_2
XBD1   in_d1    0 0 vdd vdd d1     sky130_fd_sc_hd__buf_2
XBD2   in_d2    0 0 vdd vdd d2     sky130_fd_sc_hd__buf_2
XBD3   in_d3    0 0 vdd vdd d3     sky130_fd_sc_hd__buf_2
XBD4   in_d4    0 0 vdd vdd d4     sky130_fd_sc_hd__buf_2
XBD5   in_d5    0 0 vdd vdd d5     sky130_fd_sc_hd__buf_2
XBD6   in_d6    0 0 vdd vdd d6     sky130_fd_sc_hd__buf_2
XBD7   in_d7    0 0 vdd vdd d7     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------
* Every cell starts opposite to its first write, so that each write must flip it.
.ic v(xtile.xr0c0.q)={vdd} v(xtile.xr0c1.q)=0 v(xtile.xr0c2.q)={vdd} v(xtile.xr0c3.q)=0
.ic v(xtile.xr0c4.q)={vdd} v(xtile.xr0c5.q)=0 v(xtile.xr0c6.q)={vdd} v(xtile.xr0c7.q)=0
.ic v(xtile.xr1c0.q)=0 v(xtile.xr1c1.q)={vdd} v(xtile.xr1c2.q)=0 v(xtile.xr1c3.q)={vdd}
.ic v(xtile.xr1c4.q)=0 v(xtile.xr1c5.q)={vdd} v(xtile.xr1c6.q)=0 v(xtile.xr1c7.q)={vdd}
.ic v(xtile.xr2c0.q)={vdd} v(xtile.xr2c1.q)=0 v(xtile.xr2c2.q)={vdd} v(xtile.xr2c3.q)=0
.ic v(xtile.xr2c4.q)={vdd} v(xtile.xr2c5.q)=0 v(xtile.xr2c6.q)={vdd} v(xtile.xr2c7.q)=0
.ic v(xtile.xr3c0.q)=0 v(xtile.xr3c1.q)={vdd} v(xtile.xr3c2.q)=0 v(xtile.xr3c3.q)={vdd}
.ic v(xtile.xr3c4.q)=0 v(xtile.xr3c5.q)={vdd} v(xtile.xr3c6.q)=0 v(xtile.xr3c7.q)={vdd}
.ic v(xtile.xr4c0.q)={vdd} v(xtile.xr4c1.q)=0 v(xtile.xr4c2.q)={vdd} v(xtile.xr4c3.q)=0
.ic v(xtile.xr4c4.q)={vdd} v(xtile.xr4c5.q)=0 v(xtile.xr4c6.q)={vdd} v(xtile.xr4c7.q)=0
.ic v(xtile.xr5c0.q)=0 v(xtile.xr5c1.q)={vdd} v(xtile.xr5c2.q)=0 v(xtile.xr5c3.q)={vdd}
.ic v(xtile.xr5c4.q)=0 v(xtile.xr5c5.q)={vdd} v(xtile.xr5c6.q)=0 v(xtile.xr5c7.q)={vdd}
.ic v(xtile.xr6c0.q)={vdd} v(xtile.xr6c1.q)=0 v(xtile.xr6c2.q)={vdd} v(xtile.xr6c3.q)=0
.ic v(xtile.xr6c4.q)={vdd} v(xtile.xr6c5.q)=0 v(xtile.xr6c6.q)={vdd} v(xtile.xr6c7.q)=0
.ic v(xtile.xr7c0.q)=0 v(xtile.xr7c1.q)={vdd} v(xtile.xr7c2.q)=0 v(xtile.xr7c3.q)={vdd}
.ic v(xtile.xr7c4.q)=0 v(xtile.xr7c5.q)={vdd} v(xtile.xr7c6.q)=0 v(xtile.xr7c7.q)={vdd}

.save v(vdd) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)

.tran 0.2n 1285n 0 1n

.control
run

* ------------------------------------------------------------------------------
* Bits captured by the output flip-flops after each read cycle
* ------------------------------------------------------------------------------
* A read of cycle k is captured on the rising edge at 40 (k + 1) + 0.5 ns. A bit
* counts as wrong unless it is within 20% of its rail, so an undefined level or
* a measure that failed is wrong too.
let high = v(vdd)[0] * 0.8
let low = v(vdd)[0] * 0.2
let errors = 0
let reads = 0
foreach phase 0 1
  foreach row 0 1 2 3 4 5 6 7
    let cycle = 8 + 16 * $phase + $row
    let sample = 40n * (cycle + 1) + 3n
    foreach column 0 1 2 3 4 5 6 7
      let bit = $phase + $row + $column
      let bit = bit - 2 * floor(bit / 2)
      let seen = -1
      meas tran seen find v(o$column) at=$&sample
      if bit eq 1
        if seen lt high
          let errors = errors + 1
        end
      else
        if (seen gt low) or (seen lt -low)
          let errors = errors + 1
        end
      end
      let reads = reads + 1
    end
  end
end
echo "bits_read = $&reads"
echo "errors = $&errors"
.endc

.end
