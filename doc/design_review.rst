Design review
=============

The plan was reviewed twice before it was built. The first review (faults R1 to R11) showed
most of its failing cases with short ngspice runs of the kit's dfxtp_1 at tt, 1.8 V and 25 C.
The second (cases S1 to S4) worked from the plan and the specification without simulating.
Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A fault whose part is not built yet names that part, and the part stays on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A gain-4 driver for dfxtp_1's CLK (1.06 um of gate) or D (0.84 um) would be 0.27 um or
       0.21 um wide, below the kit's 0.42 um minimum, and the MSFF's D feeds a transmission gate
       with no gate width.
     - high
     - The gain is taken from input capacitance measured as charge over swing. A driver is the
       minimum legal inverter scaled up, and dummy minimum inverters on its output bring its load
       to four times its input capacitance. The driver power counted is the pin's share of the
       driver's load.
     - ``Sizing.*`` unit tests (sizes just below and above four minimum inverters, the power
       split against a hand calculation); the measured gain of every driver in ``reports/study_bench.md``.
   * - R2
     - A point that does not capture makes ngspice print "measure ... out of interval" and exit
       0, and with a periodic clock a missed capture read as the next cycle's edge (1234 ps).
     - high
     - Q's level at a fixed late time decides capture, every record carries a capture flag,
       timing measures are windowed to the cycle under test, and only the measures a template
       lists may fail, and only where the flag is 0.
     - ``Parser.*`` unit tests on a real ngspice log across dfxtp_1's capture cliff; the sweep
       records of every run.
   * - R3
     - The kit's ``mc`` section leaves out the model of ``sky130_fd_pr__special_nfet_01v8``, so
       dfxtp_1 stops with "unknown subckt".
     - high
     - Not built yet: Monte Carlo. Its deck will include that model file after the section, and
       the report will state that those four devices get no process variation.
     - ``part:monte_carlo`` on the pending list.
   * - R4
     - One search round per process paid 7 to 10 s of model load for a few 0.5 s transients.
     - high
     - A job is one whole search inside one process's ``.control`` loop, and the renderer
       includes the section's model files directly (about 1 s).
     - ``node-settle plan --count`` (model loads and transients per stage), printed in CI. The
       ring, sweep and refine jobs run 16, 24 and 20 transients. The input-capacitance job of each
       cell is the exception: one transient carrying every edge it measures, about 1 s of model
       load for 0.3 s of simulation, because the sweep cannot be rendered before its drivers are
       sized.
   * - R5
     - CI counted 51 to 76 minutes on 2 cores.
     - high
     - A counted budget, stage wall times printed by CI, and fault copies that rebuild only what
       their patch touches.
     - The wall-time lines of ``.ci/run``.
   * - R6
     - ``set rndseed`` left the first draw random and drew a new sample at every ``reset``.
     - high
     - Not built yet: Monte Carlo, with ``.option seed`` per sample.
     - ``part:monte_carlo`` on the pending list.
   * - R7
     - The release library takes over 3 hours on 2 cores.
     - medium
     - The cache makes every run resumable. The release run is not built yet.
     - ``Cache.*`` and ``Pool.*`` unit tests (a killed write leaves no result, a second run hits
       the cache); ``part:corner_ff`` and ``part:corner_ss`` on the pending list.
   * - R8
     - tau and playback break at the limits of numerical precision (a floor near 1e-22 s, offsets
       rounded to six digits by ``$&``).
     - high
     - Numbers are rendered with 17 significant digits. Not built yet: metastability, with
       coarse plus fine offsets, floor detection and playback inside the band.
     - ``Template.*`` unit tests (17 digits); ``part:metastability`` on the pending list.
   * - R9
     - At V_low about a third of the limiting cell's Monte Carlo samples would not capture.
     - high
     - Not built yet: the low-voltage point and Monte Carlo, with capture yield as a figure of its
       own.
     - ``part:low_voltage`` and ``part:monte_carlo`` on the pending list.
   * - R10
     - Without arcs on the SAFF's QN, OpenSTA reports no path to a register fed from QN.
     - medium
     - Not built yet: the SAFF cell and timed paths.
     - ``part:saff_cell`` and ``part:timed_paths`` on the pending list.
   * - R11
     - dfxtp_1's cell_rise and cell_fall differ by 1.5 % to 3.5 % at small loads, so a swap of the
       delays alone can pass the arcs check.
     - medium
     - Not built yet: the Liberty writer and the swapped-arc fault, which will swap delay and
       transition tables together.
     - ``part:fault_arc_swap`` on the pending list.
   * - S1
     - MTBF applies one tau, fitted with the clock high, to resolution time after the clock has
       fallen, where the slave resolves with its own tau. With T_clk 1 ns the plan counted 40
       e-folds where about 27 may hold.
     - high
     - Not built yet: metastability. Its description now asks for a tau per clock phase, the
       resolution time split at the falling edge, and one playback point across that edge.
     - ``part:mtbf_clock_phase`` on the pending list.
   * - S2
     - Liberty setup at minimum D-Q, paired with the delay table's early-data clock-to-Q,
       passes a pipeline of zero-slack stages whose third stage misses capture.
     - high
     - Not built yet: the Liberty writer. Its description now asks for setup written as
       minimum D-Q delay minus the delay table's clock-to-Q at the same clock slew and load, and
       a simulated chain of zero-slack stages.
     - ``part:liberty_setup`` on the pending list.
   * - S3
     - The direct setup bench, given the reported offset, measures back the offset it was given,
       so a setup reported twice too large passes.
     - high
     - The direct setup decks in ``benches/`` sweep a fixed range and search their own minimum
       D-Q delay for each data edge, and compare that offset with the reported setup.
     - The ``*_setup_*_err_ratio`` rows of ``signoff/node-settle.toml``, and its ``[[fault]]``
       that doubles the reported setup.
   * - S4
     - Monte Carlo with process variation alone keeps matched pairs identical, so the SAFF's
       offset, capture yield and setup sigma come out too good.
     - high
     - Not built yet: Monte Carlo. Its description now asks for the kit's per-device mismatch with
       process variation in every sample, and a test that two identical devices in one sample
       differ and that the draw survives ``reset``.
     - ``part:mc_mismatch`` on the pending list.
