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
* it holds the whole ramp and the settling after it.
let vdd_v = {{vdd}}
let period_v = {{period_ns}}e-9
let slew_v = {{slew_ps}}e-12
let rise_from = 1.5*period_v - slew_v/2
let rise_to = 2*period_v - slew_v/2
let fall_to = 2.5*period_v - slew_v/2
let window = rise_to - rise_from
let step_max = slew_v/50
let hold_step = slew_v/10

* Vectors carried past "destroy all" live in the const plot, so they are made
* before the first transient.
let gross_d_rise = 0
let gross_d_fall = 0
let gross_d0_rise = 0
let gross_d0_fall = 0
let gross_d1_rise = 0
let gross_d1_fall = 0
let gross_inv_rise = 0
let gross_inv_fall = 0
let high_d = 0
let high_d0 = 0
let high_d1 = 0
let high_inv = 0
let low_d = 0
let low_d0 = 0
let low_d1 = 0
let low_inv = 0
let held = vector(7)
let hold_stop = 0
let settled_from = 0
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
let gross_d_rise = q_d_rise
let gross_d_fall = q_d_fall
let gross_d0_rise = q_d0_rise
let gross_d0_fall = q_d0_fall
let gross_d1_rise = q_d1_rise
let gross_d1_fall = q_d1_fall
let gross_inv_rise = q_inv_rise
let gross_inv_fall = q_inv_fall
destroy all

* STATIC CURRENT
* Leakage flows all through a window, and at low supply it rivals the charge
* of the edge, so each charge is taken net of the static current of each state
* over the part of the window it holds: the old state's up to the source's
* midpoint and the new state's after it. A pin's current at the end of its
* window can still carry a slow tail of the edge (the SAFF's CLK, 15 nA 1.3 ns
* after its fall at 1.8 V and 0.45 nA after 8 periods), so each state's
* current is read over the last quarter period of a hold of eight periods, in
* a run where every source gives the window's edge and then holds.
let held[0] = 0
let held[1] = vdd_v
let held[2] = rise_from
let held[3] = slew_v
let held[4] = slew_v
let held[5] = 16*period_v
let held[6] = 32*period_v
alter @vd_pin[pulse] = held
alter @vclk_d0[pulse] = held
alter @vclk_d1[pulse] = held
alter @vinv_in[pulse] = held
let hold_stop = 9.5*period_v
let settled_from = hold_stop - period_v/4
tran $&step_max $&hold_stop 0 $&hold_step
meas tran i_d avg i(vd_pin) from=$&settled_from to=$&hold_stop
meas tran i_d0 avg i(vclk_d0) from=$&settled_from to=$&hold_stop
meas tran i_d1 avg i(vclk_d1) from=$&settled_from to=$&hold_stop
meas tran i_inv avg i(vinv_in) from=$&settled_from to=$&hold_stop
let high_d = i_d
let high_d0 = i_d0
let high_d1 = i_d1
let high_inv = i_inv
destroy all

let held[5] = period_v/2 - slew_v
alter @vd_pin[pulse] = held
alter @vclk_d0[pulse] = held
alter @vclk_d1[pulse] = held
alter @vinv_in[pulse] = held
let hold_stop = 10*period_v
let settled_from = hold_stop - period_v/4
tran $&step_max $&hold_stop 0 $&hold_step
meas tran i_d avg i(vd_pin) from=$&settled_from to=$&hold_stop
meas tran i_d0 avg i(vclk_d0) from=$&settled_from to=$&hold_stop
meas tran i_d1 avg i(vclk_d1) from=$&settled_from to=$&hold_stop
meas tran i_inv avg i(vinv_in) from=$&settled_from to=$&hold_stop
let low_d = i_d
let low_d0 = i_d0
let low_d1 = i_d1
let low_inv = i_inv

* NET CHARGE OVER SWING
let before = slew_v/2
let after = window - slew_v/2
let d_rise = -(gross_d_rise - low_d*before - high_d*after)/vdd_v
let d_fall = (gross_d_fall - high_d*before - low_d*after)/vdd_v
let clk_d0_rise = -(gross_d0_rise - low_d0*before - high_d0*after)/vdd_v
let clk_d0_fall = (gross_d0_fall - high_d0*before - low_d0*after)/vdd_v
let clk_d1_rise = -(gross_d1_rise - low_d1*before - high_d1*after)/vdd_v
let clk_d1_fall = (gross_d1_fall - high_d1*before - low_d1*after)/vdd_v
let inv_rise = -(gross_inv_rise - low_inv*before - high_inv*after)/vdd_v
let inv_fall = (gross_inv_fall - high_inv*before - low_inv*after)/vdd_v
echo "NS d_rise=$&d_rise d_fall=$&d_fall clk_d0_rise=$&clk_d0_rise clk_d0_fall=$&clk_d0_fall clk_d1_rise=$&clk_d1_rise clk_d1_fall=$&clk_d1_fall inv_rise=$&inv_rise inv_fall=$&inv_fall high_d=$&high_d low_d=$&low_d high_d0=$&high_d0 low_d0=$&low_d0 high_d1=$&high_d1 low_d1=$&low_d1"

* The same charges with the static current left in
let d_rise = -gross_d_rise/vdd_v
let d_fall = gross_d_fall/vdd_v
let clk_d0_rise = -gross_d0_rise/vdd_v
let clk_d0_fall = gross_d0_fall/vdd_v
let clk_d1_rise = -gross_d1_rise/vdd_v
let clk_d1_fall = gross_d1_fall/vdd_v
let inv_rise = -gross_inv_rise/vdd_v
let inv_fall = gross_inv_fall/vdd_v
echo "NS raw=1 d_rise=$&d_rise d_fall=$&d_fall clk_d0_rise=$&clk_d0_rise clk_d0_fall=$&clk_d0_fall clk_d1_rise=$&clk_d1_rise clk_d1_fall=$&clk_d1_fall inv_rise=$&inv_rise inv_fall=$&inv_fall"
.endc

.end
