* dfxtp_1 across the capture cliff, rising data, tt (source of log_capture_cliff.txt)
{{models}}
{{cells}}
.temp {{temp}}
.option noinit

.param vdd={{vdd}}
.param offset=80p
.csparam offset={offset}

vdd vpwr 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.06n {vdd} 2n {vdd} 2.06n 0 3.97n 0 4.03n {vdd} 6n {vdd})
vd d 0 pwl(0 0 {3.97n-offset} 0 {4.03n-offset} {vdd} 6n {vdd})
x1 clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cload q 0 5f

*@ may_fail tdq:cap_q tcq:cap_q
*@ records 5
.control
set num_threads=1
let vhalf = 0.5 * {{vdd}}
foreach off 80e-12 60e-12 50e-12 40e-12 30e-12
  alterparam offset = $off
  reset
  tran 2p 6n
  * Q level late in the cycle under test decides capture
  meas tran qend find v(q) at=5.9n
  let cap_q = qend gt vhalf
  meas tran tdq trig v(d) val=$&vhalf rise=1 targ v(q) val=$&vhalf rise=1 from=3.5n to=5.5n
  meas tran tcq trig v(clk) val=$&vhalf rise=1 targ v(q) val=$&vhalf rise=1 from=3.5n to=5.5n
  echo "NS offset=$&offset tdq=$&tdq tcq=$&tcq cap_q=$&cap_q"
end
.endc
.end
