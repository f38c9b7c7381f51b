Input capacitance of CLK and D of every flip-flop and of the minimum inverter, by charge over swing
.include $ROOT/build/study_bench/reported.spice

* EDGE TIMES
* Every pin is an ideal ramp. Edges are 1.5 ns apart at the design point, and each charge is
* taken from the start of its ramp to the start of the next one, as the study's input_cap deck
* takes it. The first clock cycle at each data level only stores that level and is not measured.
* d_rise and d_fall set the clocked copies' D levels, and the D charge is taken at the D train's
* second cycle. Every time is multiplied by the selected corner's time_scale.
.param slew = {100p*time_scale}
.param half = {slew/2}
.param clk_rise_settle_low = {1n*time_scale}
.param clk_fall_settle_low = {2.5n*time_scale}
.param clk_rise_low = {4n*time_scale}
.param clk_fall_low = {5.5n*time_scale}
.param d_rise = {7n*time_scale}
.param clk_rise_settle_high = {8.5n*time_scale}
.param clk_fall_settle_high = {10n*time_scale}
.param clk_rise_high = {11.5n*time_scale}
.param clk_fall_high = {13n*time_scale}
.param d_fall = {14.5n*time_scale}
.param stop = {16n*time_scale}
.param d_train_rise = {4.5n*time_scale}
.param d_train_fall = {6n*time_scale}

* CELLS MEASURED
* A row at a corner that benches fewer cells sets the others' flags to 0 with its at key. Their
* instances stay, and nothing of theirs is checked or printed.
.param with_dfxtp = 1
.param with_msff = 1
.param with_sdff = 1
.param with_saff = 1

* MINIMUM INVERTER
* Junctions follow the diffusion rule of cells/README.md.
.subckt min_inv in out vpwr vgnd
xn out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={pn_ratio*0.42} l=0.15
+ ad={pn_ratio*0.42*0.29} as={pn_ratio*0.42*0.29}
+ pd={2*(pn_ratio*0.42+0.29)} ps={2*(pn_ratio*0.42+0.29)}
.ends

* SUPPLY
vsupply vsupply 0 {vdd}

* CLOCK AND DATA SOURCES
* Each pin hangs on a 0 V source of its own, so that the source's current is that pin's charge.
vclk clk 0 pwl(0 0
+ {clk_rise_settle_low - half} 0 {clk_rise_settle_low + half} {vdd}
+ {clk_fall_settle_low - half} {vdd} {clk_fall_settle_low + half} 0
+ {clk_rise_low - half} 0 {clk_rise_low + half} {vdd}
+ {clk_fall_low - half} {vdd} {clk_fall_low + half} 0
+ {clk_rise_settle_high - half} 0 {clk_rise_settle_high + half} {vdd}
+ {clk_fall_settle_high - half} {vdd} {clk_fall_settle_high + half} 0
+ {clk_rise_high - half} 0 {clk_rise_high + half} {vdd}
+ {clk_fall_high - half} {vdd} {clk_fall_high + half} 0)
vd d 0 pwl(0 0 {d_rise - half} 0 {d_rise + half} {vdd} {d_fall - half} {vdd} {d_fall + half} 0)
* The D copies' own D rises every 3 ns from 1.5 ns and falls 1.5 ns after each rise, and the
* second cycle is measured, as in the study's input_cap deck. The SDFF's D charge depends on how
* long D was low before it rises.
vd_train d_train 0 pulse(0 {vdd} {1.5n*time_scale - half} {slew} {slew} {1.5n*time_scale - slew}
+ {3n*time_scale})
vclk_dfxtp clk clk_dfxtp 0
vclk_msff clk clk_msff 0
vclk_sdff clk clk_sdff 0
vclk_saff clk clk_saff 0
vd_dfxtp d_train d_dfxtp 0
vd_msff d_train d_msff 0
vd_sdff d_train d_sdff 0
vd_saff d_train d_saff 0
vinv clk inv_in 0

* CELLS
* The CLK charge is taken from copies clocked with D low and high, and the D charge from copies
* whose CLK stays low from the start, as the study's input_cap deck takes them.
xdfxtp clk_dfxtp d 0 0 vsupply vsupply q_dfxtp sky130_fd_sc_hd__dfxtp_1
xmsff clk_msff d 0 0 vsupply vsupply q_msff node_settle__msff_1
xsdff clk_sdff d 0 0 vsupply vsupply q_sdff node_settle__sdff_1
xsaff clk_saff d 0 0 vsupply vsupply q_saff qn_saff node_settle__saff_1
xdfxtp_d 0 d_dfxtp 0 0 vsupply vsupply q_dfxtp_d sky130_fd_sc_hd__dfxtp_1
xmsff_d 0 d_msff 0 0 vsupply vsupply q_msff_d node_settle__msff_1
xsdff_d 0 d_sdff 0 0 vsupply vsupply q_sdff_d node_settle__sdff_1
xsaff_d 0 d_saff 0 0 vsupply vsupply q_saff_d qn_saff_d node_settle__saff_1

* INVERTER AND ITS FOUR LOADS
xinv inv_in inv_out vsupply 0 min_inv
xinv_load1 inv_out inv_load1 vsupply 0 min_inv
xinv_load2 inv_out inv_load2 vsupply 0 min_inv
xinv_load3 inv_out inv_load3 vsupply 0 min_inv
xinv_load4 inv_out inv_load4 vsupply 0 min_inv

.csparam vdd_level = {vdd}
.csparam scale = {time_scale}
.csparam with_dfxtp = {with_dfxtp}
.csparam with_msff = {with_msff}
.csparam with_sdff = {with_sdff}
.csparam with_saff = {with_saff}
.csparam rep_dfxtp_clk_cap = {dfxtp_clk_cap}
.csparam rep_dfxtp_d_cap = {dfxtp_d_cap}
.csparam rep_msff_clk_cap = {msff_clk_cap}
.csparam rep_msff_d_cap = {msff_d_cap}
.csparam rep_sdff_clk_cap = {sdff_clk_cap}
.csparam rep_sdff_d_cap = {sdff_d_cap}
.csparam rep_saff_clk_cap = {saff_clk_cap}
.csparam rep_saff_d_cap = {saff_d_cap}
.csparam rep_min_inverter_cap = {min_inverter_cap}
.csparam clk_rise_low = {clk_rise_low}
.csparam clk_fall_low = {clk_fall_low}
.csparam d_train_rise = {d_train_rise}
.csparam clk_rise_high = {clk_rise_high}
.csparam clk_fall_high = {clk_fall_high}
.csparam d_train_fall = {d_train_fall}
.csparam stop = {stop}

.control
set num_threads=1
let step_limit = 2p*scale
let hold_step_limit = 10p*scale

* STATE
* Vectors that live through every run are made before the first one.
let reach = 0.75n*scale
let span = 1.5n*scale
let half_slew = 50p*scale
let period_length = 3n*scale
let edges = vector(6)
let edges[0] = clk_rise_low
let edges[1] = clk_fall_low
let edges[2] = d_train_rise
let edges[3] = clk_rise_high
let edges[4] = clk_fall_high
let edges[5] = d_train_fall
let swing = 2*vdd_level
let stored = 1
let measured = 0
let window = 0
let window_start = 0
let window_end = 0
let clk_cap = 0
let d_cap = 0
let ratio = 0
foreach cell dfxtp msff sdff saff
  let gross_{$cell} = vector(6)
  let held_clk_{$cell} = vector(4)
  let held_d_{$cell} = vector(2)
end
let gross_inv = vector(2)
let held_inv = vector(2)
let hold_clk = vector(34)
let hold_d = vector(10)
let hold_train = vector(7)
let level = 0
let falls = 0
let point = 0
let held = 0
let hold_stop = 0
let settled_from = 0
let run = 0

tran $&step_limit $&stop

* STORED LEVELS
let low_sample = clk_rise_low - reach
let high_sample = clk_rise_high - reach
foreach cell dfxtp msff sdff saff
  let measured = with_$cell
  if measured
    meas tran q_low find v(q_$cell) at=$&low_sample
    meas tran q_high find v(q_$cell) at=$&high_sample
    if q_low > vdd_level/2 | q_high < vdd_level/2
      echo "Error: $cell did not store the low and the high level"
      let stored = 0
    end
  end
end
if stored = 0
  quit 1
end

* CHARGE WINDOWS
* In order: CLK rising and falling with D low, D rising, CLK rising and falling with D high, and
* D falling, each from half a slew before its edge to the next edge's ramp. A sensing source's
* current flows from its positive node into the pin.
foreach cell dfxtp msff sdff saff
  let measured = with_$cell
  if measured
    let window = 0
    foreach pin clk clk d clk clk d
      let window_start = edges[window] - half_slew
      let window_end = window_start + span
      meas tran charge integ i(v{$pin}_{$cell}) from=$&window_start to=$&window_end
      let gross_{$cell}[window] = charge
      let window = window + 1
    end
  end
end
let window = 0
while window < 2
  let window_start = edges[window] - half_slew
  let window_end = window_start + span
  meas tran charge integ i(vinv) from=$&window_start to=$&window_end
  let gross_inv[window] = charge
  let window = window + 1
end

* STATIC CURRENTS
* Leakage flows all through a window, and at low supply it rivals the charge of the edge, so each
* charge is taken net of the static current of each state over the part of the window it holds,
* the old state's up to the edge and the new state's after it, as the input_cap deck takes them.
* Each state's current is read over the last quarter period of a run that clocks the stored level
* in once and then holds for eight periods, because a pin's current at the end of its window still
* carries a slow tail of the edge. Runs 0 and 1 hold D low with the clock high, then low; runs 2
* and 3 hold D high likewise. The D copies' D is high in runs 0 and 2 and low in runs 1 and 3.
let hold_train[0] = 0
let hold_train[1] = vdd_level
let hold_train[2] = 1.5n*scale - half_slew
let hold_train[3] = 2*half_slew
let hold_train[4] = 2*half_slew
let hold_train[6] = 32*period_length
let run = 0
while run < 4
  * The sources keep their count of points, each point after the edges at the held level.
  let level = vdd_level*(run gt 1.5)
  let point = 0
  while point < 5
    let hold_d[2*point] = point*16*period_length
    let hold_d[2*point + 1] = level
    let point = point + 1
  end
  alter @vd[pwl] = hold_d
  let falls = (run eq 1) | (run eq 3)
  let hold_clk[0] = 0
  let hold_clk[1] = 0
  let hold_clk[2] = 1.5n*scale - half_slew
  let hold_clk[3] = 0
  let hold_clk[4] = 1.5n*scale + half_slew
  let hold_clk[5] = vdd_level
  let hold_clk[6] = 3n*scale - half_slew
  let hold_clk[7] = vdd_level
  let hold_clk[8] = 3n*scale + half_slew
  let hold_clk[9] = vdd_level*(1 - falls)
  let point = 5
  while point < 17
    let hold_clk[2*point] = (point - 4)*16*period_length
    let hold_clk[2*point + 1] = vdd_level*(1 - falls)
    let point = point + 1
  end
  alter @vclk[pwl] = hold_clk
  if falls
    let hold_train[5] = 1.5n*scale - 2*half_slew
    let hold_stop = 10*period_length
  else
    let hold_train[5] = 16*period_length
    let hold_stop = 9.5*period_length
  end
  alter @vd_train[pulse] = hold_train
  let settled_from = hold_stop - period_length/4
  tran $&hold_step_limit $&hold_stop
  foreach cell dfxtp msff sdff saff
    let measured = with_$cell
    if measured
      meas tran held avg i(vclk_{$cell}) from=$&settled_from to=$&hold_stop
      let held_clk_{$cell}[run] = held
      if run lt 2
        meas tran held avg i(vd_{$cell}) from=$&settled_from to=$&hold_stop
        let held_d_{$cell}[run] = held
      end
    end
  end
  if run lt 2
    meas tran held avg i(vinv) from=$&settled_from to=$&hold_stop
    let held_inv[run] = held
  end
  destroy all
  let run = run + 1
end

* CAPACITANCES
* Window by window, the states before and after its edge: CLK low then high with D low (runs 1
* and 0), high then low; D low then high (D copies, runs 1 and 0); the same with D high (runs 3
* and 2); D high then low.
let after = span - half_slew
foreach cell dfxtp msff sdff saff
  let measured = with_$cell
  if measured
    let s = held_clk_{$cell}
    let e = held_d_{$cell}
    let g = gross_{$cell}
    let n0 = g[0] - s[1]*half_slew - s[0]*after
    let n1 = g[1] - s[0]*half_slew - s[1]*after
    let n2 = g[2] - e[1]*half_slew - e[0]*after
    let n3 = g[3] - s[3]*half_slew - s[2]*after
    let n4 = g[4] - s[2]*half_slew - s[3]*after
    let n5 = g[5] - e[0]*half_slew - e[1]*after
    let clk_cap = (n0 - n1 + n3 - n4)/(2*swing)
    let d_cap = (n2 - n5)/swing
    echo "{$cell}_clk_cap_direct = $&clk_cap"
    echo "{$cell}_d_cap_direct = $&d_cap"
    let ratio = abs(clk_cap - rep_{$cell}_clk_cap)/(0.05*rep_{$cell}_clk_cap)
    echo "{$cell}_clk_cap_err_ratio = $&ratio"
    let ratio = abs(d_cap - rep_{$cell}_d_cap)/(0.05*rep_{$cell}_d_cap)
    echo "{$cell}_d_cap_err_ratio = $&ratio"
  end
end

* The inverter's input follows the clock: low then high, high then low.
let n0 = gross_inv[0] - held_inv[1]*half_slew - held_inv[0]*after
let n1 = gross_inv[1] - held_inv[0]*half_slew - held_inv[1]*after
let min_inverter_cap = (n0 - n1)/swing
echo "min_inverter_cap_direct = $&min_inverter_cap"
let ratio = abs(min_inverter_cap - rep_min_inverter_cap)/(0.05*rep_min_inverter_cap)
echo "min_inverter_cap_err_ratio = $&ratio"
.endc
.end
