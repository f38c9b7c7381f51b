* DATA SOURCE
* After edge 1 stores 0, the D pin takes 1 a quarter period before edge 2 and holds it through
* edge 3, then takes 0 a quarter period before edge 4 and holds it through edge 5. The driver
* inverts, so the source runs inverted.
.param data_rise = {first_edge + period - period/4}
.param data_fall = {first_edge + 3*period - period/4}
vd_src d_src 0 pwl(0 {supply} {data_rise - slew/2} {supply} {data_rise + slew/2} 0
+ {data_fall - slew/2} 0 {data_fall + slew/2} {supply})

.csparam lowest_v = {lowest_v}
.csparam lowest_period = {lowest_period}
.csparam lowest_kind = {lowest_kind}
.csparam below_v = {below_v}
.csparam below_period = {below_period}
.csparam qn_present = {has_qn}
.csparam rep_clk_dummies = {clk_dummies}
.csparam rep_d_dummies = {d_dummies}

.control
set num_threads=1

* STATE
let runs = 1
let supplies = vector(2)
let periods = vector(2)
let captured = vector(2)
let expected = vector(5)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let run = 0
let edge = 0
let supply_now = 0
let period_now = 0
let scale = 0
let slew_now = 0
let first_now = 0
let step_limit = 0
let stop = 0
let old_time = 0
let high_from = 0
let high_to = 0
let low_from = 0
let low_to = 0
let vhalf = 0
let ok = 0
let confirmed = 0

if rep_clk_dummies > 4.5
  echo "Error: the bench holds at most 4 dummy inverters on the clock driver"
  quit 1
end
if rep_d_dummies > 4.5
  echo "Error: the bench holds at most 4 dummy inverters on the data driver"
  quit 1
end

* SUPPLIES TO RUN
* Kind 1 is a clean minimum, confirmed by capture there and none 10 mV below. Kind 2 lies at or
* below the grid's floor, which has no point below it, so capture at the floor alone is checked.
if lowest_v le 0 | lowest_period le 0
  echo "Error: $lowest_name has no lowest supply and period above 0 V and 0 s"
  quit 1
end
let supplies[0] = lowest_v
let periods[0] = lowest_period
if lowest_kind = 1
  if below_v le 0 | below_period le 0
    echo "Error: $lowest_name is a clean minimum, and the reported figures lack its point 10 mV below"
    quit 1
  end
  if abs(lowest_v - below_v - 0.01) > 1e-6
    echo "Error: the point below $lowest_name's lowest supply is not 10 mV below it"
    quit 1
  end
  let supplies[1] = below_v
  let periods[1] = below_period
  let runs = 2
else
  if lowest_kind ne 2
    echo "Error: $lowest_name's lowest supply is of kind $&lowest_kind, not a clean minimum (1) or the floor (2), so there is nothing to confirm"
    quit 1
  end
end

* CAPTURE CHECK
* Each run scales the bench's times by its period over the design point's, as the search does.
* The old value is read where the clock ramp of the edge starts, since a cell that passes data
* before the edge already shows the new one there. The new value is judged by the extreme of Q,
* and of QN where the cell has it, against half the supply, from a quarter period after each clock
* transition until the next ramp starts. Just after the clock falls the load copies' D pins take
* charge from Q (the MSFF's Q dips to 0.70 V at tt and 1.8 V), so that stretch is left out.
while run < runs
  let supply_now = supplies[run]
  let period_now = periods[run]
  let scale = period_now/design_period
  let slew_now = 100p*scale
  let first_now = 0.5n*scale
  let step_limit = 5p*scale
  let stop = first_now + 5*period_now
  let vhalf = supply_now/2
  alterparam supply = $&supply_now
  alterparam period = $&period_now
  alterparam slew = $&slew_now
  alterparam first_edge = $&first_now
  reset
  tran $&step_limit $&stop

  let ok = 1
  let edge = 1
  while edge < 5
    let old_time = first_now + edge*period_now - slew_now/2
    let high_from = old_time + slew_now/2 + period_now/4
    let high_to = old_time + period_now/2
    let low_from = high_to + slew_now/2 + period_now/4
    let low_to = old_time + period_now
    meas tran q_old find v(q) at=$&old_time
    meas tran q_least_high min v(q) from=$&high_from to=$&high_to
    meas tran q_least_low min v(q) from=$&low_from to=$&low_to
    meas tran q_most_high max v(q) from=$&high_from to=$&high_to
    meas tran q_most_low max v(q) from=$&low_from to=$&low_to
    let q_least = min(q_least_high, q_least_low)
    let q_most = max(q_most_high, q_most_low)
    let old_ok = (q_old gt vhalf) eq expected[edge - 1]
    let new_ok = expected[edge]*(q_least gt vhalf) + (1 - expected[edge])*(q_most lt vhalf)
    if qn_present
      meas tran qn_old find v(qn) at=$&old_time
      meas tran qn_least_high min v(qn) from=$&high_from to=$&high_to
      meas tran qn_least_low min v(qn) from=$&low_from to=$&low_to
      meas tran qn_most_high max v(qn) from=$&high_from to=$&high_to
      meas tran qn_most_low max v(qn) from=$&low_from to=$&low_to
      let qn_least = min(qn_least_high, qn_least_low)
      let qn_most = max(qn_most_high, qn_most_low)
      let old_ok = old_ok*((qn_old lt vhalf) eq expected[edge - 1])
      let new_ok = new_ok*(expected[edge]*(qn_most lt vhalf) + (1 - expected[edge])*(qn_least gt vhalf))
    end
    echo "NS supply=$&supply_now period=$&period_now edge=$&edge q_old=$&q_old q_least=$&q_least q_most=$&q_most old_ok=$&old_ok new_ok=$&new_ok"
    let ok = ok*old_ok*new_ok
    let edge = edge + 1
  end
  let captured[run] = ok
  let run = run + 1
end

* RESULTS
* The figure is 1 only where the cell captures at its lowest supply and, for a clean minimum, not
* 10 mV below it.
let captured_lowest = captured[0]
let confirmed = captured_lowest
echo "lowest_v_direct = $&lowest_v"
echo "lowest_period_direct = $&lowest_period"
echo "captured_lowest = $&captured_lowest"
if runs > 1
  let captured_below = captured[1]
  let confirmed = captured_lowest*(1 - captured_below)
  echo "below_v_direct = $&below_v"
  echo "below_period_direct = $&below_period"
  echo "captured_below = $&captured_below"
end
echo "lowest_supply_confirmed = $&confirmed"
.endc
