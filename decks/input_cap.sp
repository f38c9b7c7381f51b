* input capacitance of CLK, D and the minimum inverter, charge over swing
*@ records 2

{{models}}
{{cells}}
.temp {{temp}}

.param vdd = {{vdd}}
.param period = {{period_ns}}n
.param slew = {{slew_ps}}p
.param pn_ratio = {{ratio}}
* diffusion length past the gate, the rule of cells/README.md
.param sd_length = 0.29

.subckt min_inverter a y vgnd vpwr
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad={0.42*sd_length} as={0.42*sd_length} pd={2*(0.42 + sd_length)} ps={2*(0.42 + sd_length)}
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={0.42*pn_ratio} l=0.15
+ ad={0.42*pn_ratio*sd_length} as={0.42*pn_ratio*sd_length}
+ pd={2*(0.42*pn_ratio + sd_length)} ps={2*(0.42*pn_ratio + sd_length)}
.ends

vdd vpwr 0 {vdd}

* SOURCES
* Each source is an ideal ramp train with rising midpoints at period/2 and
* 3 period/2 and falling midpoints at period and 2 period. The charge is taken
* in the second cycle, after the cell has settled into its state.
.param start = {period/2 - slew/2}
.param high = {period/2 - slew}

* D PIN WITH CLK LOW
* Outputs are left open.
vd_pin d_pin 0 PULSE(0 {vdd} {start} {slew} {slew} {high} {period})
xunit_d 0 d_pin 0 0 vpwr vpwr {{outputs_d}} {{cell}}

* CLK PIN WITH D LOW AND WITH D HIGH
vclk_d0 clk_d0 0 PULSE(0 {vdd} {start} {slew} {slew} {high} {period})
xunit_d0 clk_d0 0 0 0 vpwr vpwr {{outputs_d0}} {{cell}}
vclk_d1 clk_d1 0 PULSE(0 {vdd} {start} {slew} {slew} {high} {period})
xunit_d1 clk_d1 vpwr 0 0 vpwr vpwr {{outputs_d1}} {{cell}}

* MINIMUM INVERTER DRIVING FOUR LIKE IT
vinv_in inv_in 0 PULSE(0 {vdd} {start} {slew} {slew} {high} {period})
xinv inv_in inv_out 0 vpwr min_inverter
xinv_load1 inv_out inv_load1 0 vpwr min_inverter
xinv_load2 inv_out inv_load2 0 vpwr min_inverter
xinv_load3 inv_out inv_load3 0 vpwr min_inverter
xinv_load4 inv_out inv_load4 0 vpwr min_inverter

.control
set num_threads=1

* WINDOWS
* Each window runs from the start of a ramp to the start of the next one, so
* it holds the whole ramp and the settling after it. The last quarter of a
* window gives the static current of the state it holds.
let vdd_v = {{vdd}}
let period_v = {{period_ns}}e-9
let slew_v = {{slew_ps}}e-12
let rise_from = 1.5*period_v - slew_v/2
let rise_to = 2*period_v - slew_v/2
let fall_to = 2.5*period_v - slew_v/2
let window = rise_to - rise_from
let high_from = rise_to - window/4
let low_from = fall_to - window/4
let step_max = slew_v/50
tran $&step_max $&fall_to

* CHARGE FROM EACH SOURCE
* A source that charges its pin draws negative current, so the rising charge
* changes sign.
meas tran q_d_rise integ i(vd_pin) from=$&rise_from to=$&rise_to
meas tran q_d_fall integ i(vd_pin) from=$&rise_to to=$&fall_to
meas tran q_d0_rise integ i(vclk_d0) from=$&rise_from to=$&rise_to
meas tran q_d0_fall integ i(vclk_d0) from=$&rise_to to=$&fall_to
meas tran q_d1_rise integ i(vclk_d1) from=$&rise_from to=$&rise_to
meas tran q_d1_fall integ i(vclk_d1) from=$&rise_to to=$&fall_to
meas tran q_inv_rise integ i(vinv_in) from=$&rise_from to=$&rise_to
meas tran q_inv_fall integ i(vinv_in) from=$&rise_to to=$&fall_to

* STATIC CURRENT
* A pin's leakage flows all through its window, and at low supply it is as
* large as the charge of the edge, so each charge is taken net of the static
* current of the state the window holds.
meas tran i_d_high avg i(vd_pin) from=$&high_from to=$&rise_to
meas tran i_d_low avg i(vd_pin) from=$&low_from to=$&fall_to
meas tran i_d0_high avg i(vclk_d0) from=$&high_from to=$&rise_to
meas tran i_d0_low avg i(vclk_d0) from=$&low_from to=$&fall_to
meas tran i_d1_high avg i(vclk_d1) from=$&high_from to=$&rise_to
meas tran i_d1_low avg i(vclk_d1) from=$&low_from to=$&fall_to
meas tran i_inv_high avg i(vinv_in) from=$&high_from to=$&rise_to
meas tran i_inv_low avg i(vinv_in) from=$&low_from to=$&fall_to

let d_rise = -(q_d_rise - i_d_high*window)/vdd_v
let d_fall = (q_d_fall - i_d_low*window)/vdd_v
let clk_d0_rise = -(q_d0_rise - i_d0_high*window)/vdd_v
let clk_d0_fall = (q_d0_fall - i_d0_low*window)/vdd_v
let clk_d1_rise = -(q_d1_rise - i_d1_high*window)/vdd_v
let clk_d1_fall = (q_d1_fall - i_d1_low*window)/vdd_v
let inv_rise = -(q_inv_rise - i_inv_high*window)/vdd_v
let inv_fall = (q_inv_fall - i_inv_low*window)/vdd_v
echo "NS d_rise=$&d_rise d_fall=$&d_fall clk_d0_rise=$&clk_d0_rise clk_d0_fall=$&clk_d0_fall clk_d1_rise=$&clk_d1_rise clk_d1_fall=$&clk_d1_fall inv_rise=$&inv_rise inv_fall=$&inv_fall"

* The same charges before the static current is taken out
let d_rise = -q_d_rise/vdd_v
let d_fall = q_d_fall/vdd_v
let clk_d0_rise = -q_d0_rise/vdd_v
let clk_d0_fall = q_d0_fall/vdd_v
let clk_d1_rise = -q_d1_rise/vdd_v
let clk_d1_fall = q_d1_fall/vdd_v
let inv_rise = -q_inv_rise/vdd_v
let inv_fall = q_inv_fall/vdd_v
echo "NS raw=1 d_rise=$&d_rise d_fall=$&d_fall clk_d0_rise=$&clk_d0_rise clk_d0_fall=$&clk_d0_fall clk_d1_rise=$&clk_d1_rise clk_d1_fall=$&clk_d1_fall inv_rise=$&inv_rise inv_fall=$&inv_fall"
.endc

.end
