* study bench, coarse sweep of the data offset
*@ may_fail tq_r:cap_r tdq_r:cap_r tcq_r:cap_r tq_f:cap_f tdq_f:cap_f tcq_f:cap_f
*@ may_fail setup_r:cap_r setup_f:cap_f
*@ records {{sweep_points}}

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
* The control loop moves both data edges with alter from a vector, which
* keeps the times in full precision and needs no reset.
vdata d_src 0 PWL(0 {vdd} {t2 - slew/2} {vdd} {t2 + slew/2} 0 {t4 - slew/2} 0 {t4 + slew/2} {vdd})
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
save clk d {{output_nodes}}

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

* DATA WAVE
let wave = vector(10)
let wave[0] = 0
let wave[1] = vdd_v
let wave[3] = vdd_v
let wave[5] = 0
let wave[7] = 0
let wave[9] = vdd_v

let point = 0
let offset = 0
while point lt {{sweep_points}}
  let offset = ({{sweep_first_ps}} + point*({{sweep_last_ps}} - {{sweep_first_ps}})/({{sweep_points}} - 1))*1e-12
  let wave[2] = t2_v - offset - slew_v/2
  let wave[4] = t2_v - offset + slew_v/2
  let wave[6] = t4_v - offset - slew_v/2
  let wave[8] = t4_v - offset + slew_v/2
  alter @vdata[pwl] = wave

  * A 20 ps step limit puts D-Q within about 1 ps of a 2 ps limit at a
  * eighth of the run time.
  tran {{print_step}} $&stop 0 {{coarse_step}}

  * Q, and QN where the cell has it, must switch in the cycle under test to
  * count as captured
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

  * RISING DATA
  * A pin edge too slow to cross its threshold inside the window (a weak
  * driver at low supply) has no time, and the point reads as not captured.
  meas tran d_open_r find v(d) at=$&open_r
  meas tran d_peak_r max v(d) from=$&open_r to=$&close_r
  meas tran clk_open_r find v(clk) at=$&open_r
  meas tran clk_peak_r max v(clk) from=$&open_r to=$&close_r
  let pins_r = (d_open_r lt vin_rise)*(d_peak_r gt vin_rise)*(clk_open_r lt vin_rise)*(clk_peak_r gt vin_rise)
  set setup_r_text = ""
  if pins_r
    meas tran td_r when v(d)=$&vin_rise rise=1 from=$&open_r to=$&close_r
    meas tran tc_r when v(clk)=$&vin_rise rise=1 from=$&open_r to=$&close_r
    let setup_r = tc_r - td_r
    set setup_r_text = "$&setup_r"
  end
  meas tran tq_r when v(q)=$&vout_rise rise=1 from=$&open_r to=$&sample_r
  set tdq_r_text = ""
  set tcq_r_text = ""
  if cap_r
    let tdq_r = tq_r - td_r
    let tcq_r = tq_r - tc_r
    set tdq_r_text = "$&tdq_r"
    set tcq_r_text = "$&tcq_r"
  end

  * FALLING DATA
  meas tran d_open_f find v(d) at=$&open_f
  meas tran d_least_f min v(d) from=$&open_f to=$&close_f
  meas tran clk_open_f find v(clk) at=$&open_f
  meas tran clk_peak_f max v(clk) from=$&open_f to=$&close_f
  let pins_f = (d_open_f gt vin_fall)*(d_least_f lt vin_fall)*(clk_open_f lt vin_rise)*(clk_peak_f gt vin_rise)
  set setup_f_text = ""
  if pins_f
    meas tran td_f when v(d)=$&vin_fall fall=1 from=$&open_f to=$&close_f
    meas tran tc_f when v(clk)=$&vin_rise rise=1 from=$&open_f to=$&close_f
    let setup_f = tc_f - td_f
    set setup_f_text = "$&setup_f"
  end
  meas tran tq_f when v(q)=$&vout_fall fall=1 from=$&open_f to=$&sample_f
  set tdq_f_text = ""
  set tcq_f_text = ""
  if cap_f
    let tdq_f = tq_f - td_f
    let tcq_f = tq_f - tc_f
    set tdq_f_text = "$&tdq_f"
    set tcq_f_text = "$&tcq_f"
  end

  * Q's levels before and after each edge tell what Q did where it did not capture.
  echo "NS point=$&point off=$&offset setup_r=$setup_r_text tdq_r=$tdq_r_text tcq_r=$tcq_r_text cap_r=$&cap_r pins_r=$&pins_r clk_peak_r=$&clk_peak_r d_far_r=$&d_peak_r q0_r=$&q_before_r q1_r=$&q_after_r setup_f=$setup_f_text tdq_f=$tdq_f_text tcq_f=$tcq_f_text cap_f=$&cap_f pins_f=$&pins_f clk_peak_f=$&clk_peak_f d_far_f=$&d_least_f q0_f=$&q_before_f q1_f=$&q_after_f"
  destroy all
  let point = point + 1
end
.endc

.end
