* ==============================================================================
* predecoder.spice          Address latch and row predecoders
* ==============================================================================

.subckt predecoder A0 A1 A2 A3 A4 A5 A6 LAT PA0 PA1 PA2 PA3 PA4 PA5 PA6 PA7
+ PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PB8 PB9 PB10 PB11 PB12 PB13 PB14 PB15 VDDP VSS

* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------
XLCP     LATB      LAT       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XLCN     LATB      LAT       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.1450 as=0.1450 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Address latches, transparent while LAT is high
* ------------------------------------------------------------------------------
* A clocked inverter takes each pin, so a pin driven from VDD meets only gates
* and cannot feed VDDP through a junction while VDDP is off. The true output
* drives the feedback and up to eight predecoder inputs.
XINP0    IP0       A0        VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINPE0   STORE0    LATB      IP0       VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINNE0   STORE0    LAT       IN0       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINN0    IN0       A0        VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP0    A0T       STORE0    VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMN0    A0T       STORE0    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPP0    KP0       A0T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPE0    STORE0    LAT       KP0       VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNE0    STORE0    LATB      KN0       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNN0    KN0       A0T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP0    A0N       A0T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRN0    A0N       A0T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XINP1    IP1       A1        VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINPE1   STORE1    LATB      IP1       VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINNE1   STORE1    LAT       IN1       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINN1    IN1       A1        VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP1    A1T       STORE1    VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMN1    A1T       STORE1    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPP1    KP1       A1T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPE1    STORE1    LAT       KP1       VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNE1    STORE1    LATB      KN1       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNN1    KN1       A1T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP1    A1N       A1T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRN1    A1N       A1T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XINP2    IP2       A2        VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINPE2   STORE2    LATB      IP2       VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINNE2   STORE2    LAT       IN2       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINN2    IN2       A2        VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP2    A2T       STORE2    VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMN2    A2T       STORE2    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPP2    KP2       A2T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPE2    STORE2    LAT       KP2       VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNE2    STORE2    LATB      KN2       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNN2    KN2       A2T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP2    A2N       A2T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRN2    A2N       A2T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XINP3    IP3       A3        VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINPE3   STORE3    LATB      IP3       VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINNE3   STORE3    LAT       IN3       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINN3    IN3       A3        VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP3    A3T       STORE3    VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMN3    A3T       STORE3    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPP3    KP3       A3T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPE3    STORE3    LAT       KP3       VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNE3    STORE3    LATB      KN3       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNN3    KN3       A3T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP3    A3N       A3T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRN3    A3N       A3T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XINP4    IP4       A4        VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINPE4   STORE4    LATB      IP4       VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINNE4   STORE4    LAT       IN4       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINN4    IN4       A4        VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP4    A4T       STORE4    VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMN4    A4T       STORE4    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPP4    KP4       A4T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPE4    STORE4    LAT       KP4       VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNE4    STORE4    LATB      KN4       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNN4    KN4       A4T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP4    A4N       A4T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRN4    A4N       A4T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XINP5    IP5       A5        VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINPE5   STORE5    LATB      IP5       VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINNE5   STORE5    LAT       IN5       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINN5    IN5       A5        VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP5    A5T       STORE5    VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMN5    A5T       STORE5    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPP5    KP5       A5T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPE5    STORE5    LAT       KP5       VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNE5    STORE5    LATB      KN5       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNN5    KN5       A5T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP5    A5N       A5T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRN5    A5N       A5T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XINP6    IP6       A6        VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINPE6   STORE6    LATB      IP6       VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINNE6   STORE6    LAT       IN6       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINN6    IN6       A6        VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP6    A6T       STORE6    VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMN6    A6T       STORE6    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPP6    KP6       A6T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPE6    STORE6    LAT       KP6       VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNE6    STORE6    LATB      KN6       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNN6    KN6       A6T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP6    A6N       A6T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRN6    A6N       A6T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* 3-to-8 predecoder on A[2:0]
* ------------------------------------------------------------------------------
* Each PA line carries 16 row gates and about 350 um of wire, near 130 fF.
* Decoding has the whole high phase, so the gates are only as wide as the edges need.
XPAP0A   PA0N      A0N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP0B   PA0N      A1N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP0C   PA0N      A2N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAN0A   PA0N      A2N       PA0X      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN0B   PA0X      A1N       PA0Y      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN0C   PA0Y      A0N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAD0P   PA0       PA0N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XPAD0N   PA0       PA0N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

XPAP1A   PA1N      A0T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP1B   PA1N      A1N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP1C   PA1N      A2N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAN1A   PA1N      A2N       PA1X      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN1B   PA1X      A1N       PA1Y      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN1C   PA1Y      A0T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAD1P   PA1       PA1N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XPAD1N   PA1       PA1N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

XPAP2A   PA2N      A0N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP2B   PA2N      A1T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP2C   PA2N      A2N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAN2A   PA2N      A2N       PA2X      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN2B   PA2X      A1T       PA2Y      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN2C   PA2Y      A0N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAD2P   PA2       PA2N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XPAD2N   PA2       PA2N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

XPAP3A   PA3N      A0T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP3B   PA3N      A1T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP3C   PA3N      A2N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAN3A   PA3N      A2N       PA3X      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN3B   PA3X      A1T       PA3Y      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN3C   PA3Y      A0T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAD3P   PA3       PA3N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XPAD3N   PA3       PA3N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

XPAP4A   PA4N      A0N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP4B   PA4N      A1N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP4C   PA4N      A2T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAN4A   PA4N      A2T       PA4X      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN4B   PA4X      A1N       PA4Y      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN4C   PA4Y      A0N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAD4P   PA4       PA4N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XPAD4N   PA4       PA4N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

XPAP5A   PA5N      A0T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP5B   PA5N      A1N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP5C   PA5N      A2T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAN5A   PA5N      A2T       PA5X      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN5B   PA5X      A1N       PA5Y      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN5C   PA5Y      A0T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAD5P   PA5       PA5N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XPAD5N   PA5       PA5N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

XPAP6A   PA6N      A0N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP6B   PA6N      A1T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP6C   PA6N      A2T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAN6A   PA6N      A2T       PA6X      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN6B   PA6X      A1T       PA6Y      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN6C   PA6Y      A0N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAD6P   PA6       PA6N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XPAD6N   PA6       PA6N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

XPAP7A   PA7N      A0T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP7B   PA7N      A1T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAP7C   PA7N      A2T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAN7A   PA7N      A2T       PA7X      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN7B   PA7X      A1T       PA7Y      VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAN7C   PA7Y      A0T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XPAD7P   PA7       PA7N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XPAD7N   PA7       PA7N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* 4-to-16 predecoder on A[6:3]
* ------------------------------------------------------------------------------
* Each PB line carries 8 row gates and the same wire, near 100 fF.
XPBP0A   PB0N      A3N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP0B   PB0N      A4N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP0C   PB0N      A5N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP0D   PB0N      A6N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN0A   PB0N      A6N       PB0X      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN0B   PB0X      A5N       PB0Y      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN0C   PB0Y      A4N       PB0Z      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN0D   PB0Z      A3N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD0P   PB0       PB0N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD0N   PB0       PB0N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP1A   PB1N      A3T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP1B   PB1N      A4N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP1C   PB1N      A5N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP1D   PB1N      A6N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN1A   PB1N      A6N       PB1X      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN1B   PB1X      A5N       PB1Y      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN1C   PB1Y      A4N       PB1Z      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN1D   PB1Z      A3T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD1P   PB1       PB1N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD1N   PB1       PB1N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP2A   PB2N      A3N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP2B   PB2N      A4T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP2C   PB2N      A5N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP2D   PB2N      A6N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN2A   PB2N      A6N       PB2X      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN2B   PB2X      A5N       PB2Y      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN2C   PB2Y      A4T       PB2Z      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN2D   PB2Z      A3N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD2P   PB2       PB2N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD2N   PB2       PB2N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP3A   PB3N      A3T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP3B   PB3N      A4T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP3C   PB3N      A5N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP3D   PB3N      A6N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN3A   PB3N      A6N       PB3X      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN3B   PB3X      A5N       PB3Y      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN3C   PB3Y      A4T       PB3Z      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN3D   PB3Z      A3T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD3P   PB3       PB3N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD3N   PB3       PB3N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP4A   PB4N      A3N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP4B   PB4N      A4N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP4C   PB4N      A5T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP4D   PB4N      A6N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN4A   PB4N      A6N       PB4X      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN4B   PB4X      A5T       PB4Y      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN4C   PB4Y      A4N       PB4Z      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN4D   PB4Z      A3N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD4P   PB4       PB4N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD4N   PB4       PB4N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP5A   PB5N      A3T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP5B   PB5N      A4N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP5C   PB5N      A5T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP5D   PB5N      A6N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN5A   PB5N      A6N       PB5X      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN5B   PB5X      A5T       PB5Y      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN5C   PB5Y      A4N       PB5Z      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN5D   PB5Z      A3T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD5P   PB5       PB5N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD5N   PB5       PB5N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP6A   PB6N      A3N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP6B   PB6N      A4T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP6C   PB6N      A5T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP6D   PB6N      A6N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN6A   PB6N      A6N       PB6X      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN6B   PB6X      A5T       PB6Y      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN6C   PB6Y      A4T       PB6Z      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN6D   PB6Z      A3N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD6P   PB6       PB6N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD6N   PB6       PB6N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP7A   PB7N      A3T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP7B   PB7N      A4T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP7C   PB7N      A5T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP7D   PB7N      A6N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN7A   PB7N      A6N       PB7X      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN7B   PB7X      A5T       PB7Y      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN7C   PB7Y      A4T       PB7Z      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN7D   PB7Z      A3T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD7P   PB7       PB7N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD7N   PB7       PB7N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP8A   PB8N      A3N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP8B   PB8N      A4N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP8C   PB8N      A5N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP8D   PB8N      A6T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN8A   PB8N      A6T       PB8X      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN8B   PB8X      A5N       PB8Y      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN8C   PB8Y      A4N       PB8Z      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN8D   PB8Z      A3N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD8P   PB8       PB8N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD8N   PB8       PB8N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP9A   PB9N      A3T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP9B   PB9N      A4N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP9C   PB9N      A5N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP9D   PB9N      A6T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN9A   PB9N      A6T       PB9X      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN9B   PB9X      A5N       PB9Y      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN9C   PB9Y      A4N       PB9Z      VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN9D   PB9Z      A3T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD9P   PB9       PB9N      VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD9N   PB9       PB9N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP10A  PB10N     A3N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP10B  PB10N     A4T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP10C  PB10N     A5N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP10D  PB10N     A6T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN10A  PB10N     A6T       PB10X     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN10B  PB10X     A5N       PB10Y     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN10C  PB10Y     A4T       PB10Z     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN10D  PB10Z     A3N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD10P  PB10      PB10N     VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD10N  PB10      PB10N     VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP11A  PB11N     A3T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP11B  PB11N     A4T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP11C  PB11N     A5N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP11D  PB11N     A6T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN11A  PB11N     A6T       PB11X     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN11B  PB11X     A5N       PB11Y     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN11C  PB11Y     A4T       PB11Z     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN11D  PB11Z     A3T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD11P  PB11      PB11N     VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD11N  PB11      PB11N     VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP12A  PB12N     A3N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP12B  PB12N     A4N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP12C  PB12N     A5T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP12D  PB12N     A6T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN12A  PB12N     A6T       PB12X     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN12B  PB12X     A5T       PB12Y     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN12C  PB12Y     A4N       PB12Z     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN12D  PB12Z     A3N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD12P  PB12      PB12N     VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD12N  PB12      PB12N     VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP13A  PB13N     A3T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP13B  PB13N     A4N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP13C  PB13N     A5T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP13D  PB13N     A6T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN13A  PB13N     A6T       PB13X     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN13B  PB13X     A5T       PB13Y     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN13C  PB13Y     A4N       PB13Z     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN13D  PB13Z     A3T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD13P  PB13      PB13N     VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD13N  PB13      PB13N     VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP14A  PB14N     A3N       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP14B  PB14N     A4T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP14C  PB14N     A5T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP14D  PB14N     A6T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN14A  PB14N     A6T       PB14X     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN14B  PB14X     A5T       PB14Y     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN14C  PB14Y     A4T       PB14Z     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN14D  PB14Z     A3N       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD14P  PB14      PB14N     VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD14N  PB14      PB14N     VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

XPBP15A  PB15N     A3T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP15B  PB15N     A4T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP15C  PB15N     A5T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBP15D  PB15N     A6T       VDDP      VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN15A  PB15N     A6T       PB15X     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN15B  PB15X     A5T       PB15Y     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN15C  PB15Y     A4T       PB15Z     VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBN15D  PB15Z     A3T       VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XPBD15P  PB15      PB15N     VDDP      VDDP sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XPBD15N  PB15      PB15N     VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98

.ends predecoder
