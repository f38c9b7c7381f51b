* ring oscillator, bisection of the driver P/N ratio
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

* STEP CALIBRATION
* A coarse run at the low ratio sets the time step to a fixed fraction of
* the period, so the resolution of the edges is the same at every supply.
tran 1n 10m 0 100u
meas tran cal_start when v(s1)=$&v_fall_lower fall=2
meas tran cal_end when v(s1)=$&v_fall_lower fall=3
let step_max = (cal_end - cal_start)/500
let step_stop = (cal_end - cal_start)*20

* BRACKET ENDS, BISECTION AND FINAL POINT
while point < {{records}}
  if point = 0
    let ratio_now = lo
  end
  if point = 1
    let ratio_now = hi
  end
  if point > 1
    let ratio_now = (lo + hi)/2
  end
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

  let step = point - 1
  if point < 2
    let step = 0
  end
  echo "NS step=$&step lo=$&lo hi=$&hi ratio=$&ratio_now trise=$&trise tfall=$&tfall skew=$&skew period=$&period"

  * keep the half whose ends differ in sign
  if point = 0
    let skew_lo = skew
  end
  if point > 1
    if point < ({{records}} - 1)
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
