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

The cache key is the SHA-256 of the rendered deck and of every file it includes, so a changed
model file or template reruns the jobs that use it.

## Directives

Comment lines that start with `*@` tell the parser what to expect.

| directive | meaning |
|---|---|
| `*@ records N` | the run must echo exactly N records |
| `*@ may_fail MEAS:FLAG ...` | the measure MEAS may find nothing, and only in a record whose capture flag FLAG is 0 |

## Records

Each step of a `.control` loop echoes one record, a line such as

    NS step=3 off_r=7.65e-11 tdq_r=4.4877e-10 cap_r=1

Keys are lower-case words. An empty value is a measure that found nothing. Capture flags are
named `cap_*` and are 0 or 1, decided by Q's level at a fixed late time of the cycle under test,
a measure that always exists. Timing measures are windowed to that cycle, because with a periodic
clock a missed capture can otherwise return the next cycle's edge.

A run fails when ngspice exits non-zero, prints an error other than a listed measure's failure,
echoes a garbled record, leaves an unlisted value empty, or echoes another number of records than
the template states. A failed run keeps its folder under `build/failed/` and is never cached.

## Hazards

- `$&vector` prints six significant digits. An offset that needs more is moved with
  `alter @source[pwl] = vector`, which keeps double precision, or rendered by the C++ side.
- In `.control`, `let x = a > b` redirects output to a file named `b`. Compare with `gt`.
- An `m=` on a subcircuit call reaches only devices inside that carry an `m=` of their own.
- ngspice runs at 27 C unless the deck sets `.temp`.
