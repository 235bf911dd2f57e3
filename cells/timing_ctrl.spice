* ==============================================================================
* timing_ctrl.spice         Access phases, enables and latch clock
* ==============================================================================

.subckt timing_ctrl CLK CEN WEN ACC_EN ISO WLEN_R_END WLEN_W_END WE_END PCH_B WLEN_R
+ WLEN_W WE SAE LAT VDDP VSS

* While VDDP is off or ramping, ISO from the always-on sequencer holds every
* enable in its idle state: PCH_B, SAE, WLEN_R, WLEN_W and WE low, LAT high.
* PCH_B is the root, since it is a NOR with ISO, and every other enable follows
* from it and from the far ends through logic already in place, so the holds
* below fight no driver that is fully on. The large drivers' gates lag a fast
* VDDP ramp by a few hundred millivolts, so their holds are wider.

* ------------------------------------------------------------------------------
* Clock and far-end sense
* ------------------------------------------------------------------------------
XCKP       CLKB        CLK         VDDP        VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCKN       CLKB        CLK         VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAEP       ACC_ENB     ACC_EN      VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAEN       ACC_ENB     ACC_EN      VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Weak stacked pull-up puts the trip near a threshold, so every far end must be
* well low before the precharge and the input latches open.
XIDP1      IDLE1       WLEN_R_END  VDDP        VDDP sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XIDP2      IDLE2       WLEN_W_END  IDLE1       VDDP sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XIDP3      IDLE        WE_END      IDLE2       VDDP sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XIDN1      IDLE        WLEN_R_END  VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDN2      IDLE        WLEN_W_END  VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDN3      IDLE        WE_END      VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------
XPRP1      PCH_PRE     CLK         VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRP2      PCH_PRE     IDLE        VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRN1      PCH_PRE     IDLE        PCH_X       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRN2      PCH_X       CLK         VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPMP       PCH_MID     PCH_PRE     VDDP        VDDP sky130_fd_pr__pfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPMN       PCH_MID     PCH_PRE     VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.1740 as=0.1740 pd=1.78 ps=1.78
* PCH_B carries 16 precharge gates and 80 um of wire, near 40 fF. Its pull-up
* is a series pair at twice the old 3 um, so the NOR with ISO keeps the drive.
XPDPI      PCH_B_X     ISO         VDDP        VDDP sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XPDP       PCH_B       PCH_MID     PCH_B_X     VDDP sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XPDN       PCH_B       PCH_MID     VSS         VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XPDH       PCH_B       ISO         VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Input latch clock
* ------------------------------------------------------------------------------
* LAT stays high while ACC_EN is low, so the latches follow the host and never clock.
XLTP1      LAT_X       CLK         VDDP        VDDP sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XLTP2      LAT_PRE     ACC_ENB     LAT_X       VDDP sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XLTP3      LAT_PRE     IDLE        VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.1450 as=0.1450 pd=1.58 ps=1.58
XLTN1      LAT_PRE     CLK         LAT_Y       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLTN2      LAT_PRE     ACC_ENB     LAT_Y       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLTN3      LAT_Y       IDLE        VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* LAT carries 25 latch clocks and about 200 um of wire, near 110 fF.
XLDP       LAT         LAT_PRE     VDDP        VDDP sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XLDN       LAT         LAT_PRE     VSS         VSS  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
* LAT_PRE held low holds LAT at VDDP, the latches transparent.
XLTH       LAT_PRE     ISO         VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Taken at the driver output, so the enables wait for LAT itself to fall.
XLBP       LATB        LAT         VDDP        VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLBN       LATB        LAT         VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* CEN and WEN latches, transparent while LAT is high
* ------------------------------------------------------------------------------
* Each pin drives a clocked inverter, so it meets only gates and cannot feed
* VDDP through a junction while VDDP is off.
XINP_CEN   IP_CEN      CEN         VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINPE_CEN  CEN_S       LATB        IP_CEN      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINNE_CEN  CEN_S       LAT         IN_CEN      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINN_CEN   IN_CEN      CEN         VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP_CEN   CEN_T       CEN_S       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMN_CEN   CEN_T       CEN_S       VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPP_CEN   CEN_KP      CEN_T       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPE_CEN   CEN_S       LAT         CEN_KP      VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNE_CEN   CEN_S       LATB        CEN_KN      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNN_CEN   CEN_KN      CEN_T       VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP_CEN   CEN_N       CEN_T       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRN_CEN   CEN_N       CEN_T       VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XINP_WEN   IP_WEN      WEN         VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINPE_WEN  WEN_S       LATB        IP_WEN      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINNE_WEN  WEN_S       LAT         IN_WEN      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINN_WEN   IN_WEN      WEN         VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP_WEN   WEN_T       WEN_S       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMN_WEN   WEN_T       WEN_S       VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPP_WEN   WEN_KP      WEN_T       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPE_WEN   WEN_S       LAT         WEN_KP      VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNE_WEN   WEN_S       LATB        WEN_KN      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNN_WEN   WEN_KN      WEN_T       VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP_WEN   WEN_N       WEN_T       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRN_WEN   WEN_N       WEN_T       VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Access qualifiers, static through the low phase
* ------------------------------------------------------------------------------
XRQP1      READ_PRE    ACC_EN      VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQP2      READ_PRE    CEN_N       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQP3      READ_PRE    WEN_T       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQN1      READ_PRE    WEN_T       READ_PRE_X  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQN2      READ_PRE_X  CEN_N       READ_PRE_Y  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQN3      READ_PRE_Y  ACC_EN      VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQIP      READ        READ_PRE    VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRQIN      READ        READ_PRE    VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XWQP1      WRITE_PRE   ACC_EN      VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWQP2      WRITE_PRE   CEN_N       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWQP3      WRITE_PRE   WEN_N       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWQN1      WRITE_PRE   WEN_N       WRITE_PRE_X VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWQN2      WRITE_PRE_X CEN_N       WRITE_PRE_Y VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWQN3      WRITE_PRE_Y ACC_EN      VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWQIP      WRITE       WRITE_PRE   VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWQIN      WRITE       WRITE_PRE   VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Read enables
* ------------------------------------------------------------------------------
* The last inputs to arrive, PCH_B and LATB, sit next to the output.
XRGP1      READ_GO_N   PCH_B       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRGP2      READ_GO_N   LATB        VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRGP3      READ_GO_N   CLKB        VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRGP4      READ_GO_N   READ        VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRGN1      READ_GO_N   PCH_B       READ_GO_X   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRGN2      READ_GO_X   LATB        READ_GO_Y   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRGN3      READ_GO_Y   CLKB        READ_GO_Z   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRGN4      READ_GO_Z   READ        VSS         VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* SAE carries 16 sense enables and 80 um of wire, near 60 fF.
XSAP       SAE         READ_GO_N   VDDP        VDDP sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XSAN       SAE         READ_GO_N   VSS         VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XSAH       SAE         ISO         VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* WLEN_R is buffered from SAE, so it cannot rise before SAE or fall after it.
XRMP       WLEN_R_MID  SAE         VDDP        VDDP sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XRMN       WLEN_R_MID  SAE         VSS         VSS  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
* WLEN_R carries 128 row gates and 350 um of wire, near 0.5 pF.
XRDP       WLEN_R      WLEN_R_MID  VDDP        VDDP sky130_fd_pr__pfet_01v8 w=24.00 l=0.15 ad=6.9600 as=6.9600 pd=48.58 ps=48.58
XRDN       WLEN_R      WLEN_R_MID  VSS         VSS  sky130_fd_pr__nfet_01v8 w=12.00 l=0.15 ad=3.4800 as=3.4800 pd=24.58 ps=24.58
XRDH       WLEN_R      ISO         VSS         VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Write enables
* ------------------------------------------------------------------------------
XWGP1      WRITE_GO_N  PCH_B       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWGP2      WRITE_GO_N  LATB        VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWGP3      WRITE_GO_N  CLKB        VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWGP4      WRITE_GO_N  WRITE       VDDP        VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWGN1      WRITE_GO_N  PCH_B       WRITE_GO_X  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XWGN2      WRITE_GO_X  LATB        WRITE_GO_Y  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XWGN3      WRITE_GO_Y  CLKB        WRITE_GO_Z  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XWGN4      WRITE_GO_Z  WRITE       VSS         VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XWIP       WRITE_GO    WRITE_GO_N  VDDP        VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XWIN       WRITE_GO    WRITE_GO_N  VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WE rises with WRITE_GO but falls only once WLEN_W is low at its far end, so the
* bitlines are driven for as long as any write wordline can be open.
XEPP1      WE_X        WRITE_GO    VDDP        VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XEPP2      WE_PRE      WLEN_W_END  WE_X        VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XEPN1      WE_PRE      WRITE_GO    VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEPN2      WE_PRE      WLEN_W_END  VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* WE carries 16 write drivers (6 um of gate each) and 80 um of wire, near 170 fF.
XEDP       WE          WE_PRE      VDDP        VDDP sky130_fd_pr__pfet_01v8 w=8.00 l=0.15 ad=2.3200 as=2.3200 pd=16.58 ps=16.58
XEDN       WE          WE_PRE      VSS         VSS  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XEDH       WE          ISO         VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WLEN_W rises only once WE is high, so no write wordline opens on undriven bitlines.
XWWP1      WLEN_W_X    WRITE_GO_N  VDDP        VDDP sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XWWP2      WLEN_W_PRE  WE_PRE      WLEN_W_X    VDDP sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XWWN1      WLEN_W_PRE  WE_PRE      VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWWN2      WLEN_W_PRE  WRITE_GO_N  VSS         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWMP       WLEN_W_MID  WLEN_W_PRE  VDDP        VDDP sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XWMN       WLEN_W_MID  WLEN_W_PRE  VSS         VSS  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
* WLEN_W carries 128 row gates and 350 um of wire, near 0.4 pF.
XWDP       WLEN_W      WLEN_W_MID  VDDP        VDDP sky130_fd_pr__pfet_01v8 w=20.00 l=0.15 ad=5.8000 as=5.8000 pd=40.58 ps=40.58
XWDN       WLEN_W      WLEN_W_MID  VSS         VSS  sky130_fd_pr__nfet_01v8 w=10.00 l=0.15 ad=2.9000 as=2.9000 pd=20.58 ps=20.58
XWDH       WLEN_W      ISO         VSS         VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

.ends timing_ctrl
