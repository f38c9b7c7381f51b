* DATA SOURCE
* The pin rises data_lead_rise before the second clock edge, falls data_lead_fall before the
* third, and repeats every two cycles. With data_toggle = 0 the pin stays at data_level.
.param data_toggle = 1
.param data_level = 0
.param data_lead_rise = {rep_src_off_rise}
.param data_lead_fall = {rep_src_off_fall}
.param src_idle = {data_toggle > 0.5 ? supply : (data_level > 0.5 ? 0 : supply)}
.param src_active = {data_toggle > 0.5 ? 0 : src_idle}
.param src_fall = {first_edge + period - data_lead_rise}
.param src_rise = {first_edge + 2*period - data_lead_fall}
vd_src d_src d_dip pulse({src_idle} {src_active} {src_fall - slew/2} {slew} {slew}
+ {src_rise - src_fall - slew} {2*period})
* The held-data runs add a pulse here by alter, and it stays at 0 V otherwise.
vd_dip d_dip 0 pwl(0 0 1 0)

.csparam vdd_level = {supply}
.csparam scale = {time_scale}
.csparam period_length = {period}
.csparam quarter_period = {period/4}
.csparam rep_tcq_rise = {rep_tcq_rise}
.csparam rep_tcq_fall = {rep_tcq_fall}
.csparam rep_tdq_rise = {rep_tdq_rise}
.csparam rep_tdq_fall = {rep_tdq_fall}
.csparam rep_gain_clk = {rep_gain_clk}
.csparam rep_gain_d = {rep_gain_d}
.csparam rep_power = {rep_power}
.csparam rep_power_stable = {rep_power_stable}
.csparam rep_power_leak = {rep_power_leak}
.csparam qn_present = {has_qn}
.csparam rep_held_q_rise = {rep_held_q_rise}
.csparam rep_held_q_fall = {rep_held_q_fall}
.csparam rep_src_off_rise = {rep_src_off_rise}
.csparam rep_src_off_fall = {rep_src_off_fall}
.csparam slew_time = {slew}
.csparam first_edge_time = {first_edge}
.csparam rep_clk_dummies = {clk_dummies}
.csparam rep_d_dummies = {d_dummies}

* DRIVER SHARES
* Driver power is split by the reported pin and minimum inverter capacitances, so both sides weigh
* the drivers alike. The pin_cap bench checks those capacitances on its own.
.csparam clk_share = {rep_clk_cap/(rep_clk_cap + clk_dummies*min_inverter_cap)}
.csparam d_share = {rep_d_cap/(rep_d_cap + d_dummies*min_inverter_cap)}

.control
set num_threads=1

* STATE
let vhalf = vdd_level/2
let tcq_rise = 0
let tcq_fall = 0
let tdq_rise = 0
let tdq_fall = 0
let tcqn_rise = 0
let tcqn_fall = 0
let tdqn_rise = 0
let tdqn_fall = 0
let held_q_rise = 0
let held_q_fall = 0
let held_qn_rise = 0
let held_qn_fall = 0
let dip = vector(10)
let power = 0
let power_stable_low = 0
let power_stable_high = 0
let power_stable = 0
let power_leak = 0
let clock_once = vector(7)
let gross_clk_in = 0
let gross_clk_load = 0
let gross_d_in = 0
let gross_d_load = 0
let clk_before = 0
let clk_after = 0
let d_before = 0
let d_after = 0
let d_in_low = 0
let d_load_low = 0
let d_in_high = 0
let d_load_high = 0
let clk_in_low = 0
let clk_load_low = 0
let clk_in_high = 0
let clk_load_high = 0
let leak_from = 0
let leak_to = 0
let leak_stop = 0
let edge_time = 0
let window_start = 0
let window_end = 0
let gain_clk = 0
let gain_d = 0
let reported = 0
let tolerance = 0
let ratio = 0

if rep_clk_dummies > 4.5
  echo "Error: the bench holds at most 4 dummy inverters on the clock driver"
  quit 1
end
if rep_d_dummies > 4.5
  echo "Error: the bench holds at most 4 dummy inverters on the data driver"
  quit 1
end

* TIMES
* The clock pin rises at 0.5 ns and every 3 ns after it at the design point, and every time
* below is scaled with it.
let step_limit = 5p*scale
let stop = 16.5n*scale
let edge2 = 3.5n*scale
let edge3 = 6.5n*scale
let before_edge2 = 3.4n*scale
let after_edge2 = 4.7n*scale
let after_edge3 = 7.7n*scale
let after_edge4 = 10.7n*scale
let after_edge5 = 13.7n*scale
let clk2_from = 3n*scale
let clk2_to = 4n*scale
let clk3_from = 6n*scale
let clk3_to = 7n*scale
let clk4_from = 9n*scale
let clk4_to = 10n*scale
let d2_from = 2.8n*scale
let d2_to = 4.4n*scale
let d3_from = 5.6n*scale
let d3_to = 7.4n*scale
let power_from = 4.4n*scale
let power_to = 16.4n*scale
let dip2 = 2.75n*scale
let dip3 = 5.75n*scale
let held2_stop = 4.8n*scale
let held3_stop = 7.8n*scale

* TIMING AT THE REPORTED OFFSETS
* Clock edges 2 (data rising) and 3 (data falling) give clock-to-Q and D-to-Q.
tran $&step_limit $&stop
meas tran q_low find v(q) at=$&before_edge2
meas tran q_high find v(q) at=$&after_edge2
meas tran q_low_again find v(q) at=$&after_edge3
if q_low > vhalf
  echo "Error: the first clock edge did not store a low level"
  quit 1
end
if q_high < vhalf
  echo "Error: rising data at the reported offset was not captured"
  quit 1
end
if q_low_again > vhalf
  echo "Error: falling data at the reported offset was not captured"
  quit 1
end
meas tran t_clk_rise when v(clk)=$&vhalf rise=1 from=$&clk2_from to=$&clk2_to
meas tran t_q_rise when v(q)=$&vhalf rise=1 from=$&edge2 to=$&after_edge2
meas tran t_clk_fall when v(clk)=$&vhalf rise=1 from=$&clk3_from to=$&clk3_to
meas tran t_q_fall when v(q)=$&vhalf fall=1 from=$&edge3 to=$&after_edge3
let tcq_rise = t_q_rise - t_clk_rise
let tcq_fall = t_q_fall - t_clk_fall
meas tran t_d_rise when v(d)=$&vhalf rise=1 from=$&d2_from to=$&d2_to
meas tran t_d_fall when v(d)=$&vhalf fall=1 from=$&d3_from to=$&d3_to
let tdq_rise = t_q_rise - t_d_rise
let tdq_fall = t_q_fall - t_d_fall

* QN, WHERE THE CELL HAS IT
* QN falls for rising data and rises for falling data.
if qn_present
  meas tran qn_high find v(qn) at=$&before_edge2
  meas tran qn_low find v(qn) at=$&after_edge2
  meas tran qn_high_again find v(qn) at=$&after_edge3
  if (qn_high < vhalf) | (qn_low > vhalf) | (qn_high_again < vhalf)
    echo "Error: QN did not take the complement of Q at the reported offsets"
    quit 1
  end
  meas tran t_qn_fall when v(qn)=$&vhalf fall=1 from=$&edge2 to=$&after_edge2
  meas tran t_qn_rise when v(qn)=$&vhalf rise=1 from=$&edge3 to=$&after_edge3
  let tcqn_rise = t_qn_fall - t_clk_rise
  let tcqn_fall = t_qn_rise - t_clk_fall
  let tdqn_rise = t_qn_fall - t_d_rise
  let tdqn_fall = t_qn_rise - t_d_fall
end

* ACTIVITY 100 %
* Data changes a quarter period before every clock edge from edge 2 on, and Q must follow it at
* each edge of the power window.
alterparam data_lead_rise = $&quarter_period
alterparam data_lead_fall = $&quarter_period
reset
tran $&step_limit $&stop
meas tran q_cycle2 find v(q) at=$&after_edge2
meas tran q_cycle3 find v(q) at=$&after_edge3
meas tran q_cycle4 find v(q) at=$&after_edge4
meas tran q_cycle5 find v(q) at=$&after_edge5
if (q_cycle2 < vhalf) | (q_cycle4 < vhalf)
  echo "Error: rising data a quarter period ahead of the clock was not captured"
  quit 1
end
if (q_cycle3 > vhalf) | (q_cycle5 > vhalf)
  echo "Error: falling data a quarter period ahead of the clock was not captured"
  quit 1
end

* Each supply is averaged over the four cycles from 0.9 ns after edge 2, where Q has settled and
* the clock is high.
meas tran i_dut avg i(vdut) from=$&power_from to=$&power_to
meas tran i_clk_drv avg i(vdrv_clk) from=$&power_from to=$&power_to
meas tran i_d_drv avg i(vdrv_d) from=$&power_from to=$&power_to
let power = -vdd_level*(i_dut + clk_share*i_clk_drv + d_share*i_d_drv)

* DRIVER GAIN
* Both gains are taken around clock edge 4, whose data rose a quarter period before it. Net
* charge leaves out what flows back and forth inside the cell while it switches.
let clk_load_current = i(vclk_pin) + i(vclk_dum)
let d_load_current = i(vd_pin) + i(vd_dum)
meas tran t_edge when v(clk)=$&vhalf rise=1 from=$&clk4_from to=$&clk4_to
let edge_time = t_edge
let window_start = edge_time - period_length/8
let window_end = edge_time + period_length/4
meas tran clk_load_charge integ clk_load_current from=$&window_start to=$&window_end
meas tran clk_in_charge integ i(vclk_src) from=$&window_start to=$&window_end
let gross_clk_load = clk_load_charge
let gross_clk_in = clk_in_charge
let clk_before = edge_time - window_start
let clk_after = window_end - edge_time
let window_start = edge_time - 3*period_length/8
let window_end = edge_time - period_length/8
meas tran t_d_edge when v(d)=$&vhalf rise=1 from=$&window_start to=$&window_end
if abs(edge_time - t_d_edge - quarter_period) > period_length/16
  echo "Error: the data pin did not rise a quarter period ahead of the clock pin"
  quit 1
end
meas tran d_load_charge integ d_load_current from=$&window_start to=$&window_end
meas tran d_in_charge integ i(vd_src) from=$&window_start to=$&window_end
let gross_d_load = d_load_charge
let gross_d_in = d_in_charge
let d_before = t_d_edge - window_start
let d_after = window_end - t_d_edge

* STABLE DATA
* Data is held low and then high, and the two powers are averaged.
alterparam data_toggle = 0
alterparam data_level = 0
reset
tran $&step_limit $&stop
meas tran q_stable_low find v(q) at=$&power_to
if q_stable_low > vhalf
  echo "Error: Q did not hold the low level with data held low"
  quit 1
end
meas tran i_dut_low avg i(vdut) from=$&power_from to=$&power_to
meas tran i_clk_drv_low avg i(vdrv_clk) from=$&power_from to=$&power_to
meas tran i_d_drv_low avg i(vdrv_d) from=$&power_from to=$&power_to
let power_stable_low = -vdd_level*(i_dut_low + clk_share*i_clk_drv_low + d_share*i_d_drv_low)

alterparam data_level = 1
reset
tran $&step_limit $&stop
meas tran q_stable_high find v(q) at=$&power_to
if q_stable_high < vhalf
  echo "Error: Q did not hold the high level with data held high"
  quit 1
end
meas tran i_dut_high avg i(vdut) from=$&power_from to=$&power_to
meas tran i_clk_drv_high avg i(vdrv_clk) from=$&power_from to=$&power_to
meas tran i_d_drv_high avg i(vdrv_d) from=$&power_from to=$&power_to
let power_stable_high = -vdd_level*(i_dut_high + clk_share*i_clk_drv_high + d_share*i_d_drv_high)
let power_stable = (power_stable_low + power_stable_high)/2

* HELD DATA AT THE REPORTED OFFSETS
* D's pin holds 1 through edge 1, leaves it a quarter period before edge 2 and comes back at the
* reported rising offset before edge 2, so Q must stay high. Then it holds 0 and comes back to 0
* at the falling offset before edge 3, so Q must stay low. Each run adds a dip to the held source.
alterparam data_level = 1
reset
let dip[0] = 0
let dip[1] = 0
let dip[2] = dip2 - slew_time/2
let dip[3] = 0
let dip[4] = dip2 + slew_time/2
let dip[5] = vdd_level
let dip[6] = edge2 - rep_src_off_rise - slew_time/2
let dip[7] = vdd_level
let dip[8] = edge2 - rep_src_off_rise + slew_time/2
let dip[9] = 0
alter @vd_dip[pwl] = dip
tran $&step_limit $&held2_stop
meas tran held_q_rise min v(q) from=$&dip2 to=$&after_edge2
if qn_present
  meas tran held_qn_rise max v(qn) from=$&dip2 to=$&after_edge2
end

alterparam data_level = 0
reset
let dip[2] = dip3 - slew_time/2
let dip[4] = dip3 + slew_time/2
let dip[5] = -vdd_level
let dip[6] = edge3 - rep_src_off_fall - slew_time/2
let dip[7] = -vdd_level
let dip[8] = edge3 - rep_src_off_fall + slew_time/2
alter @vd_dip[pwl] = dip
tran $&step_limit $&held3_stop
meas tran held_q_fall max v(q) from=$&dip3 to=$&after_edge3
if qn_present
  meas tran held_qn_fall min v(qn) from=$&dip3 to=$&after_edge3
end

* LEAKAGE
* D's pin is held low, and the clock makes its first edge only, which stores 0. Both sources are
* then held, with the clock pin low, for eight periods after the clock's fall, and each supply is
* averaged over the last quarter period, as the refine deck's static run does. The SDFF's and the
* SAFF's currents still fall from one period to the next, so another window gives another figure.
alterparam data_level = 0
reset
let leak_to = first_edge_time + period_length/2 + 8*period_length
let leak_from = leak_to - period_length/4
let leak_stop = leak_to + 0.1n*scale
let clock_once[0] = vdd_level
let clock_once[1] = 0
let clock_once[2] = first_edge_time - slew_time/2
let clock_once[3] = slew_time
let clock_once[4] = slew_time
let clock_once[5] = period_length/2 - slew_time
let clock_once[6] = 4*leak_stop
alter @vclk_src[pulse] = clock_once
let clock_once[0] = 0
let clock_once[1] = vdd_level
alter @vclk_load[pulse] = clock_once
tran $&step_limit $&leak_stop
meas tran q_leak find v(q) at=$&leak_from
if q_leak > vhalf
  echo "Error: Q did not store the low level before the leakage run"
  quit 1
end
meas tran i_dut_leak avg i(vdut) from=$&leak_from to=$&leak_to
meas tran i_clk_drv_leak avg i(vdrv_clk) from=$&leak_from to=$&leak_to
meas tran i_d_drv_leak avg i(vdrv_d) from=$&leak_from to=$&leak_to
let power_leak = -vdd_level*(i_dut_leak + clk_share*i_clk_drv_leak + d_share*i_d_drv_leak)
let d_load_now = i(vd_pin) + i(vd_dum)
meas tran d_in_held avg i(vd_src) from=$&leak_from to=$&leak_to
meas tran d_load_held avg d_load_now from=$&leak_from to=$&leak_to
let d_in_low = d_in_held
let d_load_low = d_load_held

* STATIC CURRENTS OF THE GAIN WINDOWS
* Each gain's charges are taken net of the static current of the state on either side of its pin's
* edge, split at the pin's crossing, as the refine deck does: D low then high with the clock pin
* low, and the clock pin low then high with D high. Each state is held for eight periods after the
* clock's edges and read over the last quarter period, like the leakage. Q holds 1 in the held
* states with D high, where the toggling run's D window has Q at 0; the pins' static currents
* are taken to depend on Q only weakly.
alterparam data_level = 1
reset
let clock_once[0] = vdd_level
let clock_once[1] = 0
alter @vclk_src[pulse] = clock_once
let clock_once[0] = 0
let clock_once[1] = vdd_level
alter @vclk_load[pulse] = clock_once
tran $&step_limit $&leak_stop
let d_load_now = i(vd_pin) + i(vd_dum)
let clk_load_now = i(vclk_pin) + i(vclk_dum)
meas tran d_in_held avg i(vd_src) from=$&leak_from to=$&leak_to
meas tran d_load_held avg d_load_now from=$&leak_from to=$&leak_to
meas tran clk_in_held avg i(vclk_src) from=$&leak_from to=$&leak_to
meas tran clk_load_held avg clk_load_now from=$&leak_from to=$&leak_to
let d_in_high = d_in_held
let d_load_high = d_load_held
let clk_in_low = clk_in_held
let clk_load_low = clk_load_held

* The clock pin rises at the first edge and stays high.
reset
let clock_once[0] = vdd_level
let clock_once[1] = 0
let clock_once[5] = 16*leak_stop
alter @vclk_src[pulse] = clock_once
let clock_once[0] = 0
let clock_once[1] = vdd_level
alter @vclk_load[pulse] = clock_once
tran $&step_limit $&leak_stop
let clk_load_now = i(vclk_pin) + i(vclk_dum)
meas tran clk_in_held avg i(vclk_src) from=$&leak_from to=$&leak_to
meas tran clk_load_held avg clk_load_now from=$&leak_from to=$&leak_to
let clk_in_high = clk_in_held
let clk_load_high = clk_load_held

let gain_clk = abs(gross_clk_load - clk_load_low*clk_before - clk_load_high*clk_after)/abs(gross_clk_in - clk_in_low*clk_before - clk_in_high*clk_after)
let gain_d = abs(gross_d_load - d_load_low*d_before - d_load_high*d_after)/abs(gross_d_in - d_in_low*d_before - d_in_high*d_after)

* RESULTS
echo "tcq_rise_direct = $&tcq_rise"
echo "tcq_fall_direct = $&tcq_fall"
echo "tdq_rise_direct = $&tdq_rise"
echo "tdq_fall_direct = $&tdq_fall"
echo "gain_clk_direct = $&gain_clk"
echo "gain_d_direct = $&gain_d"
echo "power_direct = $&power"
echo "power_stable_low_direct = $&power_stable_low"
echo "power_stable_high_direct = $&power_stable_high"
echo "power_stable_direct = $&power_stable"
echo "power_leak_direct = $&power_leak"
let reported = rep_tcq_rise
let tolerance = max(0.05*abs(reported), 2p*scale)
let ratio = abs(tcq_rise - reported)/tolerance
echo "tcq_rise_err_ratio = $&ratio"
let reported = rep_tcq_fall
let tolerance = max(0.05*abs(reported), 2p*scale)
let ratio = abs(tcq_fall - reported)/tolerance
echo "tcq_fall_err_ratio = $&ratio"
let reported = rep_tdq_rise
let tolerance = max(0.05*abs(reported), 2p*scale)
let ratio = abs(tdq_rise - reported)/tolerance
echo "tdq_rise_err_ratio = $&ratio"
let reported = rep_tdq_fall
let tolerance = max(0.05*abs(reported), 2p*scale)
let ratio = abs(tdq_fall - reported)/tolerance
echo "tdq_fall_err_ratio = $&ratio"
if qn_present
  echo "tcqn_rise_direct = $&tcqn_rise"
  echo "tcqn_fall_direct = $&tcqn_fall"
  echo "tdqn_rise_direct = $&tdqn_rise"
  echo "tdqn_fall_direct = $&tdqn_fall"
  let reported = rep_tcqn_rise
  let tolerance = max(0.05*abs(reported), 2p*scale)
  let ratio = abs(tcqn_rise - reported)/tolerance
  echo "tcqn_rise_err_ratio = $&ratio"
  let reported = rep_tcqn_fall
  let tolerance = max(0.05*abs(reported), 2p*scale)
  let ratio = abs(tcqn_fall - reported)/tolerance
  echo "tcqn_fall_err_ratio = $&ratio"
  let reported = rep_tdqn_rise
  let tolerance = max(0.05*abs(reported), 2p*scale)
  let ratio = abs(tdqn_rise - reported)/tolerance
  echo "tdqn_rise_err_ratio = $&ratio"
  let reported = rep_tdqn_fall
  let tolerance = max(0.05*abs(reported), 2p*scale)
  let ratio = abs(tdqn_fall - reported)/tolerance
  echo "tdqn_fall_err_ratio = $&ratio"
end
echo "held_q_rise_direct = $&held_q_rise"
echo "held_q_fall_direct = $&held_q_fall"
let tolerance = 0.05*vdd_level
let ratio = abs(held_q_rise - rep_held_q_rise)/tolerance
echo "held_q_rise_err_ratio = $&ratio"
let ratio = abs(held_q_fall - rep_held_q_fall)/tolerance
echo "held_q_fall_err_ratio = $&ratio"
if qn_present
  echo "held_qn_rise_direct = $&held_qn_rise"
  echo "held_qn_fall_direct = $&held_qn_fall"
  let ratio = abs(held_qn_rise - rep_held_qn_rise)/tolerance
  echo "held_qn_rise_err_ratio = $&ratio"
  let ratio = abs(held_qn_fall - rep_held_qn_fall)/tolerance
  echo "held_qn_fall_err_ratio = $&ratio"
end
let reported = rep_gain_clk
let ratio = abs(gain_clk - reported)/(0.05*reported)
echo "gain_clk_err_ratio = $&ratio"
let reported = rep_gain_d
let ratio = abs(gain_d - reported)/(0.05*reported)
echo "gain_d_err_ratio = $&ratio"
let reported = rep_power
let ratio = abs(power - reported)/(0.05*abs(reported))
echo "power_err_ratio = $&ratio"
let reported = rep_power_stable
let ratio = abs(power_stable - reported)/(0.05*abs(reported))
echo "power_stable_err_ratio = $&ratio"
let reported = rep_power_leak
let ratio = abs(power_leak - reported)/(0.05*abs(reported))
echo "power_leak_err_ratio = $&ratio"
.endc
