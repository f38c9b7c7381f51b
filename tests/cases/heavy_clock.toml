# The heavy-clock case cell alone at the design point, with the project's ring and bench. Its
# reports go to build/heavy_clock, and --out keeps its reported values from build/study_bench.
[kit]
pdk = "sky130A"                                  # below $PDK_ROOT
header = "sky130_fd_sc_hd__tt_025C_1v80"         # thresholds, units and slew derate

# The P/N ratio and the driver sizes are found at tt, 1.8 V and 25 C, which must be a corner,
# and kept at every corner.
[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[cell]]
name = "node_settle__heavy_clock_1"
tag = "heavy_clock"
netlist = "tests/cases/heavy_clock.spice"
view = "own"

[ring]
stages = 5
fanout = 4
total_width_um = 2.4            # Wp + Wn of one inverter
ratio_low = 1.0
ratio_high = 4.5
steps = 12

[bench]
period_ns = 3.0
source_slew_ps = 100            # ideal sources, 0 to 100 %
load_copies = 4
gain = 4.0
gain_tolerance = 0.05
sweep_first_ps = 400            # source offset of data before the clock edge
sweep_last_ps = -150
sweep_points = 24
golden_steps = 8
power_cycles = 4

[report]
folder = "build/heavy_clock"
