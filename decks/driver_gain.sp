* study bench, driver gains with toggling data, as the refine deck's first power run measures them
*@ records 1

{{models}}
{{cells}}
.temp {{temp}}

* TIMING
* The refine deck's clock edges, at the clock source's midpoints. Both
* drivers invert, so both sources run inverted.
.param vdd = {{vdd}}
.param period = {{period_ns}}n
.param slew = {{slew_ps}}p
.param t1 = {period/4}
.param t2 = {t1 + period}
.param t3 = {t2 + period}
.param t4 = {t3 + period}
.csparam period_v = {period}
.csparam slew_v = {slew}
.csparam t4_v = {t4}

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
* The refine deck's three sources in series, with toggling data as in its
* first power run. There the test-edge source still holds the time points of
* the evaluated offsets, whose breakpoints moved the CLK gain of a cell with
* 107 ps of setup by 0.15 % against this deck.
vdata d_src d_toggle DC 0
vtoggle d_toggle d_level PULSE({vdd} 0 {t2 - period/4 - slew/2} {slew} {slew} {period - slew} {2*period})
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
save vsense_clk_in#branch vsense_clk_out#branch vsense_d_in#branch vsense_d_out#branch

* WINDOWS
* The refine deck's gain windows: the D pin's rise before edge 4 with CLK low
* throughout, then edge 4 itself, where the unit captures a 1 over a stored 0.
let d_gain_from = t4_v - period_v/4 - slew_v/2
let d_gain_to = t4_v - slew_v/2
let clk_gain_from = t4_v - slew_v/2
let clk_gain_to = t4_v + period_v/4
let d_gain_settled = d_gain_to - (d_gain_to - d_gain_from)/4
let clk_gain_settled = clk_gain_to - (clk_gain_to - clk_gain_from)/4
let stop = clk_gain_to + {{stop_margin}}

* The refine deck's step settings. Its run goes on to the end of the power
* window, which leaves the time points up to this stop the same.
tran {{print_step}} $&stop 0 {{fine_step}}

* DRIVER GAINS
* Net charge out of each driver into its pin and dummies over the net charge
* the source drives into it, each net of the static current of the state the
* window ends in, read over its last quarter as the refine deck reads it.
meas tran q_clk_in integ i(vsense_clk_in) from=$&clk_gain_from to=$&clk_gain_to
meas tran q_clk_load integ i(vsense_clk_out) from=$&clk_gain_from to=$&clk_gain_to
meas tran q_d_in integ i(vsense_d_in) from=$&d_gain_from to=$&d_gain_to
meas tran q_d_load integ i(vsense_d_out) from=$&d_gain_from to=$&d_gain_to
meas tran i_clk_in_static avg i(vsense_clk_in) from=$&clk_gain_settled to=$&clk_gain_to
meas tran i_clk_load_static avg i(vsense_clk_out) from=$&clk_gain_settled to=$&clk_gain_to
meas tran i_d_in_static avg i(vsense_d_in) from=$&d_gain_settled to=$&d_gain_to
meas tran i_d_load_static avg i(vsense_d_out) from=$&d_gain_settled to=$&d_gain_to
let gain_clk = -(q_clk_load - i_clk_load_static*(clk_gain_to - clk_gain_from))/(q_clk_in - i_clk_in_static*(clk_gain_to - clk_gain_from))
let gain_d = -(q_d_load - i_d_load_static*(d_gain_to - d_gain_from))/(q_d_in - i_d_in_static*(d_gain_to - d_gain_from))
echo "NS q_clk_in=$&q_clk_in q_clk_load=$&q_clk_load q_d_in=$&q_d_in q_d_load=$&q_d_load i_clk_in_static=$&i_clk_in_static i_clk_load_static=$&i_clk_load_static i_d_in_static=$&i_d_in_static i_d_load_static=$&i_d_load_static gain_clk=$&gain_clk gain_d=$&gain_d"
.endc

.end
