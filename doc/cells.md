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

Both feedback loops are opened by the clock rather than overdriven by the incoming data. Nothing
in the cell is ratioed, which is why the feedback devices are at minimum width.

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
