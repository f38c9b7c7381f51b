Five-stage FO4 ring at the reported driver P/N ratio
.include $ROOT/build/study_bench/reported.spice

* RING INVERTER
* Wp + Wn stays 2.4 um while ratio_scale moves Wp/Wn about the reported ratio. Junctions follow
* the diffusion rule of cells/README.md.
.param ratio_scale = 1
.param wn = {2.4/(1 + ratio_scale*pn_ratio)}
.param wp = {2.4 - wn}
.subckt ring_inv in out vpwr vgnd
xn out in vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Each stage drives the next stage and three more copies of the inverter. Every copy drives
* four inverters itself, so the three switch as the next stage does and load the stage alike.
* With their outputs left open the ring balances near a ratio of 4.08 instead.
.subckt fan_inv in vpwr vgnd
xinv in mid vpwr vgnd ring_inv
xload1 mid load1 vpwr vgnd ring_inv
xload2 mid load2 vpwr vgnd ring_inv
xload3 mid load3 vpwr vgnd ring_inv
xload4 mid load4 vpwr vgnd ring_inv
.ends

.subckt ring_stage in out vpwr vgnd
xdrive in out vpwr vgnd ring_inv
xfan1 out vpwr vgnd fan_inv
xfan2 out vpwr vgnd fan_inv
xfan3 out vpwr vgnd fan_inv
.ends

* RING
vring vring 0 {vdd}
xstage1 n1 n2 vring 0 ring_stage
xstage2 n2 n3 vring 0 ring_stage
xstage3 n3 n4 vring 0 ring_stage
xstage4 n4 n5 vring 0 ring_stage
xstage5 n5 n1 vring 0 ring_stage
.ic v(n1)=0

.csparam vdd_level = {vdd}
.csparam rep_stage_delay = {ring_stage_delay}
.csparam rep_trise = {ring_trise}
.csparam rep_tfall = {ring_tfall}
.csparam scale = {time_scale}

.control
set num_threads=1

* STATE
let low = 0.2*vdd_level
let high = 0.8*vdd_level
let mid = 0.5*vdd_level
let rise_time = 0
let fall_time = 0
let diff_low = 0
let diff_high = 0
let ratio = 0
let flip = 0
let stage_delay = 0
let stage_delay_ratio = 0
let slew_ratio = 0
let rise_ratio = 0
let fall_ratio = 0

* Rise and fall times of n3 are averaged over its second to fourth cycles. The run's step limit
* and length follow time_scale, the corner's stage delay over the design point's, so it holds
* as many cycles at every corner and supply.
let step_limit = 2p*scale
let stop = 5n*scale
foreach factor 1 0.9 1.1
  alterparam ratio_scale = $factor
  reset
  tran $&step_limit $&stop
  meas tran rise2 trig v(n3) val=$&low rise=2 targ v(n3) val=$&high rise=2
  meas tran rise3 trig v(n3) val=$&low rise=3 targ v(n3) val=$&high rise=3
  meas tran rise4 trig v(n3) val=$&low rise=4 targ v(n3) val=$&high rise=4
  meas tran fall2 trig v(n3) val=$&high fall=2 targ v(n3) val=$&low fall=2
  meas tran fall3 trig v(n3) val=$&high fall=3 targ v(n3) val=$&low fall=3
  meas tran fall4 trig v(n3) val=$&high fall=4 targ v(n3) val=$&low fall=4
  let rise_time = (rise2 + rise3 + rise4)/3
  let fall_time = (fall2 + fall3 + fall4)/3
  echo "NS factor=$factor rise=$&rise_time fall=$&fall_time"
  if $factor = 1
    let ratio = abs(rise_time - fall_time)/(0.02*(rise_time + fall_time)/2)

    * Three whole periods of n3 give the stage delay, a tenth of the period.
    meas tran periods trig v(n3) val=$&mid rise=2 targ v(n3) val=$&mid rise=5
    let stage_delay = periods/30
    let stage_delay_ratio = abs(stage_delay - rep_stage_delay)/max(0.05*rep_stage_delay, 2p*scale)
    let rise_ratio = abs(rise_time - rep_trise)/max(0.05*rep_trise, 2p*scale)
    let fall_ratio = abs(fall_time - rep_tfall)/max(0.05*rep_tfall, 2p*scale)
    let slew_ratio = max(rise_ratio, fall_ratio)
    echo "ring_stage_delay_direct = $&stage_delay"
    echo "ring_trise_direct = $&rise_time"
    echo "ring_tfall_direct = $&fall_time"
  end
  if $factor < 1
    let diff_low = rise_time - fall_time
  end
  if $factor > 1
    let diff_high = rise_time - fall_time
  end
end

* RESULTS
if diff_low*diff_high < 0
  let flip = 1
end
echo "ring_balance_err_ratio = $&ratio"
echo "ring_sign_flip = $&flip"
echo "ring_stage_delay_err_ratio = $&stage_delay_ratio"
echo "ring_slew_err_ratio = $&slew_ratio"
.endc
.end
