* TIMING OF THE IDEAL SOURCES
* The period is the selected corner's bench_period. Slew and first edge repeat [bench] of
* config/node-settle.toml at the design point, and like every other time of the benches they are
* multiplied by the corner's time_scale. The benches' fixed times are laid out for a 3 ns period
* at the design point, so a reported period that is not 3 ns there stops the run.
.param period = {bench_period}
.param slew = {100p*time_scale}
.param first_edge = {0.5n*time_scale}
.param supply = {vdd}
.csparam design_period = {bench_period/time_scale}

.control
if abs(design_period/3n - 1) > 1e-9
  echo "Error: the reported bench_period over time_scale is $&design_period s, and the direct runs are laid out for 3 ns"
  quit 1
end
.endc

* SUPPLIES
* The dummy inverters have a supply of their own, so their switching stays out of the driver energy.
vdut vdut 0 {supply}
vdrv_clk vdrv_clk 0 {supply}
vdrv_d vdrv_d 0 {supply}
vload vload 0 {supply}
vdummy vdummy 0 {supply}

* DRIVER AND DUMMY INVERTERS
* Junctions follow the diffusion rule of cells/README.md, as in the ring.
.subckt bench_inv in out vpwr vgnd size=1
xn out in vgnd vgnd sky130_fd_pr__nfet_01v8 w={size*0.42} l=0.15
+ ad={size*0.42*0.29} as={size*0.42*0.29} pd={2*(size*0.42+0.29)} ps={2*(size*0.42+0.29)}
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={size*pn_ratio*0.42} l=0.15
+ ad={size*pn_ratio*0.42*0.29} as={size*pn_ratio*0.42*0.29}
+ pd={2*(size*pn_ratio*0.42+0.29)} ps={2*(size*pn_ratio*0.42+0.29)}
.ends

* A slot holds one minimum inverter, tied to the driver only when the reported count reaches
* the slot's number. An unused slot hangs on 1e15 ohm, so its gate stays at its operating point.
.subckt dummy_slot in vpwr vgnd link=1
rlink in gate {link}
xinv gate out vpwr vgnd bench_inv size=1
.ends

* CLOCK DRIVER
xclk_drv clk_src clk_drv vdrv_clk 0 bench_inv size={clk_drv_scale}
vclk_pin clk_drv clk 0
vclk_dum clk_drv clk_dum 0
xclk_dum1 clk_dum vdummy 0 dummy_slot link={clk_dummies > 0.5 ? 1 : 1e15}
xclk_dum2 clk_dum vdummy 0 dummy_slot link={clk_dummies > 1.5 ? 1 : 1e15}
xclk_dum3 clk_dum vdummy 0 dummy_slot link={clk_dummies > 2.5 ? 1 : 1e15}
xclk_dum4 clk_dum vdummy 0 dummy_slot link={clk_dummies > 3.5 ? 1 : 1e15}

* DATA DRIVER
xd_drv d_src d_drv vdrv_d 0 bench_inv size={d_drv_scale}
vd_pin d_drv d 0
vd_dum d_drv d_dum 0
xd_dum1 d_dum vdummy 0 dummy_slot link={d_dummies > 0.5 ? 1 : 1e15}
xd_dum2 d_dum vdummy 0 dummy_slot link={d_dummies > 1.5 ? 1 : 1e15}
xd_dum3 d_dum vdummy 0 dummy_slot link={d_dummies > 2.5 ? 1 : 1e15}
xd_dum4 d_dum vdummy 0 dummy_slot link={d_dummies > 3.5 ? 1 : 1e15}

* IDEAL CLOCKS
* The unit's clock source is inverted by its driver, while the load copies take the pin's polarity.
vclk_src clk_src 0 pulse({supply} 0 {first_edge - slew/2} {slew} {slew} {period/2 - slew} {period})
vclk_load clk_load 0 pulse(0 {supply} {first_edge - slew/2} {slew} {slew} {period/2 - slew} {period})
