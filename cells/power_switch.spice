* ==============================================================================
* power_switch.spice          Periphery header, array footer and sleep clamp
* ==============================================================================

.subckt power_switch HDR_EN FTR_EN VDD VDDP VVSS VSS

* At 25 MHz the first access starts one period after SLEEP falls, so VDDP and
* VVSS must settle within 40 ns of HDR_EN and FTR_EN rising at every corner,
* with the inrush ramps included.

* ------------------------------------------------------------------------------
* Periphery header
* ------------------------------------------------------------------------------
* Off with VDDP at 0 V, one 6 um finger leaks 603 pA at L=0.15, 1.38 pA at 0.18
* and 0.04 to 0.11 pA from 0.25 to 0.35 um at tt, 27 C (0.74 to 1.14 pA at ff,
* 70 C, 1.98 V), from benches/header_leakage.sp. L=0.30 sits on that flat part
* inside the model's 0.25 to 0.5 um bin, away from the bin edge at 0.18 um, and
* 6 um fingers keep clear of the width edges at 5 and 7 um. 228 um keeps the
* drop under 5% at every corner with all 16 read bitlines precharging from 0 V
* at once.
XHDR      VDDP header_gate VDD VDD sky130_fd_pr__pfet_01v8 w=6.00 l=0.30 m=38 ad=1.7400 as=1.7400 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Periphery pull-down
* ------------------------------------------------------------------------------
* Holds VDDP at 0 V through every sleep, so that no periphery node floats at
* mid-rail on leakage alone. L=0.50 keeps its leakage with VDDP up small while
* awake.
XPD       VDDP pulldown_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.50 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Array footer and sleep clamp
* ------------------------------------------------------------------------------
* 40 um holds the drop under 20 mV while 16 cells of a row flip in a write.
XFTR      VVSS footer_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5.00 l=0.15 m=8  ad=1.4500 as=1.4500 pd=10.58 ps=10.58
* The diode sets VVSS in sleep from the array leakage. A long, narrow device
* keeps VVSS near 0.28 V at tt and under 0.6 V at the cold corners.
XCLAMP    VVSS VVSS        VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=1.00      ad=0.2900 as=0.2900 pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Header gate driver, always on
* ------------------------------------------------------------------------------
* The long pull-down slews the header gate from 90% to 10% in about 35 ns at
* ss_cold to limit inrush, and both rails still settle within 25 ns of HDR_EN.
* The pull-up turns the header off within a nanosecond or two at entry, so the
* VDDP pull-down, which waits for this gate, is not held off for long.
XHDR_P    header_gate HDR_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XHDR_N    header_gate HDR_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Pull-down gate driver, always on
* ------------------------------------------------------------------------------
* The pull-down gate is NOR(HDR_EN, header_on), so it falls as soon as HDR_EN
* rises at wake, long before the slow header gate reaches the header's
* threshold, and rises at entry only once the header gate has crossed the
* sense inverter's trip, high in the supply, so the two never conduct together.
* Both sense devices and the NOR's nFETs sit off across VDD in one state or
* the other, so they are drawn long.
XHS_P     header_on   header_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHS_N     header_on   header_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDG_P1   pulldown_x  HDR_EN      VDD        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDG_P2   pulldown_gate header_on pulldown_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDG_N1   pulldown_gate HDR_EN    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDG_N2   pulldown_gate header_on VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Footer gate driver, always on
* ------------------------------------------------------------------------------
XFTRB_P   footer_gate_b FTR_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFTRB_N   footer_gate_b FTR_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The long pull-up ramps the footer gate so VVSS discharges without a spike.
* It also sits off across VDD through every sleep, where L=0.5 leaks little.
XFTR_P    footer_gate footer_gate_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFTR_N    footer_gate footer_gate_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends power_switch
