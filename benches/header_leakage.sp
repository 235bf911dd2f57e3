Becwell periphery header leakage against channel length
* ==============================================================================
* header_leakage.sp          Off leakage of one header finger
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* The kit library, temperature and vdd come from the make target.
VDD       vdd        0  {vdd}

* ------------------------------------------------------------------------------
* Header fingers, off with VDDP at 0 V
* ------------------------------------------------------------------------------
* Each finger is drawn as in power_switch (w=6.00) with its gate and body on
* VDD. Its drain sits on its own zero-volt meter to VDDP, so the meter reads
* channel, gate and drain junction leakage together.
VM15      vddp15     0  0
VM18      vddp18     0  0
VM20      vddp20     0  0
VM25      vddp25     0  0
VM30      vddp30     0  0
VM35      vddp35     0  0
VM40      vddp40     0  0
VM45      vddp45     0  0
VM50      vddp50     0  0

XHDR15    vddp15     vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XHDR18    vddp18     vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.18 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XHDR20    vddp20     vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.20 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XHDR25    vddp25     vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.25 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XHDR30    vddp30     vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.30 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XHDR35    vddp35     vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.35 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XHDR40    vddp40     vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.40 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XHDR45    vddp45     vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.45 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XHDR50    vddp50     vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.50 ad=1.7400 as=1.7400 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Run and table
* ------------------------------------------------------------------------------
* The default gmin of 1e-12 S adds 1.8 pA across each junction at 1.8 V, more
* than a long finger leaks. The table is taken at 1e-16 S and again at 1e-17 S,
* and the larger change between the two is printed.
.option gmin=1e-16

.control
set num_threads=1

* Table at 1e-16 S
op
let length = vector(9)
compose length values 0.15 0.18 0.20 0.25 0.30 0.35 0.40 0.45 0.50
let finger = vector(9)
let finger[0] = 1e12 * i(VM15)
let finger[1] = 1e12 * i(VM18)
let finger[2] = 1e12 * i(VM20)
let finger[3] = 1e12 * i(VM25)
let finger[4] = 1e12 * i(VM30)
let finger[5] = 1e12 * i(VM35)
let finger[6] = 1e12 * i(VM40)
let finger[7] = 1e12 * i(VM45)
let finger[8] = 1e12 * i(VM50)
let header = 38 * finger
set plot_first = $curplot

* Ten-fold gmin cut
option gmin=1e-17
op
let cut = vector(9)
let cut[0] = 1e12 * i(VM15)
let cut[1] = 1e12 * i(VM18)
let cut[2] = 1e12 * i(VM20)
let cut[3] = 1e12 * i(VM25)
let cut[4] = 1e12 * i(VM30)
let cut[5] = 1e12 * i(VM35)
let cut[6] = 1e12 * i(VM40)
let cut[7] = 1e12 * i(VM45)
let cut[8] = 1e12 * i(VM50)

* One finger and 38 fingers in pA, gmin change in percent
setplot $plot_first
let change = 100 * abs(op2.cut - finger) / abs(finger)
print length finger header change
let worst = vecmax(change)
echo "gmin_change_pct = $&worst"
.endc

.end
