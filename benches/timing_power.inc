* DATA SOURCE
* With data_toggle = 1 the data pin rises rep_src_off_rise before the second clock edge, falls
* rep_src_off_fall before the third, and so on at every edge. With data_toggle = 0 it stays low.
.param data_toggle = 1
.param src_second = {data_toggle > 0.5 ? 0 : vdd}
.param src_fall = {first_edge + period - rep_src_off_rise}
.param src_rise = {first_edge + 2*period - rep_src_off_fall}
vd_src d_src 0 pulse({vdd} {src_second} {src_fall - slew/2} {slew} {slew}
+ {src_rise - src_fall - slew} {2*period})

.csparam vdd_level = {vdd}
.csparam rep_tcq_rise = {rep_tcq_rise}
.csparam rep_tcq_fall = {rep_tcq_fall}
.csparam rep_tdq_rise = {rep_tdq_rise}
.csparam rep_tdq_fall = {rep_tdq_fall}
.csparam rep_gain_clk = {rep_gain_clk}
.csparam rep_gain_d = {rep_gain_d}
.csparam rep_power = {rep_power}
.csparam rep_power_stable = {rep_power_stable}
.csparam rep_clk_dummies = {clk_dummies}
.csparam rep_d_dummies = {d_dummies}

.control
set num_threads=1

* STATE
let vhalf = vdd_level/2
let tcq_rise = 0
let tcq_fall = 0
let tdq_rise = 0
let tdq_fall = 0
let clk_pin_cap = 0
let clk_dummy_cap = 0
let d_pin_cap = 0
let d_dummy_cap = 0
let clk_share = 0
let d_share = 0
let power = 0
let power_stable = 0
let cycle = 0
let window_start = 0
let window_end = 0
let clk_load_charge = 0
let clk_in_charge = 0
let d_load_charge = 0
let d_in_charge = 0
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

* ACTIVITY 100 %
* Edges at 3.5 ns (data rising) and 6.5 ns (data falling) give clock-to-Q. Power is averaged over
* the four whole cycles from 4.4 ns, after Q has settled and before the clock falls.
alterparam data_toggle = 1
reset
tran 5p 16.5n
meas tran q_low find v(q) at=3.4n
meas tran q_high find v(q) at=4.7n
meas tran q_low_again find v(q) at=7.7n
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
meas tran t_clk_rise when v(clk)=$&vhalf rise=1 from=3n to=4n
meas tran t_q_rise when v(q)=$&vhalf rise=1 from=3.5n to=4.7n
meas tran t_clk_fall when v(clk)=$&vhalf rise=1 from=6n to=7n
meas tran t_q_fall when v(q)=$&vhalf fall=1 from=6.5n to=7.7n
let tcq_rise = t_q_rise - t_clk_rise
let tcq_fall = t_q_fall - t_clk_fall
meas tran t_d_rise when v(d)=$&vhalf rise=1 from=2.8n to=4.4n
meas tran t_d_fall when v(d)=$&vhalf fall=1 from=5.6n to=7.4n
let tdq_rise = t_q_rise - t_d_rise
let tdq_fall = t_q_fall - t_d_fall

* The driver energy is split by input capacitance, taken as the net charge of each branch of the
* driver output over one rising and one falling edge. Integrating the absolute current instead
* counts the charge that flows back and forth while the cell switches inside, about 40 % more.
meas tran clk_pin_rise integ i(vclk_pin) from=3.2n to=4.4n
meas tran clk_pin_fall integ i(vclk_pin) from=4.6n to=5.6n
meas tran clk_dummy_rise integ i(vclk_dum) from=3.2n to=4.4n
meas tran clk_dummy_fall integ i(vclk_dum) from=4.6n to=5.6n
meas tran d_pin_rise integ i(vd_pin) from=2.8n to=4.4n
meas tran d_pin_fall integ i(vd_pin) from=5.6n to=7.4n
meas tran d_dummy_rise integ i(vd_dum) from=2.8n to=4.4n
meas tran d_dummy_fall integ i(vd_dum) from=5.6n to=7.4n
let clk_pin_cap = (clk_pin_rise - clk_pin_fall)/(2*vdd_level)
let clk_dummy_cap = (clk_dummy_rise - clk_dummy_fall)/(2*vdd_level)
let d_pin_cap = (d_pin_rise - d_pin_fall)/(2*vdd_level)
let d_dummy_cap = (d_dummy_rise - d_dummy_fall)/(2*vdd_level)
let clk_share = clk_pin_cap/(clk_pin_cap + clk_dummy_cap)
let d_share = d_pin_cap/(d_pin_cap + d_dummy_cap)

meas tran i_dut avg i(vdut) from=4.4n to=16.4n
meas tran i_clk_drv avg i(vdrv_clk) from=4.4n to=16.4n
meas tran i_d_drv avg i(vdrv_d) from=4.4n to=16.4n
let power = -vdd_level*(i_dut + clk_share*i_clk_drv + d_share*i_d_drv)

* DRIVER GAIN
* Each of the four cycles from 4.4 ns is cut, where every node has settled, into a window around
* the falling clock edge and one around the data edge and the rising clock edge. The gain is the
* net charge into the driver's load (pin and dummies) over that into its input, summed over the
* windows. Net charge leaves out what flows back and forth inside the cell while it switches.
let clk_load_current = i(vclk_pin) + i(vclk_dum)
let d_load_current = i(vd_pin) + i(vd_dum)
let cycle = 0
while cycle < 4
  let window_start = 4.4n + cycle*3n
  let window_end = window_start + 1.5n
  meas tran clk_load_fall integ clk_load_current from=$&window_start to=$&window_end
  meas tran clk_in_fall integ i(vclk_src) from=$&window_start to=$&window_end
  let window_start = window_end
  let window_end = window_start + 1.5n
  meas tran clk_load_rise integ clk_load_current from=$&window_start to=$&window_end
  meas tran clk_in_rise integ i(vclk_src) from=$&window_start to=$&window_end
  meas tran d_load_edge integ d_load_current from=$&window_start to=$&window_end
  meas tran d_in_edge integ i(vd_src) from=$&window_start to=$&window_end
  let clk_load_charge = clk_load_charge + abs(clk_load_fall) + abs(clk_load_rise)
  let clk_in_charge = clk_in_charge + abs(clk_in_fall) + abs(clk_in_rise)
  let d_load_charge = d_load_charge + abs(d_load_edge)
  let d_in_charge = d_in_charge + abs(d_in_edge)
  let cycle = cycle + 1
end
let gain_clk = clk_load_charge/clk_in_charge
let gain_d = d_load_charge/d_in_charge

* STABLE DATA
* Data is held low. Held high, the dfxtp_1 figure moved by 0.1 %.
alterparam data_toggle = 0
reset
tran 5p 16.5n
meas tran q_stable find v(q) at=16.4n
if q_stable > vhalf
  echo "Error: Q did not hold the low level with stable data"
  quit 1
end
meas tran i_dut_stable avg i(vdut) from=4.4n to=16.4n
meas tran i_clk_drv_stable avg i(vdrv_clk) from=4.4n to=16.4n
meas tran i_d_drv_stable avg i(vdrv_d) from=4.4n to=16.4n
let power_stable = -vdd_level*(i_dut_stable + clk_share*i_clk_drv_stable + d_share*i_d_drv_stable)

* RESULTS
echo "tcq_rise_direct = $&tcq_rise"
echo "tcq_fall_direct = $&tcq_fall"
echo "tdq_rise_direct = $&tdq_rise"
echo "tdq_fall_direct = $&tdq_fall"
echo "gain_clk_direct = $&gain_clk"
echo "gain_d_direct = $&gain_d"
echo "power_direct = $&power"
echo "power_stable_direct = $&power_stable"
echo "clk_pin_cap = $&clk_pin_cap"
echo "clk_dummy_cap = $&clk_dummy_cap"
echo "d_pin_cap = $&d_pin_cap"
echo "d_dummy_cap = $&d_dummy_cap"
let reported = rep_tcq_rise
let tolerance = max(0.05*abs(reported), 2p)
let ratio = abs(tcq_rise - reported)/tolerance
echo "tcq_rise_err_ratio = $&ratio"
let reported = rep_tcq_fall
let tolerance = max(0.05*abs(reported), 2p)
let ratio = abs(tcq_fall - reported)/tolerance
echo "tcq_fall_err_ratio = $&ratio"
let reported = rep_tdq_rise
let tolerance = max(0.05*abs(reported), 2p)
let ratio = abs(tdq_rise - reported)/tolerance
echo "tdq_rise_err_ratio = $&ratio"
let reported = rep_tdq_fall
let tolerance = max(0.05*abs(reported), 2p)
let ratio = abs(tdq_fall - reported)/tolerance
echo "tdq_fall_err_ratio = $&ratio"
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
.endc
