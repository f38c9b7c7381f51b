* ring oscillator, bisection of the driver P/N ratio
*@ may_fail cal_start:found cal_end:found cal_done:found ring_done:found s1_end:ran
*@ may_fail trise:ran tfall:ran skew:ran period:ran
*@ records {{records}}

{{models}}
.temp {{temp}}

* SIZES
* Wp + Wn stays fixed while the ratio moves, so every stage sees the same load.
.param total_width = {{total_width_um}}
.param pn_ratio = {{ratio_low}}
.param n_width = {total_width/(1 + pn_ratio)}
.param p_width = {total_width*pn_ratio/(1 + pn_ratio)}
* diffusion length past the gate, the rule of cells/README.md
.param sd_length = 0.29

* Each device carries m=1 because ngspice passes an instance's m= on only to
* devices that have one of their own.
.subckt ring_inverter a y vgnd vpwr
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={n_width} l=0.15 m=1
+ ad={n_width*sd_length} as={n_width*sd_length} pd={2*(n_width + sd_length)} ps={2*(n_width + sd_length)}
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={p_width} l=0.15 m=1
+ ad={p_width*sd_length} as={p_width*sd_length} pd={2*(p_width + sd_length)} ps={2*(p_width + sd_length)}
.ends

* RING
* Stage k drives node sk, the next stage and fanout - 1 dummy inverters, and
* every dummy drives fanout inverters like the stages do. Identical dummies
* share one output node, so each bank is a single instance with m=.
vdd vpwr 0 {{vdd}}
{{ring_instances}}

* A low start on s1 kicks the ring off its metastable DC point.
.ic v(s1)=0

* Every transient stops at the fourth falling midpoint of s1, one cycle past
* the measured window, so the stop time needs no estimate at any supply.
.option autostop
.meas tran ring_done when v(s1)={ {{vdd}}/2 } fall=4

.control
set num_threads=1

* THRESHOLDS
let v_rise_lower = {{vdd}}*{{rise_lower_pct}}/100
let v_rise_upper = {{vdd}}*{{rise_upper_pct}}/100
let v_fall_upper = {{vdd}}*{{fall_upper_pct}}/100
let v_fall_lower = {{vdd}}*{{fall_lower_pct}}/100

* Vectors carried through the loop live in the const plot, so they are all
* made before the first transient.
let lo = {{ratio_low}}
let hi = {{ratio_high}}
let skew_lo = 0
let ratio_now = 0
let step_max = 0
let step_stop = 0
let point = 0
let try = 1
let window = 10e-3
let try_step = 100e-6
let found = 0
let ran = 0
let cal_period = 0
let cal_window = 0
let try_print = 0
let vhalf = {{vdd}}/2

* STEP CALIBRATION
* The period runs from under a nanosecond at 1.8 V to milliseconds near
* 0.3 V, so each try widens the window and the step limit tenfold until the
* cycles show. Tries after the one that finds them are echoed unrun, and a
* ring that none finds does not oscillate at this supply.
while try le {{calibration_tries}}
  set cal_start_text = ""
  set cal_end_text = ""
  set cal_done_text = ""
  set s1_end_text = ""
  let ran = found eq 0
  if ran
    destroy all
    let try_print = window/1e7
    tran $&try_print $&window 0 $&try_step
    let cal_start = 0
    let cal_end = 0
    let cal_done = 0
    meas tran cal_start when v(s1)=$&v_fall_lower fall=2
    meas tran cal_end when v(s1)=$&v_fall_lower fall=3
    meas tran cal_done when v(s1)=$&vhalf fall=4
    let s1_end = v(s1)[length(v(s1)) - 1]
    set s1_end_text = "$&s1_end"
    if (cal_start gt 0)*(cal_end gt 0)*(cal_done gt 0)
      let found = try
      let cal_period = cal_end - cal_start
      let cal_window = window
      set cal_start_text = "$&cal_start"
      set cal_end_text = "$&cal_end"
      set cal_done_text = "$&cal_done"
    end
  end
  let found_now = (found eq try)
  echo "NS try=$&try ran=$&ran window=$&window max_step=$&try_step found=$&found_now cal_start=$cal_start_text cal_end=$cal_end_text cal_done=$cal_done_text s1_end=$s1_end_text"
  let window = window*10
  let try_step = try_step*10
  let try = try + 1
end

* A coarse try misreads the period by up to a third, so the found window runs
* again with the step limit at a fiftieth of that period. The steps below
* are then the same fraction of the period at every supply.
set cal_start_text = ""
set cal_end_text = ""
set cal_done_text = ""
let ran = found gt 0
let found_now = 0
let try_step = cal_period/50
if ran
  destroy all
  let try_print = cal_window/1e7
  tran $&try_print $&cal_window 0 $&try_step
  let cal_start = 0
  let cal_end = 0
  let cal_done = 0
  meas tran cal_start when v(s1)=$&v_fall_lower fall=2
  meas tran cal_end when v(s1)=$&v_fall_lower fall=3
  meas tran cal_done when v(s1)=$&vhalf fall=4
  if (cal_start gt 0)*(cal_end gt 0)*(cal_done gt 0)
    let found_now = 1
    let step_max = (cal_end - cal_start)/500
    let step_stop = (cal_end - cal_start)*20
    set cal_start_text = "$&cal_start"
    set cal_end_text = "$&cal_end"
    set cal_done_text = "$&cal_done"
  end
end
echo "NS recal=1 ran=$&ran window=$&cal_window max_step=$&try_step found=$&found_now cal_start=$cal_start_text cal_end=$cal_end_text cal_done=$cal_done_text"
let ran = found_now

* BRACKET ENDS, BISECTION AND FINAL POINT
* Without the ring's cycles the points are echoed unrun.
while point < {{points}}
  if point = 0
    let ratio_now = lo
  end
  if point = 1
    let ratio_now = hi
  end
  if point > 1
    let ratio_now = (lo + hi)/2
  end
  set trise_text = ""
  set tfall_text = ""
  set skew_text = ""
  set period_text = ""
  let skew = 0

  if ran
    destroy all
    alterparam pn_ratio = $&ratio_now
    reset
    tran $&step_max $&step_stop 0 $&step_max

    * window from the second to the third low crossing of a falling s1, so the
    * cycle of the kick is left out
    meas tran window_start when v(s1)=$&v_fall_lower fall=2
    meas tran window_end when v(s1)=$&v_fall_lower fall=3
    meas tran rise_start when v(s1)=$&v_rise_lower rise=1 from=$&window_start to=$&window_end
    meas tran rise_end when v(s1)=$&v_rise_upper rise=1 from=$&window_start to=$&window_end
    meas tran fall_start when v(s1)=$&v_fall_upper fall=1 from=$&window_start to=$&window_end
    let trise = rise_end - rise_start
    let tfall = window_end - fall_start
    let skew = trise - tfall
    let period = window_end - window_start
    set trise_text = "$&trise"
    set tfall_text = "$&tfall"
    set skew_text = "$&skew"
    set period_text = "$&period"
  end
  let step = point - 1
  if point < 2
    let step = 0
  end
  echo "NS step=$&step ran=$&ran lo=$&lo hi=$&hi ratio=$&ratio_now trise=$trise_text tfall=$tfall_text skew=$skew_text period=$period_text"

  * keep the half whose ends differ in sign
  if point = 0
    let skew_lo = skew
  end
  if point > 1
    if point < ({{points}} - 1)
      if skew*skew_lo > 0
        let lo = ratio_now
        let skew_lo = skew
      else
        let hi = ratio_now
      end
    end
  end

  let point = point + 1
end
.endc

.end
