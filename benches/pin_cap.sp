Input capacitance of CLK and D of every flip-flop and of the minimum inverter, by charge over swing
.include $ROOT/build/study_bench/reported.spice

* EDGE TIMES
* Every pin is an ideal ramp. Edges are 1.5 ns apart, and each charge is taken over the 1.5 ns
* around its edge, so every window starts and ends with the cell settled. The first clock cycle
* at each data level only stores that level and is not measured.
.param slew = 100p
.param half = {slew/2}
.param clk_rise_settle_low = 1n
.param clk_fall_settle_low = 2.5n
.param clk_rise_low = 4n
.param clk_fall_low = 5.5n
.param d_rise = 7n
.param clk_rise_settle_high = 8.5n
.param clk_fall_settle_high = 10n
.param clk_rise_high = 11.5n
.param clk_fall_high = 13n
.param d_fall = 14.5n
.param stop = 15.5n

* MINIMUM INVERTER
* Junctions follow the diffusion rule of cells/README.md.
.subckt min_inv in out vpwr vgnd
xn out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={pn_ratio*0.42} l=0.15
+ ad={pn_ratio*0.42*0.29} as={pn_ratio*0.42*0.29}
+ pd={2*(pn_ratio*0.42+0.29)} ps={2*(pn_ratio*0.42+0.29)}
.ends

* SUPPLY
vsupply vsupply 0 {vdd}

* CLOCK AND DATA SOURCES
* Each pin hangs on a 0 V source of its own, so that the source's current is that pin's charge.
vclk clk 0 pwl(0 0
+ {clk_rise_settle_low - half} 0 {clk_rise_settle_low + half} {vdd}
+ {clk_fall_settle_low - half} {vdd} {clk_fall_settle_low + half} 0
+ {clk_rise_low - half} 0 {clk_rise_low + half} {vdd}
+ {clk_fall_low - half} {vdd} {clk_fall_low + half} 0
+ {clk_rise_settle_high - half} 0 {clk_rise_settle_high + half} {vdd}
+ {clk_fall_settle_high - half} {vdd} {clk_fall_settle_high + half} 0
+ {clk_rise_high - half} 0 {clk_rise_high + half} {vdd}
+ {clk_fall_high - half} {vdd} {clk_fall_high + half} 0)
vd d 0 pwl(0 0 {d_rise - half} 0 {d_rise + half} {vdd} {d_fall - half} {vdd} {d_fall + half} 0)
vclk_dfxtp clk clk_dfxtp 0
vclk_msff clk clk_msff 0
vclk_sdff clk clk_sdff 0
vclk_saff clk clk_saff 0
vd_dfxtp d d_dfxtp 0
vd_msff d d_msff 0
vd_sdff d d_sdff 0
vd_saff d d_saff 0
vinv clk inv_in 0

* CELLS
xdfxtp clk_dfxtp d_dfxtp 0 0 vsupply vsupply q_dfxtp sky130_fd_sc_hd__dfxtp_1
xmsff clk_msff d_msff 0 0 vsupply vsupply q_msff node_settle__msff_1
xsdff clk_sdff d_sdff 0 0 vsupply vsupply q_sdff node_settle__sdff_1
xsaff clk_saff d_saff 0 0 vsupply vsupply q_saff qn_saff node_settle__saff_1

* INVERTER AND ITS FOUR LOADS
* The inverter's input follows the clock, and its charge is taken at the first measured clock cycle.
xinv inv_in inv_out vsupply 0 min_inv
xinv_load1 inv_out inv_load1 vsupply 0 min_inv
xinv_load2 inv_out inv_load2 vsupply 0 min_inv
xinv_load3 inv_out inv_load3 vsupply 0 min_inv
xinv_load4 inv_out inv_load4 vsupply 0 min_inv

.csparam vdd_level = {vdd}
.csparam rep_dfxtp_clk_cap = {dfxtp_clk_cap}
.csparam rep_dfxtp_d_cap = {dfxtp_d_cap}
.csparam rep_msff_clk_cap = {msff_clk_cap}
.csparam rep_msff_d_cap = {msff_d_cap}
.csparam rep_sdff_clk_cap = {sdff_clk_cap}
.csparam rep_sdff_d_cap = {sdff_d_cap}
.csparam rep_saff_clk_cap = {saff_clk_cap}
.csparam rep_saff_d_cap = {saff_d_cap}
.csparam rep_min_inverter_cap = {min_inverter_cap}
.csparam clk_rise_low = {clk_rise_low}
.csparam clk_fall_low = {clk_fall_low}
.csparam d_rise = {d_rise}
.csparam clk_rise_high = {clk_rise_high}
.csparam clk_fall_high = {clk_fall_high}
.csparam d_fall = {d_fall}
.csparam stop = {stop}

.control
set num_threads=1
tran 2p $&stop

* CHARGE WINDOWS
let reach = 0.75n
let a1 = clk_rise_low - reach
let b1 = clk_rise_low + reach
let a2 = clk_fall_low - reach
let b2 = clk_fall_low + reach
let a3 = d_rise - reach
let b3 = d_rise + reach
let a4 = clk_rise_high - reach
let b4 = clk_rise_high + reach
let a5 = clk_fall_high - reach
let b5 = clk_fall_high + reach
let a6 = d_fall - reach
let b6 = d_fall + reach

* STORED LEVELS
let stored = 1
foreach cell dfxtp msff sdff saff
  meas tran q_low find v(q_$cell) at=$&a1
  meas tran q_high find v(q_$cell) at=$&a4
  if q_low > vdd_level/2 | q_high < vdd_level/2
    echo "Error: $cell did not store the low and the high level"
    let stored = 0
  end
end
if stored = 0
  quit 1
end

* CHARGES
* A sensing source's current flows from its positive node into the pin.
meas tran dfxtp_clk_rise_low integ i(vclk_dfxtp) from=$&a1 to=$&b1
meas tran dfxtp_clk_fall_low integ i(vclk_dfxtp) from=$&a2 to=$&b2
meas tran dfxtp_clk_rise_high integ i(vclk_dfxtp) from=$&a4 to=$&b4
meas tran dfxtp_clk_fall_high integ i(vclk_dfxtp) from=$&a5 to=$&b5
meas tran dfxtp_d_rise integ i(vd_dfxtp) from=$&a3 to=$&b3
meas tran dfxtp_d_fall integ i(vd_dfxtp) from=$&a6 to=$&b6
meas tran msff_clk_rise_low integ i(vclk_msff) from=$&a1 to=$&b1
meas tran msff_clk_fall_low integ i(vclk_msff) from=$&a2 to=$&b2
meas tran msff_clk_rise_high integ i(vclk_msff) from=$&a4 to=$&b4
meas tran msff_clk_fall_high integ i(vclk_msff) from=$&a5 to=$&b5
meas tran msff_d_rise integ i(vd_msff) from=$&a3 to=$&b3
meas tran msff_d_fall integ i(vd_msff) from=$&a6 to=$&b6
meas tran sdff_clk_rise_low integ i(vclk_sdff) from=$&a1 to=$&b1
meas tran sdff_clk_fall_low integ i(vclk_sdff) from=$&a2 to=$&b2
meas tran sdff_clk_rise_high integ i(vclk_sdff) from=$&a4 to=$&b4
meas tran sdff_clk_fall_high integ i(vclk_sdff) from=$&a5 to=$&b5
meas tran sdff_d_rise integ i(vd_sdff) from=$&a3 to=$&b3
meas tran sdff_d_fall integ i(vd_sdff) from=$&a6 to=$&b6
meas tran saff_clk_rise_low integ i(vclk_saff) from=$&a1 to=$&b1
meas tran saff_clk_fall_low integ i(vclk_saff) from=$&a2 to=$&b2
meas tran saff_clk_rise_high integ i(vclk_saff) from=$&a4 to=$&b4
meas tran saff_clk_fall_high integ i(vclk_saff) from=$&a5 to=$&b5
meas tran saff_d_rise integ i(vd_saff) from=$&a3 to=$&b3
meas tran saff_d_fall integ i(vd_saff) from=$&a6 to=$&b6
meas tran inv_rise integ i(vinv) from=$&a1 to=$&b1
meas tran inv_fall integ i(vinv) from=$&a2 to=$&b2

* CAPACITANCES
let swing = 2*vdd_level
let dfxtp_clk_cap = (dfxtp_clk_rise_low - dfxtp_clk_fall_low + dfxtp_clk_rise_high - dfxtp_clk_fall_high)/(2*swing)
let dfxtp_d_cap = (dfxtp_d_rise - dfxtp_d_fall)/swing
let msff_clk_cap = (msff_clk_rise_low - msff_clk_fall_low + msff_clk_rise_high - msff_clk_fall_high)/(2*swing)
let msff_d_cap = (msff_d_rise - msff_d_fall)/swing
let sdff_clk_cap = (sdff_clk_rise_low - sdff_clk_fall_low + sdff_clk_rise_high - sdff_clk_fall_high)/(2*swing)
let sdff_d_cap = (sdff_d_rise - sdff_d_fall)/swing
let saff_clk_cap = (saff_clk_rise_low - saff_clk_fall_low + saff_clk_rise_high - saff_clk_fall_high)/(2*swing)
let saff_d_cap = (saff_d_rise - saff_d_fall)/swing
let min_inverter_cap = (inv_rise - inv_fall)/swing

* RESULTS
echo "dfxtp_clk_cap_direct = $&dfxtp_clk_cap"
echo "dfxtp_d_cap_direct = $&dfxtp_d_cap"
echo "msff_clk_cap_direct = $&msff_clk_cap"
echo "msff_d_cap_direct = $&msff_d_cap"
echo "sdff_clk_cap_direct = $&sdff_clk_cap"
echo "sdff_d_cap_direct = $&sdff_d_cap"
echo "saff_clk_cap_direct = $&saff_clk_cap"
echo "saff_d_cap_direct = $&saff_d_cap"
echo "min_inverter_cap_direct = $&min_inverter_cap"
let ratio = abs(dfxtp_clk_cap - rep_dfxtp_clk_cap)/(0.05*rep_dfxtp_clk_cap)
echo "dfxtp_clk_cap_err_ratio = $&ratio"
let ratio = abs(dfxtp_d_cap - rep_dfxtp_d_cap)/(0.05*rep_dfxtp_d_cap)
echo "dfxtp_d_cap_err_ratio = $&ratio"
let ratio = abs(msff_clk_cap - rep_msff_clk_cap)/(0.05*rep_msff_clk_cap)
echo "msff_clk_cap_err_ratio = $&ratio"
let ratio = abs(msff_d_cap - rep_msff_d_cap)/(0.05*rep_msff_d_cap)
echo "msff_d_cap_err_ratio = $&ratio"
let ratio = abs(sdff_clk_cap - rep_sdff_clk_cap)/(0.05*rep_sdff_clk_cap)
echo "sdff_clk_cap_err_ratio = $&ratio"
let ratio = abs(sdff_d_cap - rep_sdff_d_cap)/(0.05*rep_sdff_d_cap)
echo "sdff_d_cap_err_ratio = $&ratio"
let ratio = abs(saff_clk_cap - rep_saff_clk_cap)/(0.05*rep_saff_clk_cap)
echo "saff_clk_cap_err_ratio = $&ratio"
let ratio = abs(saff_d_cap - rep_saff_d_cap)/(0.05*rep_saff_d_cap)
echo "saff_d_cap_err_ratio = $&ratio"
let ratio = abs(min_inverter_cap - rep_min_inverter_cap)/(0.05*rep_min_inverter_cap)
echo "min_inverter_cap_err_ratio = $&ratio"
.endc
.end
