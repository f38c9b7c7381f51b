* RC step response for the engine test
.temp {{temp}}
.param r_step={{r_ohm}}
.csparam r_step={r_step}

vin in 0 pwl(0 0 100p 0 101p {{vdd}})
r1 in out {r_step}
c1 out 0 {{c_pf}}p

*@ records {{steps}}
.control
set num_threads=1
let vhalf = 0.5 * {{vdd}}
foreach scale 1 2 3
  let r_now = {{r_ohm}} * $scale
  alterparam r_step = $&r_now
  reset
  tran 1p 10n
  meas tran t50 trig v(in) val=$&vhalf rise=1 targ v(out) val=$&vhalf rise=1 from={{from_ns}}n
  echo "NS r_ohm=$&r_step t50=$&t50"
end
.endc
.end
