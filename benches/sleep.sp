Becwell slice in sleep
* ==============================================================================
* sleep.sp          Sleep current and settling of the idle slice
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and host inputs
* ------------------------------------------------------------------------------
* Host pins come from VDD-domain drivers, modelled as sources behind 1 kOhm.
VDD       vdd        0  {vdd}

* Zero-volt meters split the supply current by part.
VM_ARRAY  vdd        vdd_array   0
VM_MR4    vdd        vdd_mr4     0
VM_NOR    vdd        vdd_nor     0
VM_SEQ    vdd        vdd_seq     0
VM_SWITCH vdd        vdd_switch  0
VCLK      clk_src    0  0
VSLEEP    sleep_src  0  {vdd}
VRST      rst_src    0  PWL(0 0 1u 0 1.01u {vdd})
VCEN      cen_src    0  {vdd}
VWEN      wen_src    0  {vdd}
VADDR     addr_src   0  0
VDATA     data_src   0  0
RCLK      clk_src    clk    1k
RSLEEP    sleep_src  sleep  1k
RRST      rst_src    rst_n  1k
RCEN      cen_src    cen    1k
RWEN      wen_src    wen    1k
RADDR     addr_src   addr   1k
RDATA     data_src   data   1k

* ------------------------------------------------------------------------------
* Always-on sequencer
* ------------------------------------------------------------------------------
* SLEEP is high from the start and CLK never runs. The power-up reset puts the
* step register in its sleep step, and both switches stay off after it ends.
XSEQ      clk rst_n sleep hdr_en ftr_en clamp iso acc_en ready vdd_seq 0 sequencer

* ------------------------------------------------------------------------------
* Power switch
* ------------------------------------------------------------------------------
XSWITCH   hdr_en ftr_en vdd_switch vddp vvss 0 power_switch

* ------------------------------------------------------------------------------
* Control periphery on VDDP
* ------------------------------------------------------------------------------
* The far ends of the enable wires are the enables themselves here.
XTIMING   clk cen wen acc_en iso wlen_r wlen_w we pch_b wlen_r wlen_w we sae lat vddp 0 timing_ctrl
XPREDEC   addr addr addr addr addr addr addr lat
+         pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7
+         pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15
+         vddp 0 predecoder

* ------------------------------------------------------------------------------
* Row drivers
* ------------------------------------------------------------------------------
XROW0     pa0 pb0 wlen_r wlen_w clamp wwl0 rwl0 rwlb0 vddp 0 row_driver

* The other 127 rows repeat row_driver device for device with m=127, so a
* resize there must be copied here.
XREST_RP1   rwlb_rest  pa1        vddp       vddp       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=127
XREST_RP2   rwlb_rest  pb1        vddp       vddp       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=127
XREST_RP3   rwlb_rest  wlen_r     vddp       vddp       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=127
XREST_RN1   rwlb_rest  pa1        rest_rn1   0          sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=127
XREST_RN2   rest_rn1   pb1        rest_rn2   0          sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=127
XREST_RN3   rest_rn2   wlen_r     0          0          sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=127
XREST_RWP   rwl_rest   rwlb_rest  vddp       vddp       sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58 m=127
XREST_RWN   rwl_rest   rwlb_rest  0          0          sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=127
XREST_WP1   rest_wwlb  pa1        vddp       vddp       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XREST_WP2   rest_wwlb  pb1        vddp       vddp       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XREST_WP3   rest_wwlb  wlen_w     vddp       vddp       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XREST_WN1   rest_wwlb  pa1        rest_wn1   0          sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XREST_WN2   rest_wn1   pb1        rest_wn2   0          sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XREST_WN3   rest_wn2   wlen_w     0          0          sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XREST_WWP   wwl_rest   rest_wwlb  vddp       vddp       sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58 m=127
XREST_WWN   wwl_rest   rest_wwlb  0          0          sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=127
XREST_CLW   wwl_rest   clamp      0          0          sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=127
XREST_CLR   rwl_rest   clamp      0          0          sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 m=127

* ------------------------------------------------------------------------------
* Column 0, with the cell under test
* ------------------------------------------------------------------------------
XCELL     wbl0 wblb0 rbl0 wwl0 rwl0 rwlb0 vdd_array vvss 0 bitcell10t
XPCH0     rbl0 pch_b vddp rbl_precharge
XSENSE0   rbl0 sae iso q0 vddp vdd_nor 0 sense_skewed
XWRITE0   data we lat wbl0 wblb0 vddp 0 write_driver

* ------------------------------------------------------------------------------
* Columns 1 to 15
* ------------------------------------------------------------------------------
* The 15 columns sit at one bias, so their bitlines are merged into one set of
* nodes and their column blocks repeat on it.
XPCH1     rbl_rest pch_b vddp rbl_precharge
XPCH2     rbl_rest pch_b vddp rbl_precharge
XPCH3     rbl_rest pch_b vddp rbl_precharge
XPCH4     rbl_rest pch_b vddp rbl_precharge
XPCH5     rbl_rest pch_b vddp rbl_precharge
XPCH6     rbl_rest pch_b vddp rbl_precharge
XPCH7     rbl_rest pch_b vddp rbl_precharge
XPCH8     rbl_rest pch_b vddp rbl_precharge
XPCH9     rbl_rest pch_b vddp rbl_precharge
XPCH10    rbl_rest pch_b vddp rbl_precharge
XPCH11    rbl_rest pch_b vddp rbl_precharge
XPCH12    rbl_rest pch_b vddp rbl_precharge
XPCH13    rbl_rest pch_b vddp rbl_precharge
XPCH14    rbl_rest pch_b vddp rbl_precharge
XPCH15    rbl_rest pch_b vddp rbl_precharge

XSENSE1   rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE2   rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE3   rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE4   rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE5   rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE6   rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE7   rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE8   rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE9   rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE10  rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE11  rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE12  rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE13  rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE14  rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed
XSENSE15  rbl_rest sae iso q_rest vddp vdd_nor 0 sense_skewed

XWRITE1   data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE2   data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE3   data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE4   data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE5   data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE6   data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE7   data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE8   data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE9   data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE10  data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE11  data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE12  data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE13  data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE14  data we lat wbl_rest wblb_rest vddp 0 write_driver
XWRITE15  data we lat wbl_rest wblb_rest vddp 0 write_driver

* ------------------------------------------------------------------------------
* Rest of the array, 2047 cells lumped
* ------------------------------------------------------------------------------
* Each group repeats bitcell10t device for device with m. Every cell holds the
* value of the parameter stored, which the run sets to 0 and then to 1.

* Column 0, rows 1 to 127
XCOL_PUQ   col_q      col_qb     vdd_array  vdd_array sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XCOL_PUQB  col_qb     col_q      vdd_array  vdd_array sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XCOL_PDQ   col_q      col_qb     vvss       0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XCOL_PDQB  col_qb     col_q      vvss       0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=127
XCOL_AXQ   wbl0       wwl_rest   col_q      0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XCOL_AXQB  wblb0      wwl_rest   col_qb     0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
XCOL_MR1   rbl0       rwl_rest   col_x      0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XCOL_MR2   col_x      col_qb     col_y      0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XCOL_MR3   col_y      rwl_rest   0          0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=127
XCOL_MR4   vdd_mr4    rwlb_rest  col_x      0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127

* Row 0, columns 1 to 15
XROW_PUQ   row_q      row_qb     vdd_array  vdd_array sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
XROW_PUQB  row_qb     row_q      vdd_array  vdd_array sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
XROW_PDQ   row_q      row_qb     vvss       0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=15
XROW_PDQB  row_qb     row_q      vvss       0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=15
XROW_AXQ   wbl_rest   wwl0       row_q      0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
XROW_AXQB  wblb_rest  wwl0       row_qb     0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
XROW_MR1   rbl_rest   rwl0       row_x      0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=15
XROW_MR2   row_x      row_qb     row_y      0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=15
XROW_MR3   row_y      rwl0       0          0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=15
XROW_MR4   vdd_mr4    rwlb0      row_x      0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15

* Rows 1 to 127, columns 1 to 15
XREST_PUQ  rest_q     rest_qb    vdd_array  vdd_array sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1905
XREST_PUQB rest_qb    rest_q     vdd_array  vdd_array sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1905
XREST_PDQ  rest_q     rest_qb    vvss       0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=1905
XREST_PDQB rest_qb    rest_q     vvss       0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=1905
XREST_AXQ  wbl_rest   wwl_rest   rest_q     0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1905
XREST_AXQB wblb_rest  wwl_rest   rest_qb    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1905
XREST_MR1  rbl_rest   rwl_rest   rest_x     0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1905
XREST_MR2  rest_x     rest_qb    rest_y     0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1905
XREST_MR3  rest_y     rwl_rest   0          0    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1905
XREST_MR4  vdd_mr4    rwlb_rest  rest_x     0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1905


* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------
* VVSS and VDDP start at 0 V, so both rise to their sleep levels from below.
.param stored=0
.ic v(vvss)=0 v(vddp)=0
.ic v(xcell.q)={vdd*stored} v(xcell.qb)={vdd*(1-stored)}
.ic v(col_q)={vdd*stored}  v(col_qb)={vdd*(1-stored)}
.ic v(row_q)={vdd*stored}  v(row_qb)={vdd*(1-stored)}
.ic v(rest_q)={vdd*stored} v(rest_qb)={vdd*(1-stored)}

* ------------------------------------------------------------------------------
* Step pacer
* ------------------------------------------------------------------------------
* The rise of VVSS must run on a bounded time step. The solver holds its step
* under a fifth of this sine's period, which grows with the time since the
* start, so the step stays under 3.5% of that time and no node moves by more
* than a few mV a step at any rate of rise. The 200 us largest step takes over
* once VVSS has settled.
.param pace_cycles = 6
.param pace_start  = 1u
Bpace     pace       0  V = sin(6.2831853 * {pace_cycles} * ln(1 + time / {pace_start}))
Cpace     pace       0  1p

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The default gmin of 1e-12 S across every junction of the lumped array counts
* as tens of nanoamperes. At 1e-16 S a further ten-fold cut moves the total by
* well under 1%.
.option gmin=1e-16

* Once VVSS has settled the slice is static, so the time step is allowed to
* grow to 200 us and the run is set by its 1000 output points. With gmin this
* low, VVSS climbs to its level on the array's own leakage, tens of picoamperes
* at the cold corners, so each run lasts 200 ms. Figures are taken over the
* last tenth.
*
* The whole array is run storing 0 and then storing 1. The total and its parts
* are printed for the worse of the two, and the drift for the larger one.
*
* The largest move in one solver step is taken over the whole run, of both
* rails, the stored nodes and the sequencer's flip-flops, for both values stored.
.control
save v(vvss) v(vddp) i(VDD) i(VM_ARRAY) i(VM_MR4) i(VM_NOR) i(VM_SEQ) i(VM_SWITCH)
save i(VSLEEP) i(VRST) i(VCEN) i(VWEN)
save v(xcell.q) v(xcell.qb) v(col_q) v(col_qb) v(row_q) v(row_qb) v(rest_q) v(rest_qb)
save v(xseq.n_reset_meta) v(xseq.n_reset_n) v(xseq.n_step_0_) v(xseq.n_power_on)
save v(ready) v(acc_en) v(clamp) v(iso)
set worst_total = -1
set worst_drift = -1
set worst_move = -1

foreach state 0 1
  alterparam stored=$state
  reset
  tran 200u 200m 0 200u

  * Pins held high come from the patch's supply too, so their current counts.
  let pins = -i(VSLEEP) - i(VRST) - i(VCEN) - i(VWEN)
  let supply = -i(VDD) + pins
  meas tran supply_avg avg supply from=180m to=200m
  meas tran array_avg avg i(VM_ARRAY) from=180m to=200m
  meas tran mr4_avg avg i(VM_MR4) from=180m to=200m
  meas tran nor_avg avg i(VM_NOR) from=180m to=200m
  meas tran seq_avg avg i(VM_SEQ) from=180m to=200m
  meas tran switch_avg avg i(VM_SWITCH) from=180m to=200m
  meas tran pins_avg avg pins from=180m to=200m
  meas tran vvss_start find v(vvss) at=180m
  meas tran vvss_end find v(vvss) at=200m
  meas tran vddp_start find v(vddp) at=180m
  meas tran vddp_end find v(vddp) at=200m

  * Largest move in one step
  let last = length(time) - 1
  let before = last - 1
  let move = 0
  foreach node vvss vddp xcell.q xcell.qb col_q col_qb row_q row_qb rest_q rest_qb xseq.n_reset_meta xseq.n_reset_n xseq.n_step_0_ xseq.n_power_on ready acc_en clamp iso
    let node_move = vecmax(abs(v($node)[1,last] - v($node)[0,before]))
    if node_move > move
      let move = node_move
    end
  end
  let move_mv = 1000 * move

  * Per stored value
  let i_sleep = 1e9 * supply_avg
  let drift_vvss = 1000 * abs(vvss_end - vvss_start)
  let drift_vddp = 1000 * abs(vddp_end - vddp_start)
  let drift = drift_vvss
  if drift_vddp > drift_vvss
    let drift = drift_vddp
  end
  let vvss_level = 1000 * vvss_end
  if $state = 0
    echo "i_sleep_store0_na = $&i_sleep"
    echo "drift_store0_mv = $&drift"
    echo "vvss_store0_mv = $&vvss_level"
  else
    echo "i_sleep_store1_na = $&i_sleep"
    echo "drift_store1_mv = $&drift"
    echo "vvss_store1_mv = $&vvss_level"
  end

  * Worse of the two
  let previous = $worst_drift
  if drift > previous
    set worst_drift = "$&drift"
  end
  let previous = $worst_move
  if move_mv > previous
    set worst_move = "$&move_mv"
  end
  let previous = $worst_total
  if i_sleep > previous
    let i_array = 1e9 * array_avg
    let i_mr4 = 1e9 * mr4_avg
    let i_nor = 1e9 * nor_avg
    let i_sequencer = 1e9 * seq_avg
    let i_switch = 1e9 * switch_avg
    let i_pins = 1e9 * pins_avg
    let vddp_level = 1000 * vddp_end
    set worst_total = "$&i_sleep"
    set worst_state = $state
    set part_array = "$&i_array"
    set part_mr4 = "$&i_mr4"
    set part_nor = "$&i_nor"
    set part_sequencer = "$&i_sequencer"
    set part_switch = "$&i_switch"
    set part_pins = "$&i_pins"
    set level_vvss = "$&vvss_level"
    set level_vddp = "$&vddp_level"
  end
end

echo "worst_store = $worst_state"
echo "i_sleep_na = $worst_total"
echo "i_array_na = $part_array"
echo "i_mr4_na = $part_mr4"
echo "i_nor_na = $part_nor"
echo "i_sequencer_na = $part_sequencer"
echo "i_switch_na = $part_switch"
echo "i_pins_na = $part_pins"
echo "drift_mv = $worst_drift"
echo "max_settle_move_mv = $worst_move"
echo "vvss_mv = $level_vvss"
echo "vddp_mv = $level_vddp"
.endc

.end
