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
.csparam t1_v = {t1}
.csparam t2_v = {t2}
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
save clk d vsense_clk_in#branch vsense_clk_out#branch vsense_d_in#branch vsense_d_out#branch v(q)

* WINDOWS
* The refine deck's gain windows: the D pin's rise before edge 4 with CLK low
* throughout, then edge 4 itself, where the unit captures a 1 over a stored 0.
let d_gain_from = t4_v - 3*period_v/8
let d_gain_edge = t4_v - period_v/4
let d_gain_to = t4_v - period_v/8
let clk_gain_from = t4_v - period_v/8
let clk_gain_edge = t4_v
let clk_gain_to = t4_v + period_v/4
let stop = clk_gain_to + {{stop_margin}}
let vdd_v = {{vdd}}
let vhalf = vdd_v/2

* GAIN STATE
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

* The refine deck's step settings. Its run goes on to the end of the power
* window, which leaves the time points up to this stop the same.
tran {{print_step}} $&stop 0 {{fine_step}}

* DRIVER GAIN CHARGES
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
destroy all

* STATIC CURRENTS
* The refine deck's runs for the states around the windows' edges, each held
* for eight periods: D and Q at 0 with CLK low after edge 1 alone, D at 1 with
* CLK low after edges 1 to 3, and D and Q at 1 with CLK held high from edge 4.
let clock = vector(8)
let toggle = vector(7)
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
let toggle[1] = 0
let toggle[2] = t2_v - period_v/4 - slew_v/2
let toggle[3] = slew_v
let toggle[4] = slew_v
let toggle[5] = period_v - slew_v
let toggle[6] = 2*period_v
alter @vtoggle[pulse] = toggle
alter @vhold[dc] = vdd_v
let static_stop = t1_v + period_v/2 + 8*period_v
let static_from = static_stop - period_v/4
tran {{print_step}} $&static_stop 0 {{coarse_step}}

meas tran i_d_in avg i(vsense_d_in) from=$&static_from to=$&static_stop
meas tran i_d_load avg i(vsense_d_out) from=$&static_from to=$&static_stop
let d_in_before = i_d_in
let d_load_before = i_d_load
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
* Net charge out of each driver into its pin and dummies over the net charge
* the source drives into it, as the refine deck forms them.
let d_before = d_gain_edge - d_gain_from
let d_after = d_gain_to - d_gain_edge
let clk_before = clk_gain_edge - clk_gain_from
let clk_after = clk_gain_to - clk_gain_edge
let gain_clk = -(gross_clk_load - clk_load_before*clk_before - clk_load_after*clk_after)/(gross_clk_in - clk_in_before*clk_before - clk_in_after*clk_after)
let gain_d = -(gross_d_load - d_load_before*d_before - d_load_after*d_after)/(gross_d_in - d_in_before*d_before - d_in_after*d_after)
echo "NS q_clk_in=$&gross_clk_in q_clk_load=$&gross_clk_load q_d_in=$&gross_d_in q_d_load=$&gross_d_load d_in_before=$&d_in_before d_load_before=$&d_load_before d_in_after=$&d_in_after d_load_after=$&d_load_after clk_in_before=$&clk_in_before clk_load_before=$&clk_load_before clk_in_after=$&clk_in_after clk_load_after=$&clk_load_after q_high=$&q_level q_took=$&q_took gain_clk=$&gain_clk gain_d=$&gain_d"
.endc

.end
