# Cells

## node_settle__msff_1

The MSFF is a positive-edge master-slave flip-flop built from two transmission-gate latches, in
the style of the PowerPC latch that the study takes from Gerosa et al. (*Analysis of Clocked
Timing Elements for Dynamic Voltage Scaling Effects over Process Parameter Variation*, section 1
and Figure 5). Two local inverters make `clkb` and `clkd` from `CLK`. An input transmission gate
feeds the master node, which an inverter and a clocked feedback loop (inverter and transmission
gate) hold while the clock is high. A second transmission gate passes the master's inverted
output to the slave, which has the same structure and holds while the clock is low. An output
inverter drives `Q` from the slave node, so `Q` equals `D` as it stood at the rising edge and the
output load never sits inside a loop.

At the falling edge the input gate opens one inverter delay before the master feedback gate
closes. For that interval a `D` that differs from the held value fights the master's feedback
inverter through the input gate, and the `D` pin kicks back onto its driver. With four MSFF loads,
an MSFF's `Q` falls to 0.696 V at tt 1.8 V after it captures a 1, past half the supply, and
recovers before the next rising edge (design review W3). The feedback devices are at minimum
width because they only hold a node between edges, and a narrow loop loads the latch node least
and gives way to the incoming data soonest.

The device names, widths and the diffusion rule are in `cells/README.md`. By stage:

| stage | devices | W NMOS / PMOS (um) | conducts while |
|---|---|---|---|
| clock inverters | `Xclk_inv_*`, `Xclk_buf_*` | 0.42 / 0.64 | always |
| input gate | `Xin_tg_*` | 0.42 / 0.42 | CLK low |
| master forward inverter | `Xmaster_inv_*` | 0.42 / 0.64 | always |
| master feedback inverter and gate | `Xmaster_fb_*`, `Xmaster_tg_*` | 0.42 / 0.42 | CLK high |
| slave gate | `Xslave_in_*` | 0.42 / 0.42 | CLK high |
| slave forward inverter | `Xslave_inv_*` | 0.42 / 0.42 | always |
| slave feedback inverter and gate | `Xslave_fb_*`, `Xslave_tg_*` | 0.42 / 0.42 | CLK low |
| output inverter | `Xout_*` | 0.65 / 1.00 | always |

### Nodes in each clock phase

| node | CLK low | CLK high |
|---|---|---|
| `clkb` | high | low |
| `clkd` | low | high |
| `master` | follows `D` through the input gate (master transparent) | holds the sampled `D` through the master feedback gate |
| `master_b` | complement of `D` | complement of the sampled value, drives the slave |
| `master_fb` | follows `master`, cut off from it | equals `master`, closes the master loop |
| `slave` | holds through the slave feedback gate | follows `master_b` through the slave gate (slave transparent) |
| `slave_b`, `slave_fb` | close the slave loop | `slave_fb` follows `slave`, cut off from it |
| `Q` | value captured at the last rising edge | newly captured value |

At the rising edge `clkb` falls first and `clkd` rises one inverter delay later. For that interval
the PMOS of every transmission gate conducts, so data that changes just after the edge can still
reach the master. This sets the hold time, and the interval
grows at low supply because `clkd` is pulled up by an hvt PMOS. At the falling edge `clkb` rises
through its PMOS and `clkd` then falls quickly, so the interval in which every NMOS conducts is
short.

### Function check

`tests/cases/msff_function.sp` runs the cell at tt, 1.8 V and 25 C with a 3 ns clock, 100 ps
edges and 4 fF on `Q`. D carries the pattern 1 0 0 1 1 0 1 0, one bit per cycle, and moves to the
next bit 0.5 ns after each rising edge. Q is read 50 ps before the following rising edge begins.
A slave gate open while CLK is low, a plain latch or a capture on the falling edge would
therefore show the next bit. A slave that holds only dynamically (feedback gate removed) still
passes at this period, so the check does not prove the feedback. Each cycle prints one record:

| key | value |
|---|---|
| `cycle` | 0 to 7 |
| `expected` | bit applied before that cycle's rising edge |
| `captured` | 1 when Q is above half the supply at the read time |
| `q_level` | Q at the read time, V |

The deck includes `build/models/tt.spice` and the cell by paths relative to the repository root,
so it is run from there.

## node_settle__sdff_1

The SDFF is the semi-dynamic flip-flop with conditional shut-off that the study uses
(*Analysis of Clocked Timing Elements for Dynamic Voltage Scaling Effects over Process Parameter
Variation*, section 1 and Figure 3), after Nedovic and Oklobdzija, *Dynamic Flip-Flop with
Improved Power*. Its first stage is dynamic. Node `x` is precharged while CLK is low and, after
the rising edge, is discharged through a stack of three NMOS whose gates are `D`, `s` and `CLK`.
Two local inverters make `clkb` and `clkd`, so `clkd` is the clock delayed by two stages. A NAND
of `x` and `clkd` drives `s`. If `x` is still high when `clkd` rises, `s` falls and cuts the
stack, which closes the evaluation window. If `x` has already fallen, `s` stays high and does not
switch, which is the conditional part of the shut-off. A keeper holds `x`. Its pull-up is an
inverter loop that holds the precharged level, and its pull-down path has a foot clocked by
`CLK`, so the precharge fights it only while `CLK` falls through both thresholds. With `D` held
at 1 that overlap took `y` down to 1.74 V at the falling edge in a review run, and changed no
stored value.

The second stage is static while CLK is high. A PMOS with gate `x` pulls `y` up, and an NMOS
pair with gates `x` and `CLK` pulls it down, so `y` is the complement of `x` while the clock is
high. While CLK is low both paths are off and the keeper pair `y`/`yb` holds `y`. The keeper's
pull-down foot is clocked by `clkb`, so the rise of `y` never has to overdrive it. An output
inverter drives `Q` from `yb`.

Note that `x` is the complement of `D` and the static stage after it inverts once more. `y`
therefore carries `D`, `yb` its complement, and `Q`, the inverse of `yb`, equals `D` as it stood
in the window after the rising edge.

We size the evaluation stack at 0.84 um so that it discharges `x` well inside the window of two
inverters and the NAND. The output inverter has the size of dfxtp_1's output stage, and both
keepers are minimum devices.

### Devices

| device | type | W (um) | L (um) | role |
|---|---|---|---|---|
| `Xclkb_n` | nfet_01v8 | 0.42 | 0.15 | first clock inverter, drives `clkb` |
| `Xclkb_p` | pfet_01v8_hvt | 0.64 | 0.15 | first clock inverter |
| `Xclkd_n` | nfet_01v8 | 0.42 | 0.15 | second clock inverter, drives `clkd` |
| `Xclkd_p` | pfet_01v8_hvt | 0.64 | 0.15 | second clock inverter |
| `Xpre_p` | pfet_01v8_hvt | 0.84 | 0.15 | precharge of `x`, gate `CLK` |
| `Xeval_d_n` | nfet_01v8 | 0.84 | 0.15 | evaluation stack, gate `D`, drain `x` |
| `Xeval_s_n` | nfet_01v8 | 0.84 | 0.15 | evaluation stack, gate `s` (shut-off) |
| `Xeval_clk_n` | nfet_01v8 | 0.84 | 0.15 | evaluation stack foot, gate `CLK` |
| `Xnand_x_n` | nfet_01v8 | 0.42 | 0.15 | shut-off NAND pull-down, gate `x` |
| `Xnand_clkd_n` | nfet_01v8 | 0.42 | 0.15 | shut-off NAND pull-down, gate `clkd` |
| `Xnand_x_p` | pfet_01v8_hvt | 0.42 | 0.15 | shut-off NAND pull-up, gate `x` |
| `Xnand_clkd_p` | pfet_01v8_hvt | 0.42 | 0.15 | shut-off NAND pull-up, gate `clkd` |
| `Xkeep_x_inv_n` | nfet_01v8 | 0.42 | 0.15 | `x` keeper inverter, `x` to `xk` |
| `Xkeep_x_inv_p` | pfet_01v8_hvt | 0.42 | 0.15 | `x` keeper inverter |
| `Xkeep_x_p` | pfet_01v8_hvt | 0.42 | 0.15 | `x` keeper pull-up, gate `xk` |
| `Xkeep_x_n` | nfet_01v8 | 0.42 | 0.15 | `x` keeper pull-down, gate `xk` |
| `Xkeep_x_clk_n` | nfet_01v8 | 0.42 | 0.15 | `x` keeper pull-down foot, gate `CLK` |
| `Xy_p` | pfet_01v8_hvt | 1.00 | 0.15 | second stage pull-up of `y`, gate `x` |
| `Xy_x_n` | nfet_01v8 | 0.84 | 0.15 | second stage pull-down, gate `x` |
| `Xy_clk_n` | nfet_01v8 | 0.84 | 0.15 | second stage pull-down foot, gate `CLK` |
| `Xyb_n` | nfet_01v8 | 0.42 | 0.15 | `y` keeper inverter, `y` to `yb` |
| `Xyb_p` | pfet_01v8_hvt | 0.64 | 0.15 | `y` keeper inverter |
| `Xkeep_y_p` | pfet_01v8_hvt | 0.42 | 0.15 | `y` keeper pull-up, gate `yb` |
| `Xkeep_y_n` | nfet_01v8 | 0.42 | 0.15 | `y` keeper pull-down, gate `yb` |
| `Xkeep_y_clk_n` | nfet_01v8 | 0.42 | 0.15 | `y` keeper pull-down foot, gate `clkb` |
| `Xout_n` | nfet_01v8 | 0.65 | 0.15 | output inverter, `yb` to `Q` |
| `Xout_p` | pfet_01v8_hvt | 1.00 | 0.15 | output inverter |

Every device follows the diffusion rule of `cells/README.md`.

### Nodes in each clock phase

| node | CLK low | CLK high |
|---|---|---|
| `clkb` | high | low |
| `clkd` | low | high, two inverter delays after `CLK` |
| `x` | precharged to the supply, held by the keeper pull-up | falls if `D` is high within the window and is then held low by the keeper, otherwise stays high |
| `s` | high, because `clkd` is low | falls when `clkd` rises with `x` high (window closed), stays high once `x` has fallen |
| `xk` | low | complement of `x` |
| `y` | held by the keeper pair in either state | complement of `x`, so the value of `D` sampled in the window |
| `yb` | complement of `y` | complement of `y` |
| `Q` | value captured at the last rising edge | newly captured value, from `yb` |

At the rising edge the stack conducts as soon as `CLK` is high and stops when `s` falls. This
interval is the window in which `D` is sampled, so `D` must be stable through it. The window
closes two inverters and the NAND after `CLK` crosses half the supply, while the foot and the
precharge PMOS take their gate from `CLK` itself. On a slow clock edge the foot is still only
partly on and the precharge still partly conducts when `s` falls. `x` has then fallen only part
of the way, the stack is cut and `x` recovers, and a 1 is lost. Clock edges inside the kit's hd
transition range do this. The SDFF therefore captures only with a clock edge close to that of the
bench's gain-4 driver, and its figures hold only there. At tt, 1.8 V and 25 C with the function
deck's stimulus, `s` crosses half the supply about 110 ps after `CLK` does, and a high `D`
brings `x` through half the supply about 70 ps after `CLK`. A `D` that rises after the window
finds the stack cut and leaves `x` high. A `D` that falls after `x` has fallen leaves `x` low,
because nothing precharges it before the next falling edge.

When `D` is high in two cycles in a row, `y` is high at the rising edge and `x` is still high
for the first part of the window. Both NMOS of the second stage then conduct against the keeper
pull-up, so `y` dips until `x` falls and `Xy_p` restores it. In the same run `y` drops to about
0.76 V while `yb` stays below 0.05 V and `Q` above 1.79 V. The dip lasts as long as `x` stays
high, so it deepens when `x` discharges late.

The contention matters most when `D` comes late. If `D` falls while CLK is low and rises again
just after the rising edge, over a stored 1, the second stage pulls `y` down from the edge on
and only the late discharge of `x` restores it, so `Q` glitches. A review run of the study's
bench with the tt drivers found `Q` down to 1.35 V with `D`'s pin 24 ps after CLK's, to 0.15 V at
34.5 ps and to 0.06 V at 35.6 ps, which is the rising setup of the tt run. The setup at least
D-Q delay therefore holds only for data that changes the stored value. The bench repeats each
data edge over an equal stored value at its setup offset, and the report lists a move past half
the supply as a finding.

The same contention sets the SDFF's slower edge. For rising data `y` cannot rise until `x` has
fallen below the threshold of `Xy_x_n`, because the pull-down conducts while `x` is high. In a run
of the study's sweep deck with data 400 ps ahead of the clock (tt, 1.8 V, the drivers of
`reports/study_bench.md`), the edge took 79 ps from `CLK` to `x`, 80 ps on to `y`, 41 ps to `yb`
and 53 ps to `Q`. For falling data `y` falls 47 ps after `CLK`, and widening `yb`'s inverter to
0.64/1.00 um gained only 2 ps on the rising edge and 15 ps on the falling one, so it stays small.

At the falling edge `CLK` turns off the second stage's foot before `clkb` enables the `y`
keeper's pull-down, so a low `y` is held only dynamically for one inverter delay. `x` is
precharged from the same edge.

### Function check

`tests/cases/sdff_function.sp` applies the stimulus, load and read time of the MSFF deck. Its
records carry the MSFF keys and two more:

| key | value |
|---|---|
| `precharged` | 1 when `x` is above 0.9 of the supply at the read time |
| `x_level` | `x` at the read time, V |

CLK has been low for 1.35 ns at the read time, so `x` must be back at the supply in every cycle.
`tests/scripts/test_function.sh` counts a cycle only when `captured` equals `expected` and
`precharged` is 1. Because `D` changes 0.5 ns after the rising edge while CLK is still high, the
deck checks the shut-off. With the gate of `Xeval_s_n` tied to `VPWR`, a rising `D` discharges
`x` late and cycles 2 and 5 capture 1. The keepers are not proven, because a cell with both
keepers disabled still passes at this period.

## node_settle__saff_1

The SAFF is the sense-amplifier flip-flop of the study (*Analysis of Clocked Timing Elements for
Dynamic Voltage Scaling Effects over Process Parameter Variation*, section 1 and Figure 4), after
Nikolic and Oklobdzija, *Sense Amplifier-Based Flip-Flop*. We build it in the single-input
dual-output form that the study chose, to which section 5.1 ascribes part of its delay. An
inverter makes `db` from `D`, so the cell has one data input and the amplifier still sees a
differential pair.

The first stage is a sense amplifier. Two PMOS precharge `sb` and `rb` to the supply while CLK
is low. The cross-coupled pair is a PMOS and an NMOS on each side, and its NMOS sources are `ns`
and `nr`. The input pair connects `ns` (gate `D`) and `nr` (gate `db`) to `tail`, which the foot
grounds while CLK is high. At the rising edge the side whose input is high pulls its node down
(`sb` for a high `D`, `rb` for a low one) and the pair latches the other side high. An NMOS with
its gate on `VPWR` always connects `ns` and `nr`. When `D` changes while CLK is high, the input
device of the low side turns off, and the always-on device keeps that side's path to the foot
through the other input device, so the low node is driven rather than floating.

Two inverters make `set` from `sb` and `reset` from `rb`. The output latch pulls `Q` up through
a PMOS with gate `sb` and down through an NMOS with gate `reset`, and pulls `QN` up through a
PMOS with gate `rb` and down through an NMOS with gate `set`. `Q` therefore equals `D` and `QN`
its complement. Each output has a keeper, an inverter from the other output whose pull-up is cut
by `reset` or `set` and whose pull-down is cut by `sb` or `rb`. The path that would oppose a
driver is thus always cut while the driver switches, and the keepers together hold `Q` and `QN`
while CLK is low.

We size the input pair and the cross-coupled NMOS at 0.84 um and the foot at 1.26 um, so that
the foot does not limit the discharge of `sb` or `rb`. Both output drivers have the size of
dfxtp_1's output stage because `Q` and `QN` carry the same load. The keepers are minimum
devices.

### Devices

| device | type | W (um) | L (um) | role |
|---|---|---|---|---|
| `Xdb_n` | nfet_01v8 | 0.42 | 0.15 | data inverter, `D` to `db` |
| `Xdb_p` | pfet_01v8_hvt | 0.64 | 0.15 | data inverter |
| `Xpre_s_p` | pfet_01v8_hvt | 0.42 | 0.15 | precharge of `sb`, gate `CLK` |
| `Xpre_r_p` | pfet_01v8_hvt | 0.42 | 0.15 | precharge of `rb`, gate `CLK` |
| `Xcross_s_p` | pfet_01v8_hvt | 0.42 | 0.15 | cross-coupled pull-up of `sb`, gate `rb` |
| `Xcross_r_p` | pfet_01v8_hvt | 0.42 | 0.15 | cross-coupled pull-up of `rb`, gate `sb` |
| `Xcross_s_n` | nfet_01v8 | 0.84 | 0.15 | cross-coupled pull-down, `sb` to `ns`, gate `rb` |
| `Xcross_r_n` | nfet_01v8 | 0.84 | 0.15 | cross-coupled pull-down, `rb` to `nr`, gate `sb` |
| `Xin_d_n` | nfet_01v8 | 0.84 | 0.15 | input device, `ns` to `tail`, gate `D` |
| `Xin_db_n` | nfet_01v8 | 0.84 | 0.15 | input device, `nr` to `tail`, gate `db` |
| `Xshort_n` | nfet_01v8 | 0.42 | 0.15 | always-on device between `ns` and `nr`, gate `VPWR` |
| `Xfoot_n` | nfet_01v8 | 1.26 | 0.15 | clocked foot, `tail` to ground, gate `CLK` |
| `Xset_n` | nfet_01v8 | 0.42 | 0.15 | inverter `sb` to `set` |
| `Xset_p` | pfet_01v8_hvt | 0.64 | 0.15 | inverter `sb` to `set` |
| `Xreset_n` | nfet_01v8 | 0.42 | 0.15 | inverter `rb` to `reset` |
| `Xreset_p` | pfet_01v8_hvt | 0.64 | 0.15 | inverter `rb` to `reset` |
| `Xq_up_p` | pfet_01v8_hvt | 1.00 | 0.15 | `Q` pull-up, gate `sb` |
| `Xq_down_n` | nfet_01v8 | 0.65 | 0.15 | `Q` pull-down, gate `reset` |
| `Xqn_up_p` | pfet_01v8_hvt | 1.00 | 0.15 | `QN` pull-up, gate `rb` |
| `Xqn_down_n` | nfet_01v8 | 0.65 | 0.15 | `QN` pull-down, gate `set` |
| `Xkeep_q_p1` | pfet_01v8_hvt | 0.42 | 0.15 | `Q` keeper pull-up, gate `QN` |
| `Xkeep_q_p2` | pfet_01v8_hvt | 0.42 | 0.15 | `Q` keeper pull-up cut, gate `reset` |
| `Xkeep_q_n1` | nfet_01v8 | 0.42 | 0.15 | `Q` keeper pull-down, gate `QN` |
| `Xkeep_q_n2` | nfet_01v8 | 0.42 | 0.15 | `Q` keeper pull-down cut, gate `sb` |
| `Xkeep_qn_p1` | pfet_01v8_hvt | 0.42 | 0.15 | `QN` keeper pull-up, gate `Q` |
| `Xkeep_qn_p2` | pfet_01v8_hvt | 0.42 | 0.15 | `QN` keeper pull-up cut, gate `set` |
| `Xkeep_qn_n1` | nfet_01v8 | 0.42 | 0.15 | `QN` keeper pull-down, gate `Q` |
| `Xkeep_qn_n2` | nfet_01v8 | 0.42 | 0.15 | `QN` keeper pull-down cut, gate `rb` |

Every device follows the diffusion rule of `cells/README.md`.

### Nodes in each clock phase

| node | CLK low | CLK high |
|---|---|---|
| `db` | complement of `D` | complement of `D` |
| `sb`, `rb` | both precharged to the supply | the side whose input was high at the edge is low, the other high |
| `ns`, `nr`, `tail` | charged through the cross-coupled and input NMOS to about 1.1 V (tt, 1.8 V) | near ground, through the foot |
| `set`, `reset` | both low | `set` high after capturing 1, `reset` high after capturing 0 |
| `Q`, `QN` | held by the keepers, value of the last rising edge | driven by the output latch to the new value and its complement |

`Xshort_n` conducts in both phases. While CLK is low it only equalises `ns` and `nr`. While CLK
is high it matters once `D` changes after the edge. The input device of the low side then turns
off, and `Xshort_n` connects that side to `tail` through the other input device, whose gate has
just risen. The high side is not disturbed, because its cross-coupled NMOS has its gate on the
low node and stays off.

At the falling edge `sb` and `rb` rise together, `set` and `reset` fall, and the drivers of the
output latch turn off. The keeper paths that hold the new values have been on since the outputs
switched, so `Q` and `QN` pass from their drivers to their keepers without a floating interval.

### Function check

`tests/cases/saff_function.sp` applies the stimulus and read time of the MSFF deck with 4 fF on
`Q` and on `QN`. Its records carry the MSFF keys and these:

| key | value |
|---|---|
| `qn_level` | `QN` at the read time, V |
| `qn_complement` | 1 when `QN` is on the other side of half the supply from `Q` |
| `precharged` | 1 when `sb` and `rb` are both above 0.9 of the supply at the read time |
| `sb_level`, `rb_level` | `sb` and `rb` at the read time, V |

`tests/scripts/test_function.sh` counts a cycle only when `captured` equals `expected`,
`qn_complement` is 1 and `precharged` is 1. The deck does not prove the always-on device or the
keepers. With the gate of `Xshort_n` on `VGND`, `sb` floats near ground for the rest of a high
phase in which `D` falls, and every cycle still passes. A cell whose keeper cut devices are all
held off, so that no keeper acts, passes as well at this period.
