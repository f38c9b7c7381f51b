* study bench, minimum D-Q delay by golden section and parabola rounds, clock-to-Q and QN, power and driver gains
*@ may_fail tq_r:cap_r tdq_r:cap_r tcq_r:cap_r excess_r:cap_r tq_f:cap_f tdq_f:cap_f tcq_f:cap_f excess_f:cap_f
*@ may_fail tdqn_r:cap_r tcqn_r:cap_r tdqn_f:cap_f tcqn_f:cap_f
*@ records {{refine_records}}

{{models}}
{{cells}}
.temp {{temp}}

* TIMING
* Clock edges are the clock source's midpoints. Edge 1 stores 0, edge 2 tests
* rising data, edge 3 stores 1 and edge 4 tests falling data. Both drivers
* invert, so both sources run inverted. Q is read `late` after each edge,
* before the clock falls.
.param vdd = {{vdd}}
.param period = {{period_ns}}n
.param slew = {{slew_ps}}p
.param t1 = {period/4}
.param t2 = {t1 + period}
.param t3 = {t2 + period}
.param t4 = {t3 + period}
.param late = {0.45*period}
.csparam vdd_v = {vdd}
.csparam period_v = {period}
.csparam slew_v = {slew}
.csparam t1_v = {t1}
.csparam t2_v = {t2}
.csparam t3_v = {t3}
.csparam t4_v = {t4}
.csparam late_v = {late}

* DRIVER INVERTER
.subckt drive_inv in out vpwr vgnd s=1
xn out in vgnd vgnd sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15
+ ad={0.42*s*0.29} as={0.42*s*0.29} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={0.42*s*{{ratio}}} l=0.15
+ ad={0.42*s*{{ratio}}*0.29} as={0.42*s*{{ratio}}*0.29}
+ pd={2*(0.42*s*{{ratio}}+0.29)} ps={2*(0.42*s*{{ratio}}+0.29)}
.ends

* SUPPLIES
vdut vpwr_unit 0 {vdd}
vdrv_clk vpwr_clk 0 {vdd}
vdrv_d vpwr_d 0 {vdd}
vload vpwr_load 0 {vdd}
* The dummy inverters' own switching is charged to neither driver.
vdummy vpwr_dummy 0 {vdd}

* CLOCK PATH
vclk clk_src 0 PULSE({vdd} 0 {t1 - slew/2} {slew} {slew} {period/2 - slew} {period})
vsense_clk_in clk_src clk_in 0
xdrv_clk clk_in clk_out vpwr_clk 0 drive_inv s={{clk_scale}}
vsense_clk_out clk_out clk 0
{{clk_dummy_lines}}

* DATA PATH
* Three sources in series: the test edges, the toggling data of the power
* run and a level for held data. The control section sets them with alter
* from vectors, which keeps the times in full precision and needs no reset.
vdata d_src d_toggle PWL(0 {vdd} {t2 - slew/2} {vdd} {t2 + slew/2} 0 {t4 - slew/2} 0 {t4 + slew/2} {vdd})
vtoggle d_toggle d_level PULSE(0 0 {t2 - period/4 - slew/2} {slew} {slew} {period - slew} {2*period})
vhold d_level 0 DC 0
vsense_d_in d_src d_in 0
xdrv_d d_in d_out vpwr_d 0 drive_inv s={{d_scale}}
vsense_d_out d_out d 0
{{d_dummy_lines}}

* UNIT AND LOAD
{{unit_line}}
vclk_load clk_load 0 PULSE(0 {vdd} {t1 - slew/2} {slew} {slew} {period/2 - slew} {period})
{{load_lines}}

.control
set num_threads=1
save clk d {{output_nodes}} vsense_clk_in#branch vsense_clk_out#branch vsense_d_in#branch vsense_d_out#branch
save vdut#branch vdrv_clk#branch vdrv_d#branch vload#branch vdummy#branch

* THRESHOLDS AND WINDOWS
* Windows and the first level sample start a quarter period before the clock
* edge under test. At the clock's fall before that, the load copies' input
* gates can pull Q through mid-rail for a moment, which a wider window would
* take for Q's edge.
let vin_rise = vdd_v*{{in_rise_pct}}/100
let vin_fall = vdd_v*{{in_fall_pct}}/100
let vout_rise = vdd_v*{{out_rise_pct}}/100
let vout_fall = vdd_v*{{out_fall_pct}}/100
let vhalf = vdd_v/2
let has_qn = {{has_qn}}
let open_r = t2_v - period_v/4
let close_r = t2_v + period_v/4
let sample_r = t2_v + late_v
let open_f = t4_v - period_v/4
let close_f = t4_v + period_v/4
let sample_f = t4_v + late_v
let stop = sample_f + {{stop_margin}}

* Driver gains come from the toggling run, where the D pin changes a quarter
* period before every rising clock edge. Each is the net charge out of the
* driver into its pin and dummies over the net charge the source drives into
* it, in a window that holds one rising pin edge and starts and ends settled:
* the D pin's rise before edge 4 with CLK low throughout, then edge 4 itself.
* At low supply leakage over a window rivals the charge of its edge, so each
* charge is taken net of the static current of the state on either side of the
* edge, split where the pin crosses half the supply (STATIC CURRENTS below).
* The pin lags its source by the driver's delay, and at 0.30 V a split at the
* source's midpoint put the MSFF's D gain at 2.80 against 3.76.
let d_gain_from = t4_v - 3*period_v/8
let d_gain_edge = t4_v - period_v/4
let d_gain_to = t4_v - period_v/8
let clk_gain_from = t4_v - period_v/8
let clk_gain_edge = t4_v
let clk_gain_to = t4_v + period_v/4

* Whole cycles from a quiet point, after a data edge and before a clock edge
let power_from = t2_v - period_v/8
let power_to = power_from + {{power_cycles}}*period_v
let power_stop = power_to + {{stop_margin}}

* DATA WAVE
let wave = vector(10)
let wave[0] = 0
let wave[1] = vdd_v
let wave[3] = vdd_v
let wave[5] = 0
let wave[7] = 0
let wave[9] = vdd_v

* GAIN STATE
* The toggling run's charges and the static currents of the states around
* each gain window's edge, kept for the gains formed at the end.
let gross_clk_in = 0
let gross_clk_load = 0
let gross_d_in = 0
let gross_d_load = 0
let d_in_before = 0
let d_load_before = 0
let d_in_after = 0
let d_load_after = 0
let clk_in_before = 0
let clk_load_before = 0
let clk_in_after = 0
let clk_load_after = 0

* GOLDEN-SECTION STATE
* A point that does not capture scores 1 s, worse than any delay. On a tie
* the upper part of the bracket is kept, which is the captured side.
let golden = (sqrt(5) - 1)/2
let low_r = {{bracket_low_r}}
let high_r = {{bracket_high_r}}
let low_f = {{bracket_low_f}}
let high_f = {{bracket_high_f}}
let c_r = high_r - golden*(high_r - low_r)
let d_r = low_r + golden*(high_r - low_r)
let c_f = high_f - golden*(high_f - low_f)
let d_f = low_f + golden*(high_f - low_f)
let score_c_r = 1
let score_d_r = 1
let score_c_f = 1
let score_d_f = 1
let probe_r = c_r
let probe_f = c_f
let upper_r = 0
let upper_f = 0
let score_r = 1
let score_f = 1
let best_r = 1
let best_f = 1
let best_off_r = {{bracket_mid_r}}
let best_off_f = {{bracket_mid_f}}
let best_step_r = 0
let best_step_f = 0

* PARABOLA STATE
* Every vector the rounds use is made here, before the first transient, so
* that it lives in the constant plot and survives "destroy all".
let centre_r = 0
let centre_f = 0
let vertex_r = 0
let vertex_f = 0
let fitted_r = 0
let fitted_f = 0
let round = 1
let count = 0
let spacing = 0
let fits = 0
let step_limit = 0
let point = 0
let u = 0
let shift_r = 0
let shift_f = 0
let excess_r = 0
let excess_f = 0
let n_r = 0
let su_r = 0
let su2_r = 0
let su3_r = 0
let su4_r = 0
let sy_r = 0
let suy_r = 0
let su2y_r = 0
let n_f = 0
let su_f = 0
let su2_f = 0
let su3_f = 0
let su4_f = 0
let sy_f = 0
let suy_f = 0
let su2y_f = 0
let least_r = 0
let least_f = 0
let least_shift_r = 0
let least_shift_f = 0
let low_u_r = 0
let high_u_r = 0
let low_u_f = 0
let high_u_f = 0
let cramer_b = 0
let cramer_a = 0
let vertex_u = 0
let off_eval_r = 0
let off_eval_f = 0

let step = 1
while step le {{golden_steps}}

  * NEXT PROBES
  if step eq 1
    let probe_r = c_r
    let probe_f = c_f
  end
  if step eq 2
    let probe_r = d_r
    let probe_f = d_f
    let upper_r = 1
    let upper_f = 1
  end
  if step gt 2
    if score_c_r lt score_d_r
      let high_r = d_r
      let d_r = c_r
      let score_d_r = score_c_r
      let c_r = high_r - golden*(high_r - low_r)
      let probe_r = c_r
      let upper_r = 0
    else
      let low_r = c_r
      let c_r = d_r
      let score_c_r = score_d_r
      let d_r = low_r + golden*(high_r - low_r)
      let probe_r = d_r
      let upper_r = 1
    end
    if score_c_f lt score_d_f
      let high_f = d_f
      let d_f = c_f
      let score_d_f = score_c_f
      let c_f = high_f - golden*(high_f - low_f)
      let probe_f = c_f
      let upper_f = 0
    else
      let low_f = c_f
      let c_f = d_f
      let score_c_f = score_d_f
      let d_f = low_f + golden*(high_f - low_f)
      let probe_f = d_f
      let upper_f = 1
    end
  end

  let wave[2] = t2_v - probe_r - slew_v/2
  let wave[4] = t2_v - probe_r + slew_v/2
  let wave[6] = t4_v - probe_f - slew_v/2
  let wave[8] = t4_v - probe_f + slew_v/2
  alter @vdata[pwl] = wave

  * A 20 ps step limit puts D-Q within about 1 ps of a 2 ps limit at a
  * eighth of the run time.
  tran {{print_step}} $&stop 0 {{coarse_step}}

  meas tran q_before_r find v(q) at=$&open_r
  meas tran q_after_r find v(q) at=$&sample_r
  meas tran q_before_f find v(q) at=$&open_f
  meas tran q_after_f find v(q) at=$&sample_f
  let cap_r = (q_before_r lt vhalf)*(q_after_r gt vhalf)
  let cap_f = (q_before_f gt vhalf)*(q_after_f lt vhalf)
  if has_qn
    meas tran qn_before_r find v(qn) at=$&open_r
    meas tran qn_after_r find v(qn) at=$&sample_r
    meas tran qn_before_f find v(qn) at=$&open_f
    meas tran qn_after_f find v(qn) at=$&sample_f
    let cap_r = cap_r*(qn_before_r gt vhalf)*(qn_after_r lt vhalf)
    let cap_f = cap_f*(qn_before_f lt vhalf)*(qn_after_f gt vhalf)
  end

  meas tran td_r when v(d)=$&vin_rise rise=1 from=$&open_r to=$&close_r
  meas tran tq_r when v(q)=$&vout_rise rise=1 from=$&open_r to=$&sample_r
  meas tran td_f when v(d)=$&vin_fall fall=1 from=$&open_f to=$&close_f
  meas tran tq_f when v(q)=$&vout_fall fall=1 from=$&open_f to=$&sample_f

  * SCORES
  set tdq_r_text = ""
  set tdq_f_text = ""
  let score_r = 1
  let score_f = 1
  if cap_r
    let tdq_r = tq_r - td_r
    let score_r = tdq_r
    set tdq_r_text = "$&tdq_r"
  end
  if cap_f
    let tdq_f = tq_f - td_f
    let score_f = tdq_f
    set tdq_f_text = "$&tdq_f"
  end
  if upper_r
    let score_d_r = score_r
  else
    let score_c_r = score_r
  end
  if upper_f
    let score_d_f = score_f
  else
    let score_c_f = score_f
  end
  if score_r lt best_r
    let best_r = score_r
    let best_off_r = probe_r
    let best_step_r = step
  end
  if score_f lt best_f
    let best_f = score_f
    let best_off_f = probe_f
    let best_step_f = step
  end

  echo "NS step=$&step low_r=$&low_r high_r=$&high_r off_r=$&probe_r tdq_r=$tdq_r_text cap_r=$&cap_r low_f=$&low_f high_f=$&high_f off_f=$&probe_f tdq_f=$tdq_f_text cap_f=$&cap_f"
  destroy all
  let step = step + 1
end

* PARABOLA ROUNDS
* Each round runs evenly spaced points around the last vertex, starting from
* the golden-section best, and fits a least-squares parabola to the points
* that captured. Points that did not capture take no part, and the
* vertex is kept within the captured points. A round that does not fit
* (round 1), or one with fewer than three captured points or a curvature that
* is not positive, moves to its least captured point, and one with none keeps
* its centre. Offsets and delays are
* echoed relative to the golden-section best, which keeps them exact at six
* printed digits.
*
* Near the minimum D-Q changes by less than 0.1 ps over 2 ps of offset. At
* the golden section's 20 ps step limit it carries 0.1 to 0.4 ps of noise and
* up to 1.2 ps of bias, and the D pin crossing moves by up to 1 ps, so
* round 1 limits the step to 10 ps and round 2 and the evaluation to 5 ps.
* At 5 ps both lie within 0.07 ps of a 2 ps limit. Where the valley is flat
* (the SAFF's falling data at ss and ff), that noise put the golden-section
* best 10 ps from the least D-Q delay, so round 1 spans 20 ps and round 2
* the 10 ps around round 1's vertex. Round 1 takes its least point, as a
* parabola over 20 ps is pulled by a point near the capture cliff. A last
* vertex at the end of its round gives no setup: node-settle fails the job.
while round le 2
  if round eq 1
    let count = {{round1_points}}
    let spacing = {{round1_spacing_ps}}*1e-12
    let fits = {{round1_fits}}
    let step_limit = {{round1_step}}
  else
    let count = {{round2_points}}
    let spacing = {{round2_spacing_ps}}*1e-12
    let fits = {{round2_fits}}
    let step_limit = {{round2_step}}
  end
  let n_r = 0
  let su_r = 0
  let su2_r = 0
  let su3_r = 0
  let su4_r = 0
  let sy_r = 0
  let suy_r = 0
  let su2y_r = 0
  let n_f = 0
  let su_f = 0
  let su2_f = 0
  let su3_f = 0
  let su4_f = 0
  let sy_f = 0
  let suy_f = 0
  let su2y_f = 0

  let point = 0
  while point lt count
    let u = point - (count - 1)/2
    let shift_r = centre_r + u*spacing
    let shift_f = centre_f + u*spacing
    let wave[2] = t2_v - best_off_r - shift_r - slew_v/2
    let wave[4] = t2_v - best_off_r - shift_r + slew_v/2
    let wave[6] = t4_v - best_off_f - shift_f - slew_v/2
    let wave[8] = t4_v - best_off_f - shift_f + slew_v/2
    alter @vdata[pwl] = wave
    tran {{print_step}} $&stop 0 $&step_limit

    meas tran q_before_r find v(q) at=$&open_r
    meas tran q_after_r find v(q) at=$&sample_r
    meas tran q_before_f find v(q) at=$&open_f
    meas tran q_after_f find v(q) at=$&sample_f
    let cap_r = (q_before_r lt vhalf)*(q_after_r gt vhalf)
    let cap_f = (q_before_f gt vhalf)*(q_after_f lt vhalf)
    if has_qn
      meas tran qn_before_r find v(qn) at=$&open_r
      meas tran qn_after_r find v(qn) at=$&sample_r
      meas tran qn_before_f find v(qn) at=$&open_f
      meas tran qn_after_f find v(qn) at=$&sample_f
      let cap_r = cap_r*(qn_before_r gt vhalf)*(qn_after_r lt vhalf)
      let cap_f = cap_f*(qn_before_f lt vhalf)*(qn_after_f gt vhalf)
    end

    meas tran td_r when v(d)=$&vin_rise rise=1 from=$&open_r to=$&close_r
    meas tran tq_r when v(q)=$&vout_rise rise=1 from=$&open_r to=$&sample_r
    meas tran td_f when v(d)=$&vin_fall fall=1 from=$&open_f to=$&close_f
    meas tran tq_f when v(q)=$&vout_fall fall=1 from=$&open_f to=$&sample_f

    * SUMS
    * Offsets enter the sums as u, the point's place on the stencil.
    set excess_r_text = ""
    if cap_r
      let excess_r = tq_r - td_r - best_r
      set excess_r_text = "$&excess_r"
      if n_r eq 0
        let least_r = excess_r
        let least_shift_r = shift_r
        let low_u_r = u
      end
      if excess_r lt least_r
        let least_r = excess_r
        let least_shift_r = shift_r
      end
      let high_u_r = u
      let n_r = n_r + 1
      let su_r = su_r + u
      let su2_r = su2_r + u^2
      let su3_r = su3_r + u^3
      let su4_r = su4_r + u^4
      let sy_r = sy_r + excess_r
      let suy_r = suy_r + u*excess_r
      let su2y_r = su2y_r + u^2*excess_r
    end
    set excess_f_text = ""
    if cap_f
      let excess_f = tq_f - td_f - best_f
      set excess_f_text = "$&excess_f"
      if n_f eq 0
        let least_f = excess_f
        let least_shift_f = shift_f
        let low_u_f = u
      end
      if excess_f lt least_f
        let least_f = excess_f
        let least_shift_f = shift_f
      end
      let high_u_f = u
      let n_f = n_f + 1
      let su_f = su_f + u
      let su2_f = su2_f + u^2
      let su3_f = su3_f + u^3
      let su4_f = su4_f + u^4
      let sy_f = sy_f + excess_f
      let suy_f = suy_f + u*excess_f
      let su2y_f = su2y_f + u^2*excess_f
    end

    echo "NS point=$&point round=$&round shift_r=$&shift_r excess_r=$excess_r_text cap_r=$&cap_r shift_f=$&shift_f excess_f=$excess_f_text cap_f=$&cap_f"
    destroy all
    let point = point + 1
  end

  * FIT
  * Cramer's rule on the normal equations of y = c + b u + a u^2. Their
  * determinant is positive for three or more distinct points and cancels
  * from the vertex, so only the numerators of b and a are formed.

  * rising data
  let fitted_r = 0
  let vertex_r = centre_r
  if n_r gt 0
    let vertex_r = least_shift_r
  end
  if n_r ge 3 and fits
    let cramer_b = n_r*(suy_r*su4_r - su3_r*su2y_r) - sy_r*(su_r*su4_r - su3_r*su2_r) + su2_r*(su_r*su2y_r - suy_r*su2_r)
    let cramer_a = n_r*(su2_r*su2y_r - suy_r*su3_r) - su_r*(su_r*su2y_r - suy_r*su2_r) + sy_r*(su_r*su3_r - su2_r*su2_r)
    if cramer_a gt 0
      let vertex_u = -cramer_b/(2*cramer_a)
      if vertex_u lt low_u_r
        let vertex_u = low_u_r
      end
      if vertex_u gt high_u_r
        let vertex_u = high_u_r
      end
      let vertex_r = centre_r + vertex_u*spacing
      let fitted_r = 1
    end
  end

  * falling data
  let fitted_f = 0
  let vertex_f = centre_f
  if n_f gt 0
    let vertex_f = least_shift_f
  end
  if n_f ge 3 and fits
    let cramer_b = n_f*(suy_f*su4_f - su3_f*su2y_f) - sy_f*(su_f*su4_f - su3_f*su2_f) + su2_f*(su_f*su2y_f - suy_f*su2_f)
    let cramer_a = n_f*(su2_f*su2y_f - suy_f*su3_f) - su_f*(su_f*su2y_f - suy_f*su2_f) + sy_f*(su_f*su3_f - su2_f*su2_f)
    if cramer_a gt 0
      let vertex_u = -cramer_b/(2*cramer_a)
      if vertex_u lt low_u_f
        let vertex_u = low_u_f
      end
      if vertex_u gt high_u_f
        let vertex_u = high_u_f
      end
      let vertex_f = centre_f + vertex_u*spacing
      let fitted_f = 1
    end
  end

  echo "NS round=$&round vertex_r=$&vertex_r fitted_r=$&fitted_r vertex_f=$&vertex_f fitted_f=$&fitted_f"
  let centre_r = vertex_r
  let centre_f = vertex_f
  let round = round + 1
end

* EVALUATION AT THE LAST VERTEX
let off_eval_r = best_off_r + vertex_r
let off_eval_f = best_off_f + vertex_f
let wave[2] = t2_v - off_eval_r - slew_v/2
let wave[4] = t2_v - off_eval_r + slew_v/2
let wave[6] = t4_v - off_eval_f - slew_v/2
let wave[8] = t4_v - off_eval_f + slew_v/2
alter @vdata[pwl] = wave
tran {{print_step}} $&stop 0 {{fine_step}}

meas tran q_before_r find v(q) at=$&open_r
meas tran q_after_r find v(q) at=$&sample_r
meas tran q_before_f find v(q) at=$&open_f
meas tran q_after_f find v(q) at=$&sample_f
let cap_r = (q_before_r lt vhalf)*(q_after_r gt vhalf)
let cap_f = (q_before_f gt vhalf)*(q_after_f lt vhalf)
if has_qn
  meas tran qn_before_r find v(qn) at=$&open_r
  meas tran qn_after_r find v(qn) at=$&sample_r
  meas tran qn_before_f find v(qn) at=$&open_f
  meas tran qn_after_f find v(qn) at=$&sample_f
  let cap_r = cap_r*(qn_before_r gt vhalf)*(qn_after_r lt vhalf)
  let cap_f = cap_f*(qn_before_f lt vhalf)*(qn_after_f gt vhalf)
end

meas tran td_r when v(d)=$&vin_rise rise=1 from=$&open_r to=$&close_r
meas tran tc_r when v(clk)=$&vin_rise rise=1 from=$&open_r to=$&close_r
meas tran tq_r when v(q)=$&vout_rise rise=1 from=$&open_r to=$&sample_r
let setup_r = tc_r - td_r
set tdq_r_text = ""
set tcq_r_text = ""
if cap_r
  let tdq_r = tq_r - td_r
  let tcq_r = tq_r - tc_r
  set tdq_r_text = "$&tdq_r"
  set tcq_r_text = "$&tcq_r"
end

meas tran td_f when v(d)=$&vin_fall fall=1 from=$&open_f to=$&close_f
meas tran tc_f when v(clk)=$&vin_rise rise=1 from=$&open_f to=$&close_f
meas tran tq_f when v(q)=$&vout_fall fall=1 from=$&open_f to=$&sample_f
let setup_f = tc_f - td_f
set tdq_f_text = ""
set tcq_f_text = ""
if cap_f
  let tdq_f = tq_f - td_f
  let tcq_f = tq_f - tc_f
  set tdq_f_text = "$&tdq_f"
  set tcq_f_text = "$&tcq_f"
end

* QN, where the cell has it, falls for rising data and rises for falling data
set qn_fields = ""
if has_qn
  set tdqn_r_text = ""
  set tcqn_r_text = ""
  set tdqn_f_text = ""
  set tcqn_f_text = ""
  if cap_r
    meas tran tqn_r when v(qn)=$&vout_fall fall=1 from=$&open_r to=$&sample_r
    let tdqn_r = tqn_r - td_r
    let tcqn_r = tqn_r - tc_r
    set tdqn_r_text = "$&tdqn_r"
    set tcqn_r_text = "$&tcqn_r"
  end
  if cap_f
    meas tran tqn_f when v(qn)=$&vout_rise rise=1 from=$&open_f to=$&sample_f
    let tdqn_f = tqn_f - td_f
    let tcqn_f = tqn_f - tc_f
    set tdqn_f_text = "$&tdqn_f"
    set tcqn_f_text = "$&tcqn_f"
  end
  set qn_fields = " tdqn_r=$tdqn_r_text tcqn_r=$tcqn_r_text tdqn_f=$tdqn_f_text tcqn_f=$tcqn_f_text"
end

echo "NS final=1 best_step_r=$&best_step_r off_r=$&off_eval_r shift_r=$&vertex_r setup_r=$&setup_r tdq_r=$tdq_r_text tcq_r=$tcq_r_text cap_r=$&cap_r best_step_f=$&best_step_f off_f=$&off_eval_f shift_f=$&vertex_f setup_f=$&setup_f tdq_f=$tdq_f_text tcq_f=$tcq_f_text cap_f=$&cap_f$qn_fields"
destroy all

* HELD DATA AT THE EVALUATED OFFSETS
* The rising test edge now follows a stored 1 and the falling one a stored 0. D's pin leaves
* the held value a quarter period before each edge and comes back at the evaluated offset, so
* Q must hold. A first stage that starts to evaluate before late data arrives shows here as a
* glitch, which the rising and falling test edges of the search never see.
let held = vector(22)
let held[0] = 0
let held[1] = 0
let held[2] = t2_v - period_v/4 - slew_v/2
let held[3] = 0
let held[4] = t2_v - period_v/4 + slew_v/2
let held[5] = vdd_v
let held[6] = t2_v - off_eval_r - slew_v/2
let held[7] = vdd_v
let held[8] = t2_v - off_eval_r + slew_v/2
let held[9] = 0
let held[10] = t3_v - period_v/4 - slew_v/2
let held[11] = 0
let held[12] = t3_v - period_v/4 + slew_v/2
let held[13] = vdd_v
let held[14] = t4_v - period_v/4 - slew_v/2
let held[15] = vdd_v
let held[16] = t4_v - period_v/4 + slew_v/2
let held[17] = 0
let held[18] = t4_v - off_eval_f - slew_v/2
let held[19] = 0
let held[20] = t4_v - off_eval_f + slew_v/2
let held[21] = vdd_v
alter @vdata[pwl] = held
tran {{print_step}} $&stop 0 {{fine_step}}

meas tran q_low_r min v(q) from=$&open_r to=$&sample_r
meas tran q_high_f max v(q) from=$&open_f to=$&sample_f
set held_qn_fields = ""
if has_qn
  meas tran qn_high_r max v(qn) from=$&open_r to=$&sample_r
  meas tran qn_low_f min v(qn) from=$&open_f to=$&sample_f
  set held_qn_fields = " qn_high_r=$&qn_high_r qn_low_f=$&qn_low_f"
end
echo "NS held=1 q_low_r=$&q_low_r q_high_f=$&q_high_f$held_qn_fields"
destroy all

* POWER
* Toggling data first, then data held at 0 and at 1. The window starts after
* the first clock cycle and spans whole cycles.
let wave[1] = 0
let wave[3] = 0
let wave[9] = 0
alter @vdata[pwl] = wave
let toggle = vector(7)
let toggle[0] = vdd_v
let toggle[1] = 0
let toggle[2] = t2_v - period_v/4 - slew_v/2
let toggle[3] = slew_v
let toggle[4] = slew_v
let toggle[5] = period_v - slew_v
let toggle[6] = 2*period_v
let held = 0
set held_fields = "activity=1"

let run = 0
while run lt 3
  if run eq 1
    let toggle[0] = 0
    let held = vdd_v
    set held_fields = "activity=0 d_held=0"
  end
  if run eq 2
    let held = 0
    set held_fields = "activity=0 d_held=1"
  end
  alter @vtoggle[pulse] = toggle
  alter @vhold[dc] = held
  * A 20 ps step limit read the driver gains 2 % low against a 2 ps limit,
  * and 5 ps reads them within 0.1 %.
  tran {{print_step}} $&power_stop 0 {{fine_step}}

  meas tran i_unit avg i(vdut) from=$&power_from to=$&power_to
  meas tran i_clk avg i(vdrv_clk) from=$&power_from to=$&power_to
  meas tran i_d avg i(vdrv_d) from=$&power_from to=$&power_to
  meas tran i_load avg i(vload) from=$&power_from to=$&power_to
  meas tran i_dummy avg i(vdummy) from=$&power_from to=$&power_to
  let p_unit = -vdd_v*i_unit
  let p_clk = -vdd_v*i_clk
  let p_d = -vdd_v*i_d
  let p_load = -vdd_v*i_load
  let p_dummy = -vdd_v*i_dummy

  * DRIVER GAIN CHARGES
  set gain_fields = ""
  if run eq 0
    meas tran q_clk_in integ i(vsense_clk_in) from=$&clk_gain_from to=$&clk_gain_to
    meas tran q_clk_load integ i(vsense_clk_out) from=$&clk_gain_from to=$&clk_gain_to
    meas tran q_d_in integ i(vsense_d_in) from=$&d_gain_from to=$&d_gain_to
    meas tran q_d_load integ i(vsense_d_out) from=$&d_gain_from to=$&d_gain_to
    let gross_clk_in = q_clk_in
    let gross_clk_load = q_clk_load
    let gross_d_in = q_d_in
    let gross_d_load = q_d_load
    meas tran d_pin_edge when v(d)=$&vhalf rise=1 from=$&d_gain_from to=$&d_gain_to
    meas tran clk_pin_edge when v(clk)=$&vhalf rise=1 from=$&clk_gain_from to=$&clk_gain_to
    let d_gain_edge = d_pin_edge
    let clk_gain_edge = clk_pin_edge
    set gain_fields = "q_clk_in=$&q_clk_in q_clk_load=$&q_clk_load q_d_in=$&q_d_in q_d_load=$&q_d_load"
  end

  echo "NS power=$&run $held_fields p_unit=$&p_unit p_clk=$&p_clk p_d=$&p_d p_load=$&p_load p_dummy=$&p_dummy $gain_fields"
  destroy all
  let run = run + 1
end

* STATIC CURRENTS AND LEAKAGE
* Three runs each give the edges that lead to one state around the gain
* windows' edges and then hold every source for eight periods, so that slow
* tails of the edges die away, and read the state's currents over the last
* quarter period: D and Q at 0 with CLK low after edge 1 alone, D at 1 with CLK
* low after edges 1 to 3, and D and Q at 1 with CLK held high from edge 4. The
* first is the leakage run, with the supplies split as in the power runs.
let clock = vector(8)
let static_stop = 0
let static_from = 0

* D AND Q AT 0, CLK LOW
let clock[0] = vdd_v
let clock[1] = 0
let clock[2] = t1_v - slew_v/2
let clock[3] = slew_v
let clock[4] = slew_v
let clock[5] = period_v/2 - slew_v
let clock[6] = period_v
let clock[7] = 1
alter @vclk[pulse] = clock
let clock[0] = 0
let clock[1] = vdd_v
alter @vclk_load[pulse] = clock
let toggle[0] = 0
alter @vtoggle[pulse] = toggle
alter @vhold[dc] = vdd_v
let static_stop = t1_v + period_v/2 + 8*period_v
let static_from = static_stop - period_v/4
tran {{print_step}} $&static_stop 0 {{coarse_step}}

meas tran i_unit avg i(vdut) from=$&static_from to=$&static_stop
meas tran i_clk avg i(vdrv_clk) from=$&static_from to=$&static_stop
meas tran i_d avg i(vdrv_d) from=$&static_from to=$&static_stop
meas tran i_load avg i(vload) from=$&static_from to=$&static_stop
meas tran i_dummy avg i(vdummy) from=$&static_from to=$&static_stop
meas tran i_d_in avg i(vsense_d_in) from=$&static_from to=$&static_stop
meas tran i_d_load avg i(vsense_d_out) from=$&static_from to=$&static_stop
let d_in_before = i_d_in
let d_load_before = i_d_load
let p_unit = -vdd_v*i_unit
let p_clk = -vdd_v*i_clk
let p_d = -vdd_v*i_d
let p_load = -vdd_v*i_load
let p_dummy = -vdd_v*i_dummy
echo "NS leak=1 p_unit=$&p_unit p_clk=$&p_clk p_d=$&p_d p_load=$&p_load p_dummy=$&p_dummy"
destroy all

* D AT 1, CLK LOW
* D's pin rises a quarter period before edge 4 and stays there.
let clock[0] = vdd_v
let clock[1] = 0
let clock[7] = 3
alter @vclk[pulse] = clock
let clock[0] = 0
let clock[1] = vdd_v
alter @vclk_load[pulse] = clock
let toggle[0] = vdd_v
let toggle[2] = t4_v - period_v/4 - slew_v/2
let toggle[5] = 16*period_v
let toggle[6] = 32*period_v
alter @vtoggle[pulse] = toggle
alter @vhold[dc] = 0
let static_stop = t4_v - period_v/4 + 8*period_v
let static_from = static_stop - period_v/4
tran {{print_step}} $&static_stop 0 {{coarse_step}}

meas tran i_d_in avg i(vsense_d_in) from=$&static_from to=$&static_stop
meas tran i_d_load avg i(vsense_d_out) from=$&static_from to=$&static_stop
meas tran i_clk_in avg i(vsense_clk_in) from=$&static_from to=$&static_stop
meas tran i_clk_load avg i(vsense_clk_out) from=$&static_from to=$&static_stop
let d_in_after = i_d_in
let d_load_after = i_d_load
let clk_in_before = i_clk_in
let clk_load_before = i_clk_load
destroy all

* D AND Q AT 1, CLK HIGH
* The clock gives edge 4 alone and holds it, and Q takes D's 1 there.
let clock[0] = vdd_v
let clock[1] = 0
let clock[2] = t4_v - slew_v/2
let clock[5] = 16*period_v
let clock[6] = 32*period_v
let clock[7] = 1
alter @vclk[pulse] = clock
let clock[0] = 0
let clock[1] = vdd_v
alter @vclk_load[pulse] = clock
let static_stop = t4_v + 8*period_v
let static_from = static_stop - period_v/4
tran {{print_step}} $&static_stop 0 {{coarse_step}}

meas tran i_clk_in avg i(vsense_clk_in) from=$&static_from to=$&static_stop
meas tran i_clk_load avg i(vsense_clk_out) from=$&static_from to=$&static_stop
meas tran q_level avg v(q) from=$&static_from to=$&static_stop
let clk_in_after = i_clk_in
let clk_load_after = i_clk_load
let q_took = q_level gt vdd_v/2

* DRIVER GAINS
let d_before = d_gain_edge - d_gain_from
let d_after = d_gain_to - d_gain_edge
let clk_before = clk_gain_edge - clk_gain_from
let clk_after = clk_gain_to - clk_gain_edge
let gain_clk = -(gross_clk_load - clk_load_before*clk_before - clk_load_after*clk_after)/(gross_clk_in - clk_in_before*clk_before - clk_in_after*clk_after)
let gain_d = -(gross_d_load - d_load_before*d_before - d_load_after*d_after)/(gross_d_in - d_in_before*d_before - d_in_after*d_after)
echo "NS gains=1 d_in_before=$&d_in_before d_load_before=$&d_load_before d_in_after=$&d_in_after d_load_after=$&d_load_after clk_in_before=$&clk_in_before clk_load_before=$&clk_load_before clk_in_after=$&clk_in_after clk_load_after=$&clk_load_after q_high=$&q_level q_took=$&q_took gain_clk=$&gain_clk gain_d=$&gain_d"
.endc

.end
