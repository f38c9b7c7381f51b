# Deck templates and their records

Every measurement is a SPICE deck template in `decks/`. The C++ side renders it, runs it as one
ngspice process and parses the lines it echoes. This note gives the rules a template must keep.

## Rendering

Placeholders are written `{{name}}` and take plain numbers, with the unit in the template
(`{{load_ff}}f`). Numbers are rendered with 17 significant digits. An unknown or unset
placeholder is an error. Every template uses these:

| placeholder | value |
|---|---|
| `{{models}}` | the `.param` and `.include` lines of the kit's section for the corner, read from `sky130.lib.spice` at run time |
| `{{cells}}` | the cell netlist's text, written into the deck so that the deck does not depend on where the checkout lies |
| `{{temp}}`, `{{vdd}}` | the corner's temperature and supply |

The bench templates take the unit and its loads from the cell's `.subckt` line, which must start
with the kit's `CLK D VGND VNB VPB VPWR` and end in `Q`, or in `Q QN`:

| placeholder | value |
|---|---|
| `{{unit_line}}` | the unit, its outputs on nodes `q` (and `qn`) |
| `{{load_lines}}` | the load copies, whose D pins hang on each output in turn |
| `{{output_nodes}}` | the output nodes, for `save` |
| `{{has_qn}}` | 1 when the cell has QN, so the control section reads it too |

Before the first job, every rendered bench deck must load each output of the unit with
`load_copies` copies of the cell, or the run stops naming the output. A `load_copies` below 1
is refused when the configuration is read.

A relative `.include` or `.lib FILE SECTION` in a cell netlist or a template is replaced by the
text it names, resolved against the folder of the file that holds the line, because the deck runs
in a run folder of its own. Absolute paths, such as the kit's model files, stay.

ngspice numbers the lines of a deck as they stand in it. When a failed run's log names a line
that came from a cell netlist, the failure message adds the netlist's file and line beside the
kept deck. The rendered deck is not changed for this, so the cache keys stay as they were.

## Cell netlists

A cell netlist is written into every bench deck, so before the first job `plan` and `run` read
it as ngspice would, with the text of every file its `.include` and `.lib` lines name, and stop
on anything that could change the bench. Every error names the cell, the corner, the file and
line, and the device where one is at fault.

- Outside a `.subckt` block a netlist may hold only comments and `.include` or `.lib` lines.
  A device there would join the bench's own circuit, and `.model`, `.param` and `.func` there
  would reach the bench's devices.
- Inside a block it may hold devices, `.param`, `.model` and `.func`, which ngspice keeps to the
  subcircuit. Every other dot line is refused, because ngspice applies `.options`, `.temp` and
  `.global` to the whole run even from inside a subcircuit, and it reads any dot line that
  starts with `.opt` as `.options`.
- An own cell (view `own`) must meet the device rules of `cells/README.md`.
- In a kit netlist (views `plain` and `extracted`) every subcircuit instance must name a
  subcircuit that the netlist or the corner's model files define, and may give only the
  parameters that subcircuit declares on its `.subckt` line or in the `.param` lines of its
  body, or `m`, ngspice's own multiplier. ngspice ignores any other parameter on an instance
  without a word, so `ww=0.64` would leave a device at the model's default width.

The cache key is the SHA-256 of the simulator set-up, the rendered deck and every file it
includes, so a changed model file, template, spinit or ngspice version reruns the jobs that use
it.

## Directives

Comment lines that start with `*@` tell the parser what to expect.

| directive | meaning |
|---|---|
| `*@ records N` | the run must echo exactly N records, and a cached result must hold N; every template states it |
| `*@ may_fail MEAS:FLAG ...` | the measure MEAS may find nothing, and only in a record whose capture flag FLAG is 0 |

## Records

Each step of a `.control` loop echoes one record, a line such as

    NS step=3 off_r=7.65e-11 tdq_r=4.4877e-10 cap_r=1

Keys are lower-case words. An empty value is a measure that found nothing. Capture flags are
named `cap_*` and are 0 or 1, decided by Q's level (and QN's, on a cell that has it) at a fixed
late time of the cycle under test, a measure that always exists. Timing measures are windowed to that cycle, because with a periodic
clock a missed capture can otherwise return the next cycle's edge.

The sweep times the D and CLK pins only where both cross their thresholds inside the window, and
echoes `pins_r` and `pins_f` (1 when they did) with CLK's highest level and D's level furthest
towards its new value. A supply at which the bench's drivers cannot switch the pins within the
period then reads as an undriven bench, not as a cell that kept its old value.

The ring deck's calibration echoes one record a try, with its window and a `found` flag. A try
whose window ends before the ring's third fall lists its failed crossings as measures that may
fail under that flag, and the next try runs ten times as long with a step limit ten times as
large. A ring that no try finds oscillating echoes its points as not run, which the stage-delay
reading takes as a ring without a clock. The capture deck of the lowest-supply search echoes one
record per tested clock edge, with the value due, Q's level just before the clock ramp and the
extremes of Q (and QN) over the judged stretch, so the reading can check every flag against the
levels.

A run fails when ngspice exits non-zero or is ended by a signal, prints an error other than a
listed measure's failure, echoes a garbled record, leaves an unlisted value empty, or echoes
another number of records than the template states. A failed run keeps its folder under
`build/failed/PID-stage-cell-corner-index` and is never cached. Its figures, and those of every job
that needs it, are marked failed in the reports, and the run exits 1 after writing them.

## Running ngspice

Each worker of each process has its own run folder, `build/run/PID-wN`, emptied before every run
and removed when the stage ends. Folders of processes that no longer run are removed by the next
run. ngspice runs as `ngspice -b -n deck.sp` in an environment of its own:

| variable | value |
|---|---|
| `PATH` | the caller's |
| `HOME` | the run folder, which holds no `.spiceinit` |
| `OMP_NUM_THREADS` | 1 |
| `SPICE_SCRIPTS` | `config/ngspice`, whose `spinit` replaces the installed one |

The output of `ngspice -v` and the bytes of that `spinit` go into every cache key. The log is read
through the descriptors that node-settle opened for the child, and `deck.sp` must still hold the
text written, so a result always comes from the process that ran its own deck. Each ngspice
carries a death signal tied to the thread that started it, so a run ended by any signal, SIGKILL
included, takes its simulators with it.

## Cache entries

An entry `build/cache/KEY.ns` starts with a header line

    NSCACHE 2 key=KEY records=N sha256=DIGEST

followed by the N records, whose SHA-256 is DIGEST. An entry is used only when the header names
its own file's key, the digest matches and N is the count that the deck states. Anything else
(an empty, cut or edited entry, or one in an older format) is named on stderr, run again and
replaced. Results are written under a temporary name and renamed.

Before the first job of a stage runs, the cache folder must take a probe file, so a cache that
cannot take results stops the run before ngspice starts, with the folder and the system's reason.
A fully cached stage needs no write. A result that cannot be stored later, for example on a full
disk, is named on stderr with the reason and used uncached.

## Hazards

- `$&vector` prints six significant digits. An offset that needs more is moved with
  `alter @source[pwl] = vector`, which keeps double precision, or rendered by the C++ side.
- In `.control`, `let x = a > b` redirects output to a file named `b`. Compare with `gt`.
- An `m=` on a subcircuit call reaches only devices inside that carry an `m=` of their own.
- ngspice runs at 27 C unless the deck sets `.temp`.
- A `reset` after `alterparam` reloads the whole circuit with its models, which costs 0.10 to
  0.17 s with the kit's models. `node-settle plan --count` counts each one as a model load. A
  source is moved without a reload by `alter` on its vector.
