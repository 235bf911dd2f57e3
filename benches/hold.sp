Becwell hold noise margin in sleep
* ==============================================================================
* hold.sp          Hold noise margin of one cell in sleep
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and sleep controls
* ------------------------------------------------------------------------------
VDD       vdd        0  {vdd}
VHDR      hdr_src    0  0
VFTR      ftr_src    0  0
RHDR      hdr_src    hdr_en  1k
RFTR      ftr_src    ftr_en  1k
* The periphery is collapsed, so VDDP is held at 0 V.
VDDP      vddp       0  0

XSWITCH   hdr_en ftr_en vdd vddp vvss 0 power_switch

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------
* The core of bitcell10t is repeated here device for device, because the noise
* sources must sit inside its loop. The read port only loads QB and is left out.
* Both write bitlines are held at 0 V, which pulls hardest on the high node.
XPU_Q     q     qb_in  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU_QB    qb    q_in   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD_Q     q     qb_in  vvss  0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPD_QB    qb    q_in   vvss  0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XAX_Q     0     0      q     0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAX_QB    0     0      qb    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Series noise sources
* ------------------------------------------------------------------------------
* A positive noise voltage pushes a stored 1 toward 0. The noise starts far
* enough out that only the stored 1 exists, so the operating point is unique.
* It then rests at 0 V for 200 ms while VVSS settles, and ramps over 36 ms.
VNOISE    noise  0  pwl(0 -0.9 1u -0.9 10u 0 200m 0 236m 0.9)
EQ        q_in   q  noise 0  -1
EQB       qb_in  qb noise 0   1

* ------------------------------------------------------------------------------
* Rest of the array, 2047 cells lumped
* ------------------------------------------------------------------------------
* Only the core devices on VDD and VVSS are kept, with their gates on the rails
* of the stored state so that the lumped copy can never sit metastable. Access
* devices to the bitlines are left out, so nothing but the switch drains VVSS
* and its level is not underestimated.
XARR_PUQ  array_q  vvss  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2047
XARR_PUQB array_qb vdd   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2047
XARR_PDQ  array_q  vvss  vvss  0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=2047
XARR_PDQB array_qb vdd   vvss  0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=2047

* ------------------------------------------------------------------------------
* Settling of VVSS
* ------------------------------------------------------------------------------
* The solver's operating point of VVSS at gmin this low is not trusted. VVSS
* therefore starts at 0 V, as after the footer turns off, and rises on the
* array's own leakage while the noise rests at 0 V. At sf_cold it comes within
* 0.2 mV of its level in about 50 ms.
*
* The lumped copies share one mismatch draw, so the array's leakage moves as
* one between samples and VVSS spreads far wider than in a real array (about
* 50 to 275 mV across 20 samples at ss, 70 C, 1.62 V).
.ic v(vvss)=0

* VVSS is set by nanoamperes of array leakage against the clamp, and the default
* gmin of 1e-12 S across every lumped junction would count among them.
.option gmin=1e-16

* ------------------------------------------------------------------------------
* Step pacer
* ------------------------------------------------------------------------------
* VVSS's rise and the ramp must run on a bounded time step. The solver holds
* its step under a fifth of this sine's period. While VVSS rises the period
* grows with the time since the start, so the step stays under 3.5% of that
* time. Through the ramp the period is ramp_period, so the noise moves by under
* 0.06 mV a step and the flip is placed to within that.
.param pace_cycles = 6
.param pace_start  = 1u
.param ramp_period = 12u
Bpace     pace  0  V = sin(6.2831853 * ({pace_cycles} * ln(1 + time / {pace_start}) + max(time - 0.2, 0) / {ramp_period}))
Cpace     pace  0  1p

* ------------------------------------------------------------------------------
* Margin ramps
* ------------------------------------------------------------------------------
* A DC sweep loses the stored state between points here, so the noise is
* ramped instead. Near the flip the cell draws crowbar current that lifts VVSS
* with a time constant of up to a few ms, and the 36 ms ramp lets VVSS follow,
* which lands within about 1 mV of a ten times slower ramp. A missing flip
* leaves its measure undefined, so the run fails instead of printing a margin.
*
* VVSS must move by under 1 mV over the last 20 ms of its rest, or no margin
* is printed and the run fails.
*
* The largest move in one solver step of Q, QB, VVSS and the lumped array's
* nodes is printed for the rest and for the ramp. The ramp's figure takes the
* steps that end with the cell still holding over half its stored difference,
* because the regenerative flip moves the nodes by volts in nanoseconds. It
* includes the start of the flip, where the solver cuts its own step to tens of
* nanoseconds.
.control
save v(q) v(qb) v(vvss) v(noise) v(array_q) v(array_qb)

tran 1u 236m 0 18u
let diff = v(q) - v(qb)
meas tran noise_one find v(noise) when diff=0 fall=1
meas tran vvss_flip find v(vvss) when diff=0 fall=1
meas tran vvss_early find v(vvss) at=180m
meas tran vvss_rest find v(vvss) at=200m
meas tran diff_rest find diff at=200m
let held = diff / diff_rest
set margin_one = "$&noise_one"
set level = "$&vvss_rest"
set level_flip = "$&vvss_flip"
let drift_one = 1000 * abs(vvss_rest - vvss_early)
set settle_one = "$&drift_one"

* Largest moves in one step, at rest and through the ramp
let last = length(time) - 1
let before = last - 1
let ends = time[1,last]
let at_rest = ends le 0.2
let in_ramp = (ends gt 0.2) * (held[1,last] gt 0.5)
let settle_move = 0
let ramp_move = 0
foreach node q qb vvss array_q array_qb
  let node_move = abs(v($node)[1,last] - v($node)[0,before])
  let node_rest = vecmax(at_rest * node_move)
  let node_ramp = vecmax(in_ramp * node_move)
  if node_rest > settle_move
    let settle_move = node_rest
  end
  if node_ramp > ramp_move
    let ramp_move = node_ramp
  end
end
let settle_move = 1000 * settle_move
let ramp_move = 1000 * ramp_move
set settle_move_one = "$&settle_move"
set ramp_move_one = "$&ramp_move"

* Stored 0, with the noise sense reversed
alter EQ gain=1
alter EQB gain=-1
tran 1u 236m 0 18u
let diff = v(q) - v(qb)
meas tran noise_zero find v(noise) when diff=0 rise=1
meas tran vvss_early find v(vvss) at=180m
meas tran vvss_rest find v(vvss) at=200m
meas tran diff_rest find diff at=200m
let held = diff / diff_rest
set margin_zero = "$&noise_zero"
let drift_zero = 1000 * abs(vvss_rest - vvss_early)

* Largest moves in one step, at rest and through the ramp
let last = length(time) - 1
let before = last - 1
let ends = time[1,last]
let at_rest = ends le 0.2
let in_ramp = (ends gt 0.2) * (held[1,last] gt 0.5)
let settle_move = 0
let ramp_move = 0
foreach node q qb vvss array_q array_qb
  let node_move = abs(v($node)[1,last] - v($node)[0,before])
  let node_rest = vecmax(at_rest * node_move)
  let node_ramp = vecmax(in_ramp * node_move)
  if node_rest > settle_move
    let settle_move = node_rest
  end
  if node_ramp > ramp_move
    let ramp_move = node_ramp
  end
end
let settle_move = 1000 * settle_move
let ramp_move = 1000 * ramp_move

* Figures
let one_mv = 1000 * $margin_one
let zero_mv = 1000 * $margin_zero
let hnm = one_mv
if zero_mv < one_mv
  let hnm = zero_mv
end
let drift = $settle_one
if drift_zero > drift
  let drift = drift_zero
end
let settle_mv = $settle_move_one
if settle_move > settle_mv
  let settle_mv = settle_move
end
let ramp_mv = $ramp_move_one
if ramp_move > ramp_mv
  let ramp_mv = ramp_move
end
let vvss_sleep = 1000 * $level
let vvss_at_flip = 1000 * $level_flip
echo "hnm_one_mv = $&one_mv"
echo "hnm_zero_mv = $&zero_mv"
echo "vvss_mv = $&vvss_sleep"
echo "vvss_flip_mv = $&vvss_at_flip"
echo "vvss_drift_mv = $&drift"
echo "max_settle_move_mv = $&settle_mv"
echo "max_ramp_move_mv = $&ramp_mv"
if drift < 1
  echo "hnm_mv = $&hnm"
else
  echo "VVSS has not settled, so no margin is printed"
end
.endc

.end
