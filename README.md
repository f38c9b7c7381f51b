# node-settle

node-settle characterises positive-edge flip-flops on sky130 with ngspice and tells a designer
which cell to use, at which supply and corner, and with what margin. It follows the method of
*Analysis of Clocked Timing Elements for Dynamic Voltage Scaling Effects over Process Parameter
Variation* (Dao, Nowka and Oklobdzija, ISLPED 2001): the driver P/N ratio from a ring
oscillator, a bench with gain-4 drivers and four load copies, setup at minimum D-Q delay,
clock-to-Q, power, PDP and EDP. Every number comes from our own ngspice runs on the kit's device
models.

## Cells

| cell | design | outputs |
|---|---|---|
| `sky130_fd_sc_hd__dfxtp_1` | the kit's flip-flop, run from its extracted layout and reported beside its plain netlist | Q |
| `node_settle__msff_1` | transmission-gate master-slave flip-flop (the study's Figure 5) | Q |
| `node_settle__sdff_1` | semi-dynamic flip-flop with conditional shut-off (the study's Figure 3) | Q |
| `node_settle__saff_1` | sense-amplifier flip-flop, single input and dual output (the study's Figure 4) | Q, QN |

Our own cells are in `cells/`, with their Verilog models in `verilog/`. `doc/cells.md` describes
each design, its devices and what each node does in each clock phase. Each has a plain function
deck in `tests/cases/` that the unit tests run.

## Commands

On a fresh machine with the kit under `$PDK_ROOT`, two commands do everything:

| command | what it does |
|---|---|
| `make run` | installs missing packages, builds, extracts the kit's dfxtp_1 and runs the characterisation, writing `reports/study_bench.md` and `reports/study_bench.csv` |
| `make test` | the same, then the unit tests, the check that `reports/release/study_bench.md` names this tree's input digest, and `signoff run signoff/node-settle.toml` |

`make run JOBS=8` runs eight ngspice processes at once (default 2). Results are cached under
`build/cache` (or `$NODE_SETTLE_CACHE`), keyed by the rendered deck, every model file it
includes, the ngspice version and our `config/ngspice/spinit`, so a second run only re-runs what
changed. A damaged cache entry, or one whose records the reader refuses, is named and run again.
ngspice runs in an environment of its own, so no `~/.spiceinit` or installed `spinit` reaches it.
`build/cmake/node-settle plan --count` checks every setting and input file and prints the jobs,
model loads and transients of each stage without running them; `run` makes the same checks before
its first job. Among them, every own cell must keep the device rules of `cells/README.md`, a kit
cell's instances may carry only the parameters their models declare, and a cell netlist may hold
nothing outside its `.subckt` blocks but comments and `.include` or `.lib` lines.

The CI sample is the four cells at `tt_025C_1v80` and at V_low at tt (`tt_025C_0v30`), with the
MSFF's lowest-supply search at tt (`config/node-settle.toml`). Each job runs as
soon as the results its deck holds exist, so one cell's refine runs beside another's sweep, and
a failed job stops only the jobs that need it. The reports are written all the same: each figure
that a failed job withholds is marked failed, with the failed job and its kept deck named, and the
run exits 1. A cell that captures at no offset of its sweep at a corner is a finding, listed with
Q's levels (or with the pins' levels where the bench's drivers could not switch them within the
period), and a run whose only misses are findings exits 0.

Before the sweeps, each cell's drivers are measured at the design point in the bench's own circuit
(`decks/driver_gain.sp`). A driver more than 2.5 % off gain 4 (half the tolerance, so the refine
deck's own measurement stays inside 5 %) is sized again for the load that its measurement gives,
and a cell whose drivers still miss after `bench.gain_rounds` measurements (3 unless set) fails,
naming the pin and its gain. `plan --count` counts every round, so its gain figures are upper
bounds. Elsewhere the gain is measured and reported and never fails the run.

At a corner whose supply differs from the design point's, every time of the bench decks (the
period, the source slew, the sweep, the search's spacings, the step limits and the margins) is
multiplied by the corner's stage delay over the design point's, both from the ring, and the sweep
starts a quarter period less the source slew before the clock edge. At 1.8 V the factor is exactly
1, so those decks are the 1.8 V bench's. A corner whose ring does not oscillate has no clock period,
and each cell there is a finding. Each pin charge, in the pin capacitances and in the drivers' gains, is
taken net of the static current of the states its window holds, read at the end of an eight-period
hold of each state. A pin whose rising and falling charges differ by more than 1 % fails the sizing
at the design point's supply; elsewhere, where the static current taken out can be several times the
charge (the MSFF's D pin at tt 0.30 V), the report lists the difference and the pin's figure is the
mean of the two. The refine deck's first hold also gives the cell's leakage, with both clocks
stopped low. It is the supply current at the end of that hold, while the internal nodes of the
SDFF and the SAFF are still charging through off devices. At 1.8 V their figures therefore lie
far above their static leakage, and at 1.0 V so does every cell's figure but the MSFF's. A
corner's `cells` list limits the cells benched there, and the report and reported.spice name the
others as not benched.

Each cell that a `[[lowest]]` entry names has its lowest supply searched at that process on the
`[supply_search]` grid (10 mV steps from 0.30 V to 1.80 V). The search runs the top of the grid,
then its floor, then bisects for at most `steps` steps, keeping capture above and failure below,
and then runs a confirmation every `confirm_mv` above the supply it found. At each supply the ring
runs at the design point's ratio for its stage delay, and `decks/supply_capture.sp` runs the
bench's circuit with the design point's drivers and with the period, source slew and step limits
scaled by that stage delay over the design point's (exactly 1 at 1.8 V). A supply counts when the
cell takes in and holds both values over `capture_cycles` edges with data a quarter period ahead.
The ring's calibration window grows tenfold for at most `ring.calibration_tries` tries, and a
supply where no try finds the ring's cycles has no clock and bounds the search from below. A
search ends with a clean minimum, a supply at or below the floor, one bounded by the ring's stop,
one that is not clean (a confirmation failed) or a failure at the top, each reported as a finding.
V_low is the greatest lowest supply at tt, and a corner with `supply_of` waits for the searches
it names and fails its jobs, naming the supply found, where its `vdd` is another.

The reports, `build/study_bench/reported.spice` and `build/study_bench/config` are written as one
set. Each is rendered and then written under a temporary name of its own before the first is
renamed, so a run that fails leaves the previous set as it was. A setting that differs from the
study's (the drivers' gain, the load copies, the clock period, the ring's stages or the inverters
loading each stage) is named in the report's method sentence, which then no longer calls the
method the study's.

## Release

`make release` characterises every cell at the kit's `tt`, `ff` and `ss` sections at 1.8 V and
25 C, the four study cells at V_low at each of them and at tt 1.0 V (the study's own low supply), and
searches every study cell's lowest supply at tt, ff and ss (`config/node-settle-release.toml`, which
includes the CI sample and adds the corners and searches) on 8
ngspice processes (`JOBS=N` overrides), resuming from the cache after a stop, writes
`reports/release/study_bench.md` and `.csv`, and runs `signoff run signoff/node-settle-release.toml`
whole. The P/N ratio and the drivers are found at tt 1.8 V and kept at every corner; a corner is
named the kit's way from its process, temperature and supply, and its figures carry that name.
The direct runs read each corner's reported figures by the process and temperature of
`corner_code`, which the release sign-off sets for every corner but the design point, and by the
deck's own `vdd`. A run at a supply that no reported corner holds stops, naming the supply. Only
tt, ff, ss, sf and fs have a code, so a corner at another of the kit's sections is refused before
the first job.

The release run at commit feec916 found every study cell capturing at the grid's floor at tt, so
V_low is 0.30 V (a 10.8 ms clock there). Every search ran at 25 C with the kit's nominal models,
and V_low holds only there. At 125 C the SDFF fails to capture far above it, and at -40 C every
cell's lowest supply lies well above it. With the kit's device mismatch, samples of every cell fail
to capture at V_low, and samples of the SDFF and the SAFF still fail far above it. Monte Carlo is
not built yet (`signoff/pending`). At ss the cells give out between 0.35 V (SAFF) and 0.41 V
(MSFF), and at ff the SDFF below 0.66 V. The ring does not oscillate at ss 0.30 V, so no cell
is benched there, and the SDFF does not capture at ff 0.30 V. Both are findings of the release
report. The release sign-off runs no direct run at those two corners, since reported.spice stops
every direct run at a corner that lacks a cell's figures; `signoff/pending` keeps that part open.
At tt 1.0 V the SAFF's setup for falling data and its leakage miss their direct runs (2.26 and 3.32
times their tolerances), so the release sign-off leaves that corner out and
`signoff/node-settle-release.toml` lists both misses.

The release report records the digest of its inputs: the configuration, the templates and
sources that git tracks, the cell netlists, the kit header and the model files the decks reach,
ngspice and its set-up, the Makefile and the compiler. `node-settle --config
config/node-settle-release.toml plan --digest` computes it from the tree without the cache
(`plan --inputs` lists each input), and `make test` fails when it differs from the committed
report's, so a report never describes other inputs than the tree's. After a change to any of
them, `make release` and a commit of `reports/release/` bring the report up to date.
`scripts/bench-release.sh` times the release characterisation from a cold cache at the worker
counts it is given. At commit ecab189 on an 8-core machine (48 ngspice jobs each run):

| workers | wall (s) | ngspice CPU (s) | wall of -j 1 over wall |
| ------: | -------: | --------------: | ---------------------: |
|       1 |   2241.9 |          2232.1 |                   1.00 |
|       2 |   1110.4 |          2026.0 |                   2.02 |
|       4 |    592.9 |          2007.3 |                   3.78 |
|       8 |    363.1 |          2213.5 |                   6.17 |

The -j 8 and -j 4 runs had the machine to themselves. The -j 1 run (pinned to one core) and the
-j 2 run (pinned to two others) ran beside each other, and -j 1 also beside a release sign-off
pinned to five further cores, so its wall time is the least certain figure. The four reports
differ only in the line that names the run.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not
part of this repository. It simulates our cells again, independently of our code, and runs the
direct-run benches in `benches/`. Each bench takes its clock period from the selected corner's
`bench_period` and multiplies every other time by its `time_scale`, so it runs as many cycles at a
low supply as at 1.8 V, and a bench whose reported figures lack either name stops. Only a run
whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of
figures not met yet and parts not built yet, which CI prints.

## Layout

| folder | contents |
|---|---|
| `src/` | the C++ program: `spice/` (templates, ngspice, parser), `engine/` (cache, job pool), `bench/` (methods), `fit/`, `liberty/`, `report/` |
| `decks/` | SPICE deck templates, one per measurement |
| `benches/` | plain decks for the direct runs that `signoff run` executes |
| `cells/`, `verilog/` | own cells as sky130_fd_pr subcircuits, and their Verilog models |
| `config/` | the CI sample and the release configurations (cells, corners, bench settings) and ngspice's `spinit` |
| `reports/` | generated reports, each naming the run that made it |
| `signoff/` | the CI and release sign-off configurations, the locked limits and `pending` |
| `doc/` | engineering notes and the design review table |
| `tests/` | `unit/` (GoogleTest), `cases/` (inputs we wrote), `fixtures/` (files taken from elsewhere), `faults/` (planted faults) |
