* node_settle__saff_1 capture of both values over eight cycles, tt 1.8 V 25 C
*@ records 8

.include build/models/tt.spice
.include cells/node_settle__saff_1.spice

.param vdd = 1.8
.csparam vdd = {vdd}
.temp 25

* SUPPLIES AND STIMULUS
vdd vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1.45n 100p 100p 1.4n 3n)
vd d 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0 7.95n 0 8.05n {vdd} 13.95n {vdd} 14.05n 0
+ 16.95n 0 17.05n {vdd} 19.95n {vdd} 20.05n 0)

* UNIT AND LOAD
xdut clk d 0 0 vpwr vpwr q qn node_settle__saff_1
cload q 0 4f
cloadn qn 0 4f

.control
set num_threads=1
tran 1p 25.5n 0 5p

* Q and QN are read 50 ps before the next rising edge, as in the MSFF deck. CLK
* has been low for 1.35 ns by then, so SB and RB must both be back at the supply
* while the output latch still holds the captured value.
compose expected values 1 0 0 1 1 0 1 0
let half = vdd / 2
let rail = 0.9 * vdd
let cycle = 0
while cycle lt 8
  let at = 4.4e-9 + 3e-9 * cycle
  meas tran q_level find v(q) at=$&at
  meas tran qn_level find v(qn) at=$&at
  meas tran sb_level find v(xdut.sb) at=$&at
  meas tran rb_level find v(xdut.rb) at=$&at
  let captured = q_level gt half
  let qn_complement = (qn_level gt half) ne captured
  let precharged = (sb_level gt rail) and (rb_level gt rail)
  let value = expected[cycle]
  echo "NS cycle=$&cycle expected=$&value captured=$&captured q_level=$&q_level qn_level=$&qn_level qn_complement=$&qn_complement precharged=$&precharged sb_level=$&sb_level rb_level=$&rb_level"
  let cycle = cycle + 1
end
.endc

.end
