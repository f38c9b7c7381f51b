# Own cells

Each file here is one flip-flop as a subcircuit of the kit's devices, named `node_settle__NAME_1`
after the kit's convention. The sizes are our own design, and each netlist states the reason for
them in its opening comment.

## Ports

Every cell uses the port order of the kit's `sky130_fd_sc_hd__dfxtp_1`, so one bench serves all of
them. A cell with a second output adds it after `Q`.

| port | direction | use |
|---|---|---|
| `CLK` | input | clock, capture on the rising edge |
| `D` | input | data |
| `VGND` | supply | ground |
| `VNB` | bias | NMOS body |
| `VPB` | bias | PMOS body |
| `VPWR` | supply | positive supply |
| `Q` | output | stored value |
| `QN` | output | complement of `Q`, SAFF only |

## Devices

We use only `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`, the two devices the
kit's hd logic is built from, at L = 0.15 um and W of at least 0.42 um. NMOS bodies go to `VNB`
and PMOS bodies to `VPB`. The kit's model files set `.option scale=1.0u`, so `w` and `l` are
written in um, `ad` and `as` in um² and `pd` and `ps` in um.

## Diffusion rule

Every source and drain is taken as a separate contacted diffusion that reaches E = 0.29 um past
the gate, for a device of width W:

- area `ad` = `as` = W × E
- perimeter `pd` = `ps` = 2 (W + E)

No credit is taken for diffusion shared between neighbouring devices. The extracted dfxtp_1 shows
about 0.26 um on its unshared terminals and about half that on shared ones, so our junction
capacitance sits somewhat above that of a compact layout. Wiring capacitance is not modelled.

`plan` and `run` check every device of each cell of view `own` against these rules before the
first job, and the unit tests `CellRules.*` check every file here (`src/bench/cell_rules.cpp`).

## node_settle__msff_1

A transmission-gate master-slave flip-flop in the PowerPC style (`doc/cells.md` describes its
operation). `clkb` is the inverted clock and `clkd` the clock restored by a second inverter.

| device | type | W (um) | L (um) | role |
|---|---|---|---|---|
| `Xclk_inv_n` | nfet_01v8 | 0.42 | 0.15 | CLK inverter, drives `clkb` |
| `Xclk_inv_p` | pfet_01v8_hvt | 0.64 | 0.15 | CLK inverter, drives `clkb` |
| `Xclk_buf_n` | nfet_01v8 | 0.42 | 0.15 | second clock inverter, drives `clkd` |
| `Xclk_buf_p` | pfet_01v8_hvt | 0.64 | 0.15 | second clock inverter, drives `clkd` |
| `Xin_tg_n` | nfet_01v8 | 0.42 | 0.15 | input gate `D` to `master`, gate `clkb` |
| `Xin_tg_p` | pfet_01v8_hvt | 0.42 | 0.15 | input gate `D` to `master`, gate `clkd` |
| `Xmaster_inv_n` | nfet_01v8 | 0.42 | 0.15 | master forward inverter, `master` to `master_b` |
| `Xmaster_inv_p` | pfet_01v8_hvt | 0.64 | 0.15 | master forward inverter |
| `Xmaster_fb_n` | nfet_01v8 | 0.42 | 0.15 | master feedback inverter, `master_b` to `master_fb` |
| `Xmaster_fb_p` | pfet_01v8_hvt | 0.42 | 0.15 | master feedback inverter |
| `Xmaster_tg_n` | nfet_01v8 | 0.42 | 0.15 | master feedback gate `master_fb` to `master`, gate `clkd` |
| `Xmaster_tg_p` | pfet_01v8_hvt | 0.42 | 0.15 | master feedback gate, gate `clkb` |
| `Xslave_in_n` | nfet_01v8 | 0.42 | 0.15 | slave gate `master_b` to `slave`, gate `clkd` |
| `Xslave_in_p` | pfet_01v8_hvt | 0.42 | 0.15 | slave gate, gate `clkb` |
| `Xslave_inv_n` | nfet_01v8 | 0.42 | 0.15 | slave forward inverter, `slave` to `slave_b` |
| `Xslave_inv_p` | pfet_01v8_hvt | 0.42 | 0.15 | slave forward inverter |
| `Xslave_fb_n` | nfet_01v8 | 0.42 | 0.15 | slave feedback inverter, `slave_b` to `slave_fb` |
| `Xslave_fb_p` | pfet_01v8_hvt | 0.42 | 0.15 | slave feedback inverter |
| `Xslave_tg_n` | nfet_01v8 | 0.42 | 0.15 | slave feedback gate `slave_fb` to `slave`, gate `clkb` |
| `Xslave_tg_p` | pfet_01v8_hvt | 0.42 | 0.15 | slave feedback gate, gate `clkd` |
| `Xout_n` | nfet_01v8 | 0.65 | 0.15 | output inverter, `slave` to `Q` |
| `Xout_p` | pfet_01v8_hvt | 1.00 | 0.15 | output inverter |

The output inverter has the size of dfxtp_1's output stage. The clock inverters and the master
forward inverter get 0.64 um PMOS because the hvt PMOS is weak. Every other device is at minimum
width, feedback included.

## node_settle__sdff_1

The semi-dynamic flip-flop with conditional shut-off of the study's Figure 3. A dynamic node,
precharged while CLK is low, can discharge only in a short window after the rising edge, and a
static stage with a clocked keeper passes the result to `Q`. `doc/cells.md` describes its
operation and lists its devices.

## node_settle__saff_1

The sense-amplifier flip-flop of the study's Figure 4, built with a single data input and the
two outputs `Q` and `QN`. An inverter on `D` feeds the second input of the amplifier, and an
output latch with cut-off keepers holds both outputs while the amplifier precharges.
`doc/cells.md` describes its operation and lists its devices.
