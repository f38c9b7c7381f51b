* lowest supply, capture of both values over several clock edges
*@ records {{capture_cycles}}

{{models}}
{{cells}}
.temp {{temp}}

* TIMING
* Clock edges are the clock source's midpoints, edge k at t1 + (k - 1) period.
* Edge 1 stores 0 and the next capture_cycles edges are tested. Period, slew
* and step limits are the 1.8 V bench's times the ring's time scale. Both
* drivers invert, so both sources run inverted.
.param vdd = {{vdd}}
.param period = {{period_ns}}n
.param slew = {{slew_ps}}p
.param t1 = {period/4}
.csparam vdd_v = {vdd}
.csparam period_v = {period}
.csparam slew_v = {slew}
.csparam t1_v = {t1}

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
* D takes each value a quarter period before its edge and holds it across
* the next edge as well: 1, 1, 0, 0 and again after the stored 0.
vdata d_src 0 PWL({{data_pwl}})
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

* WINDOWS
* The old value is read where the clock ramp of the edge starts. The new one
* must hold a quarter period after each clock transition until the next
* starts, which takes in the next data change. Just after the clock falls the
* load copies' inputs take charge from Q (the MSFF's Q dipped to 0.70 V at tt
* and 1.8 V), so that stretch is left out.
let vhalf = vdd_v/2
let has_qn = {{has_qn}}
let settle = period_v/4
let stop = t1_v + ({{capture_cycles}} + 1)*period_v
tran {{step_ps}}p $&stop 0 {{max_step_ps}}p

let edge = 2
let previous = 0
while edge le ({{capture_cycles}} + 1)
  let tested = edge - 2
  let expected = (tested - 4*floor(tested/4)) lt 2
  let t_old = t1_v + (edge - 1)*period_v - slew_v/2
  let high_from = t_old + slew_v/2 + settle
  let high_to = t_old + period_v/2
  let low_from = high_to + slew_v/2 + settle
  let low_to = t_old + period_v

  meas tran q_old find v(q) at=$&t_old
  meas tran q_low_high min v(q) from=$&high_from to=$&high_to
  meas tran q_high_high max v(q) from=$&high_from to=$&high_to
  meas tran q_low_low min v(q) from=$&low_from to=$&low_to
  meas tran q_high_low max v(q) from=$&low_from to=$&low_to
  let q_low = q_low_high - (q_low_high gt q_low_low)*(q_low_high - q_low_low)
  let q_high = q_high_high + (q_high_low gt q_high_high)*(q_high_low - q_high_high)
  let cap = (previous*(q_old gt vhalf) + (1 - previous)*(q_old lt vhalf))
  let cap = cap*(expected*(q_low gt vhalf) + (1 - expected)*(q_high lt vhalf))
  set qn_text = ""
  if has_qn
    meas tran qn_old find v(qn) at=$&t_old
    meas tran qn_low_high min v(qn) from=$&high_from to=$&high_to
    meas tran qn_high_high max v(qn) from=$&high_from to=$&high_to
    meas tran qn_low_low min v(qn) from=$&low_from to=$&low_to
    meas tran qn_high_low max v(qn) from=$&low_from to=$&low_to
    let qn_low = qn_low_high - (qn_low_high gt qn_low_low)*(qn_low_high - qn_low_low)
    let qn_high = qn_high_high + (qn_high_low gt qn_high_high)*(qn_high_low - qn_high_high)
    let cap = cap*(previous*(qn_old lt vhalf) + (1 - previous)*(qn_old gt vhalf))
    let cap = cap*(expected*(qn_high lt vhalf) + (1 - expected)*(qn_low gt vhalf))
    set qn_text = "qn_old=$&qn_old qn_low=$&qn_low qn_high=$&qn_high "
  end
  echo "NS edge=$&edge expected=$&expected q_old=$&q_old q_low=$&q_low q_high=$&q_high $qn_text cap=$&cap"

  let previous = expected
  let edge = edge + 1
end
.endc

.end
