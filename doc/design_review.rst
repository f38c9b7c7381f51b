Design review
=============

The plan was reviewed twice before it was built. The first review (faults R1 to R11) showed
most of its failing cases with short ngspice runs of the kit's dfxtp_1 at tt, 1.8 V and 25 C.
The second (cases S1 to S4) worked from the plan and the specification without simulating.
Row T5 comes from the review of the corners and the low-voltage point. Rows C1 to C12 are the
cases of the engine repairs that change the design, found by running the engine on bad input,
and rows E1 to E11 are faults that a review of the repair plan found before it was built, most
of them with short ngspice runs. Rows D1 to D5 come from the review of the SDFF and SAFF as built
through the study bench, found with runs of the bench's decks and with inputs to the checks.
Row T1 is the design review's fault of the input digest, and rows F1 to F16 come from the review
of the plan for the ff and ss corners, the release run, the input digest and the job graph,
found with short ngspice runs of the bench decks at ff and ss and with inputs to the planned
checks; each says whether its case was run or is reasoning only. Row F17 is a fault of the
search method that the release sign-off found after the corners were built. Rows P1 to P9 are the
repairs of faults that probes of the tool, run as a new user would, found with runs of the tool on
bad input; the rows give the failing case of each probe. Rows V1 to V9 come from the review of the
repair plan for the faults that change the design (P4, P6 and P7), made before it was built, with
short ngspice runs of the low-supply corners and of the gain run where a case needed a number.
Rows T2 to T4 are the design review's faults of the low-voltage point, and rows W1 to W10 come from
the review of the plan for the lowest-supply search, the bench away from 1.8 V and the comparison
with the study, made before they were built, with short ngspice runs where a case needed a number.
Row W11 was found by the CI sample's first run at V_low.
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
       lists may fail, and only where the flag is 0. On the SAFF, capture also needs QN to take
       the complement.
     - ``Parser.*`` unit tests on a real ngspice log across dfxtp_1's capture cliff;
       ``StudyBench.SdffDataAfterTheWindowComesBackNotCaptured`` (an ngspice run of the SDFF's
       sweep deck with rising data 120 ps after the clock); the sweep records of every run.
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
     - The bench takes a cell's outputs from its ``.subckt`` line, loads QN with four copies like
       Q and reports clock-to-QN and D-QN. Before the first job, every bench deck is checked to
       load each output of the unit with the configured number of copies. The Liberty arcs on QN
       and the path check are not built yet.
     - ``StudyBench.EveryOutputCarriesItsLoadCopies`` (the SAFF's refine deck without QN's
       copies fails the count), ``StudyBench.RefineReadsQnOfACellThatHasIt``; the
       ``saff_tcqn_*`` and ``saff_tdqn_*`` rows of ``signoff run``; ``part:liberty_writer`` and
       ``part:timed_paths`` on the pending list.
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
   * - T5
     - A ``spinit`` in ``$SPICE_SCRIPTS`` with ``option reltol=0.003`` moved the ring period from
       0.875405 ns to 0.875435 ns with the same deck and key. Pointing HOME elsewhere and ``-n``
       only keep ``.spiceinit`` out.
     - high
     - ngspice runs as ``ngspice -b -n`` in an environment of its own (PATH, HOME at the run
       folder, ``OMP_NUM_THREADS=1``, ``SPICE_SCRIPTS`` at ``config/ngspice``), and the output of
       ``ngspice -v``, the executable's bytes and our ``spinit``'s bytes go into every key.
     - ``Isolation.UserStartUpFilesDoNotReachNgspice`` (one deck with and without a
       ``~/.spiceinit`` setting ``reltol=0.01`` and a ``spinit`` setting ``reltol=0.003``, with a
       control run showing that the deck moves by more than 0.1 % when ``reltol`` reaches it),
       ``Isolation.SpinitBytesMoveTheKey``, ``Isolation.ExecutableBytesMoveTheKey``.
   * - C1
     - Two runs in one checkout shared ``build/run/wN``, and the plain dfxtp_1 key held the MSFF's
       input capacitances (D pin 3.631 fF instead of 1.089 fF).
     - high
     - Each worker of each process claims ``build/run/PID-wN`` with an exclusive lock and removes
       it when the stage ends. ngspice reads its deck on stdin and writes its log through
       descriptors that node-settle opened for it, so no other process can swap either.
     - ``Isolation.TwoRunsInOneCheckoutKeepTheirOwnResults`` (two processes released together on
       one run and cache folder; with folders named ``wN`` it fails),
       ``Isolation.RunFolderBelongsToTheProcess``.
   * - C2, C3
     - Cache entries were read back unchecked: a cut entry was accepted, an exponent edited in a
       refine entry reported 39.70 uW of stable power instead of 8.53 uW, and an empty entry
       blocked every later run without naming its file.
     - high
     - An entry carries a header with its key, its record count and the SHA-256 of its records.
       It is read only when the header names the file's key, the digest matches and the count is
       the deck's ``*@ records N``, which every template must state. Anything else is named on
       stderr as a miss, run again and replaced.
     - ``Cache.*`` (cut, edited, empty, renamed, old-format, garbled entries and counts one above
       and one below), ``Isolation.DamagedEntryRunsAgainAndIsReplaced``,
       ``Isolation.TemplateWithoutRecordCountFails``.
   * - C5
     - ``period_ns = -3`` ran three sizing decks first, a missing netlist was found after the ring
       stage, and ``plan --count`` accepted both.
     - medium
     - ``plan`` and ``run`` both load the configuration with its range checks and then plan every
       stage once with stand-in ratio, drivers and brackets and render every deck, so every check
       of the planners and templates fails before the first job, naming stage, corner and cell.
       The stand-in jobs are never run.
     - ``CheckPlan.*``, ``Config.SettingsOutOfRangeFail``, ``bad_input`` (the command on a
       negative period and a missing netlist leaves the cache folder unmade).
   * - C6
     - The model library path hard-coded ``sky130A``, so a configuration naming another kit read
       its header with sky130A's models.
     - medium
     - The models come from ``libs.tech/combined/sky130.lib.spice`` of the kit that ``[kit] pdk``
       names, beside the header's Liberty.
     - ``Config.HeaderAndModelsComeFromTheNamedKit`` (a second kit made of links),
       ``Config.UnknownKitFails`` (``nokit``).
   * - C7
     - A relative ``.include`` in a cell netlist was resolved against ``decks/``.
     - medium
     - Every relative include or ``.lib FILE SECTION`` in a netlist or template is replaced by the
       text it names, resolved against the folder of the file that holds the line. Decks stay
       independent of where the checkout lies.
     - ``Netlist.*``, ``Isolation.RelativeIncludeOfATemplateResolvesBesideIt``.
   * - C8
     - A read-only cache aborted the run after simulating, without the system's reason.
     - medium
     - Before the first run of a stage the cache folder must take a probe file, so the run stops
       before ngspice with the folder and the system's reason. A fully cached stage needs no
       write. A store that fails later is named with its reason and the result is used uncached.
     - ``Cache.FolderThatTakesNoResultsGivesTheReason``,
       ``Isolation.UnwritableCacheStopsBeforeNgspice``.
   * - C9
     - SIGKILL or SIGTERM of node-settle left its ngspice running, and a killed ngspice was
       reported as "code 137".
     - medium
     - Each ngspice is started with a death signal (SIGKILL) tied to the worker thread that waits
       for it, and stays in node-settle's process group so a terminal's interrupt reaches it. A
       child ended by a signal is reported by the signal's number and name.
     - ``Isolation.SigkillOfTheRunEndsItsNgspice``, ``Isolation.SigtermOfTheRunEndsItsNgspice``,
       ``Isolation.KilledNgspiceIsNamedBySignal``, ``bad_input`` (the command killed both ways).
   * - C10
     - At 0.5, 0.7 and 1.0 V the ring bisection found no sign change of t_rise - t_fall and ended
       the run without naming the corner.
     - high
     - The P/N ratio and the driver sizes are found once at the design point (tt, 1.8 V, 25 C),
       which must be a corner. Every other corner runs the ring at that ratio for its stage delay
       and measures its own pin capacitances. The gain check applies at the design point only.
       Errors name stage, corner and cell.
     - ``StageDelay.RunsAtTheRatioBelowOneVolt`` (the ring at 1.8, 1.0, 0.7 and 0.5 V),
       ``CountStages.OtherCornerRunsTheRingAtTheRatio``, ``GainCheck.OnlyAtTheDesignPoint``.
   * - C11
     - ``plan --count`` printed one model load for the ring job, which reloads the circuit at each
       of its 15 bisection points.
     - low
     - Each reset counts as a model load, so the ring job counts 16 and a cold run 25.
     - ``Ring.ModelLoadCountMatchesTheLog`` (ngspice's ``Circuit:`` lines against the count),
       ``CountStages.OnlyTheRingTemplateResets``.
   * - C12
     - A corner at 150 C was accepted silently.
     - low
     - A corner outside -40 to 125 C prints a warning that names it. The flag in reports and
       Liberty is not built yet.
     - ``Config.TemperatureOutsideTheModelsWarns`` (-40.1, 125.1 and 150 C warn, -40 and 125 C
       do not), ``bad_input``; ``part:temperature_flag`` on the pending list.
   * - E1
     - Processes in two containers sharing a checkout can both be PID 1, so folders named by PID
       alone are not one process's own, and ngspice opening ``deck.sp`` by name could simulate
       the other run's deck.
     - high
     - Folders are claimed with an exclusive lock, a held folder is an error, and the sweep of
       stale folders removes only those whose lock it can take. The deck goes to ngspice on
       stdin.
     - ``Isolation.HeldFolderOfAnotherProcessStays``,
       ``Isolation.RunFolderHeldByAnotherProcessIsAnError``.
   * - E2
     - ngspice follows ``.incl`` and ``.LIB '...' TT``, which a key walker that knows only
       ``.include`` and ``.lib`` skips, so an edit to such a file would not move the key.
     - high
     - One reader serves the key walker and the inlining: keywords in any case, every keyword
       that begins with ``.inc``, quoted or bare paths, trailing comments, sections in any case.
       An include line that names no file fails the job.
     - ``Isolation.KeyFollowsEveryIncludeForm``.
   * - E3
     - Keys are made before a stage runs, so a model file changed between the key and ngspice's
       reading of it would store a result under the old bytes' key.
     - medium
     - Each reached file's device, inode, size, mtime and ctime are kept with its digest and
       stamped again after the run. A changed file fails the job, which is not stored.
     - ``Isolation.FileChangedDuringTheRunIsNotKept``, ``Isolation.ChangedStampIsSeen``.
   * - E4
     - ``ngspice -v`` prints the same text for two builds of version 45, and a missing ``spinit``
       is only a note, after which a run went on in another mode.
     - medium
     - The executable's bytes go into the key, a missing ``spinit`` stops the run before its
       first job, and a log that says the start-up file was not found fails. Our ``spinit`` holds
       the kit's own two settings (``ngbehavior=hsa``, ``ng_nomodcheck``); a full run with and
       without them gave identical figures.
     - ``Isolation.ExecutableBytesMoveTheKey``, ``Isolation.SpinitBytesMoveTheKey``.
   * - E5
     - The death signal follows the thread that forked, and a wrapper script in ngspice's place
       starts the simulator as its own child, which no death signal reaches.
     - medium
     - The thread that forks is the worker that waits for that child. A non-ELF ``ngspice`` is
       refused. argv and environment are built before fork, every descriptor is close-on-exec,
       and a failed exec is reported through a close-on-exec pipe.
     - ``Isolation.ScriptInPlaceOfNgspiceIsRefused``, ``Isolation.Sig*OfTheRunEndsItsNgspice``.
   * - E6
     - Every ``reset`` reloads the circuit, not only one after ``alterparam``.
     - low
     - A job counts one load and one more for each reset it runs. Only the ring template resets.
     - ``CountStages.OnlyTheRingTemplateResets``, ``Ring.ModelLoadCountMatchesTheLog``.
   * - E7
     - With corners that leave out tt, 1.8 V, 25 C the gain check never ran, a corner named
       otherwise at that point was not seen as the design point, and two corners at one point put
       one key twice in one stage.
     - medium
     - The design point is fixed in the code and matched by process, supply and temperature; the
       corners must include it, two corners may not share a point, and jobs of one key run once.
     - ``Config.CornersWithoutTheDesignPointFail``, ``Config.DesignPointUnderAnotherName``,
       ``Config.TwoCornersAtOnePointFail``, ``Isolation.IdenticalJobsRunOnce``.
   * - E8
     - A check that needs a measured figure passes with stand-in values, and a stand-in at a
       bracket end could trip a width limit that the real ratio meets.
     - medium
     - The stand-in ratio is the middle of the configured bracket, whose ends are checked against
       the kit's widths. Checks that need figures stay at their stage and name its corner and
       cell.
     - ``CheckPlan.TheProjectConfigurationPasses``.
   * - E9
     - A read error other than damage (EMFILE, EIO) was not named with its reason, and in a
       read-only shared cache one bad entry stops the run.
     - low
     - Read errors are named with the system's reason and run again. A read-only cache with a bad
       entry stops before simulating, by the policy of C8. No layered cache was built.
     - ``Cache.*``; the layered cache is not built.
   * - E10
     - After inlining, ngspice names the deck's line instead of the included file's.
     - low
     - At first none: the inlined text is preceded by a comment holding the original include
       line, and a failed run keeps its whole deck under ``build/failed``. Absolute paths would
       tie decks and keys to the checkout's place. The message now also names the netlist's file
       and line (P8).
     - ``Netlist.RelativeIncludesAreWrittenIn``; P8's tests.
   * - E11
     - The key joined its parts without framing or a scheme version, so a change in what a record
       means kept old entries.
     - low
     - The key hashes length-framed fields behind a scheme name, raised when what a record means
       changes. A fresh run is held to its record count before it is used or stored.
     - ``Cache.SetupTagMovesTheKey``, ``Parser.*``.
   * - D1
     - On the SDFF, rising data at the reported setup (-35.7 ps, D's pin 35.6 ps after CLK's) over
       a stored 1 takes Q down to 0.06 V for 88 ps, because the second stage pulls ``y`` down from
       the clock edge until the late data discharges ``x``. The search's test edges always change
       the stored value, so it never sees this.
     - high
     - The refine deck repeats each data edge at its setup offset over an equal stored value and
       reports each output's furthest level. A move past half the supply is a finding of the
       report, and the direct timing runs measure the same levels again. A setup that keeps a
       repeated value clean is not built yet.
     - ``StudyBench.RefineFromRealRun`` (the MSFF holds within 10 %),
       ``StudyReport.HeldGlitchPastHalfTheSupplyIsAFinding``; the ``*_held_*`` rows of
       ``signoff run``; ``part:held_data_setup`` on the pending list.
   * - D2
     - PDP, EDP and the clock-to-Q ranking took Q's delays alone, while the SAFF's QN is slower
       (D-QN 246.8 ps against D-Q 225.5 ps for falling data), so its PDP read 7.20 fJ instead of
       7.88 fJ and it ranked first where it is last of the own cells.
     - medium
     - PDP and EDP take the worst D-to-output delay and the ranking the worst clock-to-output
       delay over both edges and both outputs.
     - ``StudyBench.PdpTakesTheSlowerOfQAndQn``, ``Ranking.QnCountsInClockToQOfACellThatHasIt``.
   * - D3
     - The output-load check passed a deck whose unit had Q and QN swapped, load copies on the
       unit's clock or supply, or a copy's output shorted onto QN.
     - low
     - The unit must read exactly as ``unit_line`` writes it, every copy must be clocked by
       ``clk_load`` and fed from ``vpwr_load``, and no copy may drive a node of the bench.
     - ``StudyBench.EveryOutputCarriesItsLoadCopies``.
   * - D4
     - The ranking rounded halves away from zero while the report prints the binary value, so
       3.65 and 3.6 (both printed 3.6) were ranked apart.
     - low
     - Ties are decided on the printed text.
     - ``Ranking.ValuesThatPrintAlikeTie``.
   * - D5
     - The direct setup search named its early end "latest" and did not check its late end, where
       a minimum at the last point with every point captured would be taken as found.
     - low
     - The message names the earliest data, and a minimum at the latest data with every point
       captured fails.
     - ``setup_search_ends`` (an ideal flop on RC-delayed clock or data, one case for each end).
   * - T1
     - CI cannot recompute a digest of cache keys on a clean clone: later decks hold earlier
       results (the refine deck carries the sweep's brackets), so the release plan's keys exist
       only after the release has run, and an edit to the arithmetic that turns records into
       figures changes no deck.
     - high
     - The release report records a digest of its inputs, computed from the tree without the
       cache: the configuration files, the templates and sources that git tracks (``decks/``,
       ``src/``, ``CMakeLists.txt``, ``Makefile``), the cell netlists, the kit header, the model
       library and every model file each corner's section reaches, the ngspice set-up tag, and
       the compiler with the build type. ``make test`` recomputes it and fails when it differs.
     - ``Digest.*`` (a changed netlist, template, source, configuration or nested model file
       changes it, a changed report does not, a copy elsewhere gives the same digest, a missing
       netlist or model file fails); ``check_digest`` (missing, doubled, garbled and stale lines,
       a failing command); the ``digest`` stage of every CI run.
   * - F1
     - Run: the ring's balance and sign-flip rows judge the bisection, which exists only at tt.
       At the committed ratio the balance error ratio is 4.24 at ff and 1.93 at ss, and at ff
       the sign never changes between 0.9 and 1.1 times the ratio, so the release sign-off
       would fail on a correct tree.
     - high
     - ``ring_balance`` and ``ring_sign_flip`` hold at ``tt_025C_1v80`` only, with the reason;
       stage delay and slew hold at every corner against that corner's reported figures.
     - The release sign-off's ring rows (``signoff run signoff/node-settle-release.toml``).
   * - F2
     - Run: a cell that does not capture at one corner has no figures there, and the plain
       name's selector then names an undefined parameter, which ngspice refuses at parse time,
       so that cell's direct runs fail at every corner, tt included.
     - medium
     - None yet. At 1.8 V every cell captures at tt, ff and ss (the release run), so no direct
       run meets it; the low-voltage corners will, and the direct run at a corner where a cell
       does not capture must then confirm the finding. The name is left undefined rather than
       given a stand-in value, so the failure names the corner.
     - ``part:low_voltage`` on the pending list.
   * - F3
     - Run: a sign-off corner without its flag read tt's figures, and at ff six of ten
       ``msff_timing`` rows passed with them; so did a corner added only to the sign-off
       configuration, two flags on one corner, and a release sign-off after ``make test`` had
       rewritten the reported values with tt alone.
     - medium
     - One number, ``corner_code`` (process digit, supply in mV, temperature in K), picks the
       corner; the design point's is the default, which the locked tt corner cannot set. The
       reported values stop every direct run whose code names no corner they hold. A unit test
       reads both release configurations: every corner but the design point has its code, with
       the value node-settle computes, and no sign-off corner lacks one.
     - ``StudyReport.EachCornerCodeReadsItsOwnCornersValues`` (each code reads its own corner's
       values in ngspice, an unknown code stops the run),
       ``StudyReport.CornerCodesOfTheReleaseSignOffMatchTheConfiguration``.
   * - F4
     - Run: a corner named ``ff_025C_1v80`` with process ss was accepted, and every figure,
       ranking and selector would have labelled ss as ff.
     - medium
     - A corner's name must be the kit's name of its process, temperature and supply
       (``ss_025C_1v80``, ``ss_n40C_1v44``); a temperature off whole degrees or a supply off the
       10 mV grid has no such name and fails.
     - ``Config.CornerNameMustBeTheKits`` (wrong process, temperature, supply, a half step),
       ``Config.KitCornerNames``.
   * - F5
     - Run in part: under a swap of the ff and ss sections, the power, gain and held rows pass at
       ff (another corner's figures lie within their tolerance), and the timing runs at ss stop
       at the reported offset, which signoff counts as no catch.
     - medium
     - The planted fault ``ff_ss_swapped`` names ``spec:ring_stage_delay``: ss's 105 ps reported
       as ff's against 77 ps simulated.
     - The faults check of the release sign-off.
   * - F6
     - Reasoning, with ratios run: the release sign-off includes ``setup_doubled``, whose copy
       ran the CI configuration and held tt's figures only, so its setup rows at ff and ss would
       fail whatever the patch did; and its patch no longer matched the writer.
     - medium
     - node-settle names the configuration that wrote the reported values in
       ``build/study_bench/config``, and the fault's build runs that one again (from the copy's
       cache); the patch was made again against the writer that reports every corner.
     - The faults check of both sign-offs.
   * - F7
     - Run on a model of the digest: a ``kit.cpp.orig`` that ``patch`` left beside the source
       changed the digest while ``git status`` showed nothing, so a release made in that tree
       would fail every CI run.
     - medium
     - The templates and sources are the files git tracks, their bytes read from the tree. Kit
       files keep absolute paths: CI and the release run on machines of one image with the kit
       under one ``$PDK_ROOT``, so this is left as it is.
     - ``Digest.FilesGitDoesNotTrackLeaveIt``, ``Digest.OutsideAGitCheckoutItFails``.
   * - F8
     - Reasoning: the digest describes the tree and not the binary or the run. A source or
       template edited and committed during a long release, or a run of a binary built before an
       edit, gives a report whose digest CI accepts.
     - high
     - The run takes the digest before its first job and again after its last, and writes no
       report when they differ. The build writes the digest of the sources it compiles into the
       binary (``cmake/source_digest.cmake``), and a run refuses a binary whose sources differ
       from the tree's.
     - ``Digest.ThisBinaryWasBuiltFromTheTreesSources``, ``Digest.SourcesDigestFollowsSourcesAlone``;
       a run after a one-line edit of ``src/fit/printed.cpp`` without a rebuild was refused, and
       a release run during which sources were edited and committed ended with the two digests
       named and no report. Neither run is an automated test.
   * - F9
     - Reasoning: the Makefile's build type, the compiler and the libraries ngspice loads are not
       inputs, while each can move the last digits of a figure.
     - low
     - The Makefile is an input, and so are the compiler's version and the build type, as the
       binary that computes the digest was built. ngspice's shared libraries are not (its
       executable's bytes are).
     - ``Digest.EveryInputChangesIt`` (the Makefile).
   * - F10
     - Run: tied names print in the order given, so a comparison of order texts would see a
       change that is not there; and at one decimal 233.149 and 233.151 print as an order.
     - medium
     - A change is a pair of cells whose relation (less, tie, greater) differs, so the order of
       tied names is no change. Ties stay decided on the printed text (D4): the report calls two
       values an order exactly when it prints them apart.
     - ``Ranking.ATieIsAChangeAndItsOrderIsNot``,
       ``Ranking.OrderChangesFindSwapsWhicheverOrderTheEntriesCome``.
   * - F11
     - Reasoning: the ranking had no rule for a cell that did not capture at one corner, so a
       comparison could see three names against four.
     - medium
     - Each ranking leaves such a cell out and names it; the comparison takes the cells ranked
       at both corners and names the others.
     - ``Ranking.CellsRankedAtOneCornerOnlyAreNotCompared``,
       ``Ranking.CornerSectionSaysWhereTheOrderChanges``.
   * - F12
     - Run: ``release: JOBS ?= 8`` under the file's ``JOBS ?= 2`` ran the release on 2 workers.
     - low
     - ``release: JOBS = 8``; a ``JOBS`` on the command line still wins.
     - ``make_release``.
   * - F13
     - Reasoning: the stages' "CPU seconds" were the summed wall time of their runs, and a
       resumed run reports only its own part.
     - low
     - A stage reports busy seconds (the wall time of its runs, summed), the run the CPU time of
       its ngspice processes; the report says when results came from the cache and that the
       times are the run's alone. The cost behind cached results is not kept.
     - The header of ``reports/release/study_bench.md``.
   * - F14
     - Run: the direct setup search stopped its coarse sweep at -100 ps, and the SDFF's falling
       data at ss had its least D-Q delay at -87.6 ps, 2.4 ps inside the end.
     - low
     - The coarse sweep runs 25 points, to -160 ps, beyond node-settle's own sweep.
     - ``setup_search_ends``; the SDFF's setup rows of the release sign-off.
   * - F15
     - Reasoning: with the job graph, results arrive in the order jobs finish, so anything
       gathered in that order would move report lines from run to run.
     - low
     - Each task writes into the slot of its corner and cell, fixed when the graph is made, and
       the writers walk the configuration's order.
     - Run: the reports of ``scripts/bench-release.sh`` at commits 79e5f8e and ecab189 at -j 1,
       2, 4 and 8, each from a cold cache, compared with diff: at each commit they differ only in
       the line naming the run.
   * - F16
     - Run: at ff, tt's power, gains and held levels pass their rows, so a writer that put the
       design point's power in the ff slot would be signed off.
     - medium
     - A unit test writes a study whose every figure differs by corner and reads each plain name
       in ngspice under each corner's code.
     - ``StudyReport.EachCornerCodeReadsItsOwnCornersValues``.
   * - F17
     - Run: ``signoff run signoff/node-settle-release.toml`` at commit 79c3d86 failed
       ``saff_setup_fall`` at ss_025C_1v80 with an error ratio of 1.755: the SAFF's falling data
       has a valley so flat there (D-Q 0.03 ps above its least 2.5 ps away) that the golden
       section's noise at its 20 ps step limit put its best 10 ps from the least D-Q delay.
       Round 1 (5 points, 2.5 ps apart) and round 2 (3 points, 1.5 ps apart) keep their vertex
       within their points, so both ended at their last point and the reported setup, -16.8 ps,
       was 3.5 ps from the sign-off's -20.3 ps. At ff the same search also ended at its last
       point (ratio 0.79).
     - high
     - Round 1 spans 20 ps (5 points, 5 ps apart) and moves to its least point, so a point near
       the capture cliff cannot pull it as a least-squares parabola over 20 ps did (the plain
       dfxtp_1's rising data at tt, whose point 10 ps late sat 101 ps above the least); round 2
       fits a parabola to 5 points 2.5 ps apart: 15 ps of reach in all. A last vertex at the
       first or last point of its round gives no setup: the job fails and names the edge. With
       the new rounds the release run gives the SAFF's falling-data setup as -19.6 ps at ss and
       -10.6 ps at ff.
     - ``StudyBench.RefineLastVertexAtTheEndOfItsRoundGivesNoSetup`` (a minimum 14.5 ps and
       15.5 ps from the golden-section best, on both sides),
       ``Parabola.ReplayOfRoundThatDoesNotFitTakesItsLeastPoint``; the release run and its
       sign-off (``reports/release/study_bench.md`` names the run).
   * - P1
     - Run: in a copy of the MSFF netlist, ``w=0.64`` on the clock inverter's PMOS written
       ``ww=0.64`` ran with exit 0. ngspice ignores an undeclared parameter on a subcircuit
       instance without a warning, so the device took the model's default width, the CLK pin moved
       from 1.329 fF to 1.706 fF and every figure moved. ``foo=3`` on a device line was accepted as
       well. The cell rules that catch both ran only in the unit tests.
     - high
     - ``plan`` and ``run`` apply the cell rules to every netlist of view ``own``, its included
       text too, before the first job, naming file, line, device, cell and corner. In a kit
       netlist (views ``plain`` and ``extracted``) every instance must name a subcircuit that the
       netlist or the corner's model files define and give only the parameters declared on that
       subcircuit's ``.subckt`` line or in its body's ``.param`` lines, or ``m``, which ngspice
       applies undeclared. The check adds about 40 ms to ``plan --count``.
     - ``NetlistPlan.MistypedWidthOnAnOwnCellFails``,
       ``NetlistPlan.UnknownParameterOnAnOwnCellFails``,
       ``NetlistPlan.UnknownParameterOnAKitCellFails``,
       ``NetlistPlan.IncludedPartOfAnOwnCellFollowsTheRules``, ``InstanceParameters.*``, and the
       ``ww``, ``foo`` and kit cases of ``bad_input`` (``tests/cases/msff_ww.spice``,
       ``msff_foo.spice``, ``kit_dfxtp_foo.spice``).
   * - P2
     - Run: a line ``.options reltol=0.05`` above the ``.subckt`` of a cell netlist reached every
       bench deck, and 25 of 26 figures changed with exit 0. Short ngspice runs showed that
       ``.options``, ``.temp`` and ``.global`` inside a subcircuit also act on the whole run, and
       that any line starting ``.opt`` is read as ``.options``.
     - high
     - A cell netlist and all the text it includes may hold, outside its blocks, only comments and
       ``.include`` or ``.lib`` lines, and inside a block only devices, ``.param``, ``.model`` and
       ``.func``, which stay local to the subcircuit. Any other line fails before the first job
       with file and line, in every view, and keywords must match exactly.
     - ``NetlistPlan.OptionsAboveTheSubcktFails``, ``NetlistStatements.*``, and the ``.options``
       case of ``bad_input`` for ``plan`` and ``run`` (``tests/cases/msff_options.spice``).
   * - P3
     - Run: a corner ``ll_025C_1v80`` (the kit has ``ll``) passed ``plan --count``, simulated
       for 80 s, rewrote ``reports/study_bench.md`` and ``.csv``, and only then failed on "process
       ll has no corner code", leaving ``reported.spice`` and ``config`` of the previous run
       beside reports of the new one.
     - high
     - ``check_plan`` checks every corner's code before any job and names the corner and the file
       that holds it; ``ll`` keeps no code. The reports, ``reported.spice`` and ``config`` are
       rendered first, then every temporary is written before the first rename, so a failure
       before the renames changes none of them. Renames are not atomic as a group, so a failed
       rename names the files already replaced.
     - ``CheckPlan.ProcessWithoutACornerCodeFailsBeforeAnyJob``,
       ``CheckPlan.CornerWithoutACodeNamesTheFileThatHoldsIt``,
       ``StudyReport.SetWriteLeavesEveryOldFileWhenTheLastTextFailsToRender``,
       ``StudyReport.SetWriteLeavesEveryOldFileWhenATemporaryCannotBeMade``,
       ``StudyReport.SetWriteNamesTheFilesReplacedBeforeAFailedRename``, and the ``ll`` cases of
       ``bad_input`` (refused by ``plan`` and by ``run`` before ngspice, outputs unchanged).
   * - P4
     - Run: a corner at tt and 0.5 V beside the design point, with the MSFF alone, failed two
       jobs, the sweep on measures ``td_r`` and ``tc_r`` ("failed and may not fail") and the
       corner's pin capacitance ("the charge window did not settle"), so no report was written
       and the design point's figures were lost.
     - high
     - The sweep times the D and CLK pins only where both cross their thresholds inside the
       window and echoes whether they did, so an undriven point reads as not captured. A cell
       that captures at no offset of its sweep is decided when the sweep is read and is a finding
       (corner, cell, data edge, Q's levels) that runs nothing more at that corner, its pin
       capacitance included. A failed job no longer stops the report: every figure it withholds,
       its own and those of every job that needs it, is marked failed with the failed job and its
       kept deck named, and the run exits 1 after writing. A run whose only misses are findings
       exits 0.
     - ``partial_report`` (``tests/scripts/test_partial_report.sh``: the MSFF at 0.5 V exits 0
       with its finding beside the design point's figures; a plain-view cell whose device lacks a
       node, ``tests/cases/broken_device_cell.spice``, fails its sizing, and the run exits 1 with
       the MSFF reported and the kept deck named),
       ``StudyReport.FiguresOfAFailedJobAreMarkedAndNeverWritten``,
       ``StudyBench.SweepWithMissingKeyFails``; the sweep fixtures recorded again at tt hold every
       earlier value unchanged.
   * - P5
     - Run: ``load_copies = 0`` was accepted, and the report said "0 load copies on each output"
       inside the sentence "The method is the study's". Input: ``load_copies = 4294967297`` loaded
       as 1 and 4294967296 as 0.
     - medium
     - ``load_copies`` below 1 fails when the configuration is read, naming the file and
       ``[bench]``, and an integer setting outside the range of ``int`` is refused. The method
       sentence names each departure from the study's settings with both values (drivers' gain
       other than 4, load copies other than 4, a period other than 3 ns, a ring other than five
       stages each loaded by four inverters), and the ring sentence prints the configured counts.
       With the study's settings the text is unchanged.
     - ``Config.LoadCopiesBelowOneFail`` (0 and -1 refused, 1 accepted),
       ``Config.GarbledLoadCopiesFail``,
       ``StudyReport.MethodNamesEachDepartureFromTheStudysSettings``,
       ``StudyReport.MethodWithTheStudysSettingsIsTheStudys``, and the ``load_copies`` cases of
       ``bad_input``.
   * - P6
     - Run: the case cell ``tests/cases/heavy_clock.spice`` (the MSFF with its clock driving the
       true phase of every transmission gate, CLK pin 11.74 fF or 5.8 times dfxtp_1's 2.035 fF)
       measured a CLK driver gain of 4.324 in the refine deck at commit 5c6ac50, and the run exited
       3 after writing every figure. Sizing takes the pin's charge with D held under an ideal ramp
       (11.35 fF with D low, 12.12 fF with D high), while the bench measures the clock edge at
       which the cell captures a 1 over a stored 0, where the pin took 12.71 fF. Nothing
       corrected the driver.
     - high
     - A gain stage at the design point runs each cell's drivers through the bench's own circuit
       and the refine deck's first power run (``decks/driver_gain.sp``), one transient a round,
       before any sweep. A pin more than half the tolerance (2.5 %) off 4 is sized again for the
       load its measured gain implies (gain x scale x Cmin, less the dummies), a pin within keeps
       its driver, and a cell whose last round, ``bench.gain_rounds`` (3 unless set), leaves a pin
       outside the tolerance itself fails naming cell, pin and gain, while the other cells go on.
       The case cell's CLK driver went from scale 1.249 (4.331) to 1.352 (4.006) in round 2, and
       the refine deck then measured 4.003. The project's cells meet the gain in round 1 and keep
       their decks and figures. The stage's D gains equal the refine deck's to six digits and its
       CLK gains lie within 0.16 % of them, because the refine deck's data source keeps
       breakpoints at the evaluated offsets through its power runs (see V6).
     - ``GainStage.HeavyClockCellReachesTheGainInTheSecondRound``,
       ``GainStage.ACellPastItsRoundsFailsNamingCellPinAndGain`` (one round allowed),
       ``GainStage.AMissInTheLastRoundNamesEachPinAndItsGain``,
       ``GainStage.RoundsAimAtHalfTheToleranceAndTheLastRoundHoldsTheLimit``,
       ``GainRound.MeasuredLoadAgainstHandCalculation``,
       ``GainRound.PinJustOutsideIsSizedAgainAndPinJustInsideKeepsItsDriver`` (CLK and D in both
       orders), ``DriverGain.DeckHoldsTheRefineDecksCircuitAndMeasures``,
       ``Config.GainRoundsDefaultsToThreeAndTakesAnIntegerOfAtLeastOne``; the CI run's gain stage.
   * - P7
     - Run: a cache entry of the sizing job of ``node_settle__msff_1`` at tt_025C_1v80, with one
       CLK fall charge edited from 1.32967 fF to 1.62967 fF and its digest recomputed, passed the
       cache's checks, and every later run of the CI sample failed with "the charge window did not
       settle", naming no cache entry and keeping no deck. A fresh result that parsed but that its
       reader refused kept no deck either and was stored, so the next run read it back as a hit.
     - medium
     - A cached entry whose records the task's reader refuses is a miss. Its file and the
       reader's error are named on stderr, the task runs again, and the new result replaces the
       entry. Tasks of that key planned meanwhile wait for the run and do not read the entry. A
       fresh result is stored only after every task it serves has taken it, and a task that
       refuses it fails with the deck and log kept under ``build/failed``. A rerun counts as a
       run in the progress line and the stage statistics. A refused entry in a cache that takes
       no results stops the run before ngspice, by the policy of C8.
     - ``Graph.RefusedCacheEntryIsNamedRunAgainAndReplaced`` (two tasks of one key),
       ``Graph.FreshResultTheReaderRefusesKeepsItsDeckAndIsNotCached``,
       ``Graph.GoodHitStaysAHitBesideARefusedOne``,
       ``Graph.RefusedEntryInACacheThatTakesNoResultsStopsBeforeNgspice``,
       ``Graph.AFailureStopsOnlyTheTasksThatNeedIt``; the CI sample run from a copy of a full
       cache with the edited entry, which ran that one job again and wrote back the entry's
       original bytes.
   * - P8
     - Run: a missing node on a device line of a cell netlist made ngspice report "line no. 36
       from file (null)", a line of the rendered deck (E10). ngspice counts the deck's physical
       lines, names a statement by its first line, and prints two more forms that name no file
       ("Error on line N or its substitute:", which printed 1 for a card of an included file, and
       "Netlist line no. N:", which printed a line of a model file).
     - low
     - Each job carries the file and line of every line of the netlist text it writes into the
       deck. When a failed run's log names a deck line that came from a netlist, the message adds
       "deck line N is FILE line M: TEXT". The two forms that name no file are mapped only when
       the deck line holds the device or undefined name that ngspice prints below them. The
       rendered deck is unchanged, so no cache key moved.
     - ``NetlistErrors.MissingNodeNamesTheNetlistLine``,
       ``NetlistErrors.MissingNodeOnAKitCellNamesTheNetlistLine``, ``ErrorLines.*``,
       ``Statements.OriginsFollowIncludesAndSections``.
   * - P9
     - Reasoning, confirmed by a test: every report writer used the temporary name ``path.tmp``
       with no lock, so two runs writing one folder could take over each other's temporary, and
       a failed rename left the temporary behind.
     - medium
     - Each temporary is named by host, process and a serial, created with ``O_EXCL`` and removed
       on failure. No lock is taken, so two runs that finish at once still leave whole files that
       may come from different runs.
     - ``StudyReport.WritersOfOnePathGetTheirOwnTemporaries``,
       ``StudyReport.FailedWriteRemovesItsTemporary``,
       ``StudyReport.TwoWritersOfOneFileEachWriteAWholeText``.
   * - V1
     - Run: at 0.5 V and at 0.7 V the corner's pin-capacitance job of the MSFF failed ("the
       charge window did not settle"; at 0.7 V CLK read 0.826 and 0.777 fF rising and falling),
       so under the plan the issue's own case would still exit non-zero. With a 30 ns period the
       same deck settles within 0.25 %, so the cause is the 3 ns window, not leakage.
     - high
     - The corner's pin-capacitance job waits for the sweep and runs only where the cell
       captured, because the refine is its only reader.
     - ``partial_report`` (the 0.5 V case exits 0).
   * - V2
     - Run: at 0.5 V the bench's drivers never switched the pins (CLK at most 1.2 mV, D at most
       4.5 mV against 250 mV), at 0.7 V CLK reached 30 mV against 350 mV, and at 0.9 V CLK
       reached 0.187 V inside the window against 0.45 V. The planned finding would have said that
       the MSFF "kept the stored 0", blaming the cell for a bench that never clocked it.
     - high
     - Each sweep point echoes CLK's highest level and D's level furthest towards its new value.
       A sweep with no point whose pins crossed says that the bench did not drive the cell at
       this supply and period, with both levels against their thresholds, and names no cell
       behaviour. The lowest-supply search of the next issue must read it as a bench limit.
     - ``StudyBench.NoCaptureWithUndrivenPinsBlamesTheBench`` (both orders of the points, and a
       sweep with one driven point), ``partial_report``.
   * - V3
     - Run: ``reported.spice`` wrote each plain name as a conditional over every corner, and
       ngspice evaluates both sides of every conditional. A corner that lacks a name (a cell that
       did not capture, or a failed job) then stopped every direct run at every corner with
       "Undefined parameter".
     - high
     - Each plain name is chosen only among the corners that hold it, and a corner that lacks any
       name stops a direct run that selects it, naming what it lacks, so no other corner's figure
       takes the place of a missing one. The codes are compared in the parameter expressions,
       because a control-language copy of the code read back 2e-9 off. Every direct run at such a
       corner stops, for every cell, because ``reported.spice`` does not know which names a deck
       reads.
     - ``partial_report`` (ngspice reads the design point's figure and stops at the 0.5 V code),
       ``StudyReport.FiguresOfAFailedJobAreMarkedAndNeverWritten``.
   * - V4
     - Reasoning: every writer and ``gain_misses`` took ``captured`` to mean that the figures
       are valid. Had capture been set when the sweep was read, a refine that then failed would
       have printed its default figures (setup 0.0 ps) and written them to ``reported.spice``.
     - medium
     - ``captured`` is set only when the refine's figures are read. A finding and a failure are
       held apart from it, and every table shows "failed" or "not run" where a figure is missing.
     - ``StudyReport.FiguresOfAFailedJobAreMarkedAndNeverWritten``.
   * - V5
     - Reasoning: a job not run does not say which needed job failed, a planning failure keeps no
       deck, and a reader's refusal kept none.
     - medium
     - Each missing figure follows the jobs it needs back to the job that failed and names that
       job and its kept deck. A refused fresh result keeps its deck (P7). A planning failure has
       no deck, and the report says that it kept none.
     - ``partial_report`` (a sizing failure named from the sweep and refine it blocked).
   * - V6
     - Run: the same bench circuit with only the corners of a zero-valued data source moved gave
       CLK gains of 3.99945, 3.99870 and 4.00128, and the gain stage's deck reads CLK up to 0.16 %
       from the refine deck (P6). A pin that the rounds accepted at 4.199 could read 4.201 in the
       refine and fail the run.
     - low
     - The rounds aim at half the tolerance, and only the last round accepts a pin between half
       and the whole tolerance. The refine's gain is still judged against the whole tolerance.
     - ``GainStage.RoundsAimAtHalfTheToleranceAndTheLastRoundHoldsTheLimit``.
   * - V7
     - Worked calculation: after a correction the driver's power share still uses the sizing
       deck's pin capacitance. With Cmin 2.35 fF, a D pin of 1.0 fF in the sizing deck and 2.0 fF
       in the bench, and 4 dummies, the share used is 9.6 % against 17.5 %, so the counted D
       driver power is 45 % low, about 1.8 % of the total. The direct runs use the same formula.
     - medium
     - Not built yet: the share of a driver sized again is to come from the load the bench
       measured, in the report and in the direct runs. No cell of the sample or the release is
       sized again, so no reported power carries the error.
     - ``part:corrected_driver_share`` on the pending list.
   * - V8
     - Reasoning, with the 0.7 V rerun of V1 (the same charges to six digits): some readers refuse
       valid, repeatable records (an unsettled charge window, a last parabola vertex at the end of
       its round, a gain still off after the last round). Under P7 such a job runs again on every
       run and its entry is named as refused.
     - low
     - None. The job runs again and fails the same way, naming its deck, and no figure is read
       from it. Splitting each reader into a check of the record's form and a verdict would spare
       the reruns.
     - ``Graph.FreshResultTheReaderRefusesKeepsItsDeckAndIsNotCached``.
   * - V9
     - Reasoning: a cell that stops capturing at the design point is a finding, so the run exits
       0 there too, although the drivers are sized and the gain is held there.
     - low
     - None in the run, which follows the rule that a run whose misses are all findings exits 0.
       The gain stage measures the drivers whether or not the cell captures, and the direct runs
       at the design point stop on the names the cell lacks (V3), so sign-off fails.
     - ``partial_report`` (the stop at a corner without figures).
   * - T2
     - With the period scaled by the ring, tt periods grow from 0.875 ns at 1.8 V to 3.15 ms at
       0.30 V. The ring deck's calibration run of 10 ms ended before a fourth fall at tt 0.30 V
       ("out of interval"), an unlisted failure, so the job failed; at ss 0.30 V the ring does
       not oscillate at all (s1 settles at 0.1386 V within 0.5 s), so no window finds a cycle.
     - high
     - The calibration window and its step limit grow tenfold for at most
       ``ring.calibration_tries`` tries, each try echoing whether it found the cycles, and a ring
       without cycles is an outcome of the stage-delay job, not a failure. The search runs both
       grid ends first; a cell that captures at 0.30 V is at or below 0.30 V and one that fails
       at 1.80 V likewise, both findings. A supply where the ring stops has no clock and bounds
       the search from below (W4). The scaled period stands beside each lowest supply.
     - ``StageDelay.GivesADelayAtTtAtTheFloor`` (3.15397 ms at tt 0.30 V, found on the second
       try), ``StageDelay.ReportsNoCyclesAtSsAtTheFloor``, ``RingCalibration.*``,
       ``SupplySearch.*``. The issue's case "the ring at ss 0.30 V gives a stage delay" is kept as
       ``StageDelay.DISABLED_GivesADelayAtSsAtTheFloor``, a listed miss: this ring has no cycle
       there.
   * - T3
     - The MSFF's D input is a transmission gate whose charge falls less with supply than gate
       charge, so its driver's gain read 4.27 at 0.74 V, and at 0.30 V leakage over the half
       period read as 17.5 fF of input capacitance. A gain miss stopped the run.
     - high
     - The gain is held to 4 within 5 % at tt 1.8 V only, where the drivers are sized; elsewhere
       it is measured and reported. Every charge is taken net of the static current of the state
       its window holds (W1).
     - ``GainCheck.JustPastTheToleranceFailsOnlyAtTheDesignPoint`` (a gain just past 5 % fails at
       tt 1.8 V and not at another supply), ``StudyReport.GainAwayFromTheDesignPointIsReportedWithoutALimit``,
       ``InputCap.ChargeNetOfStaticCurrentIsTheCapacitor``, ``DriverGain.StaticCurrentIsTakenOutOfEachCharge``,
       and the CI sample's run, whose bench of the MSFF at its lowest supply (tt_025C_0v30) must exit 0.
   * - T4
     - The study keeps a 3 ns clock at both supplies. With the period scaled 238 times at 0.74 V,
       power fell to 0.08 % of its 1.8 V value and PDP read 85 % better, an agreement with the
       study that does not exist; at a fixed clock the MSFF's PDP is about 35 times worse.
     - high
     - The comparison with the study gives energy per cycle, its switching part, switching
       energy times delay and times delay squared, each from 1.8 V to the lower supply, with both
       periods run beside them, and adds a row at 1.0 V, the study's own low supply.
     - ``StudyCompare.RatiosMatchAHandCalculation`` (every ratio against a hand calculation from two rows, and the
       swapped rows giving the reciprocals), ``StudyCompare.AgreementStopsJustPastTheFactor``,
       ``StudyCompare.SectionGivesRatiosVerdictsAndRanking``.
   * - W1
     - Run: the MSFF's D pin at tt 0.30 V with CLK low, a 10.81 ms period and the half-period
       window reads 17.4 fF raw. Its static current is +0.91 pA with D low and -0.88 pA with D
       high, so taking out the current from before the edge gives 33.8 fF, twice the error.
     - high
     - Each charge is taken net of the static current of the state its window holds, read at
       the end of a separate hold of eight periods of that state; where a window holds two
       states, each current is taken out over its own part, split at the source's midpoint. The
       end of the window itself was not settled at 1.8 V (the SAFF's CLK pin still carried 15 nA
       1.3 ns after its edge), so the holds are separate runs.
     - ``InputCap.ChargeNetOfStaticCurrentIsTheCapacitor`` (a capacitor with a resistor to
       mid-supply: C within 1 %, and the uncorrected figure outside it),
       ``DriverGain.StaticCurrentIsTakenOutOfEachCharge``.
   * - W2
     - Reasoning: a cell limited by setup at its lowest supply captures with data a quarter period
       ahead, but the bench's sweep starts at 400 ps times the time scale (0.13 of the period) and
       the direct runs' search at 320 ps, so neither would capture there.
     - high
     - Away from the design point's supply the sweep starts at a quarter period less the scaled
       source slew, the farthest its window allows, and the direct runs' coarse search at the
       edge of their own data window; a sweep with no captured point stays a finding.
     - ``SweepReach.ScaledSweepStartsAtTheWindowsEdge``, ``SweepReach.LateDataCapturesInTheScaledSweep``,
       ``setup_search_scaled``.
   * - W3
     - Reasoning, with a run: data that toggles every cycle never meets a stored value with an
       equal one, which is where the SDFF lost a stored 1 at tt 1.8 V (98.9 % of the supply), so a
       cell that fails on held data would still get a lowest supply.
     - high
     - After a stored 0 the capture check's data runs 1, 1, 0, 0 for ``capture_cycles`` edges,
       so each value is both taken in and held. Each edge is judged by the extremes of Q (and QN)
       from a quarter period after each clock transition to the next, since the load copies' D
       pins pull Q to 0.696 V for a moment as the clock falls at 1.8 V.
     - ``CaptureRecords.PatternTakesEachValueInAndHoldsIt``, ``CaptureDeck.DataTakesEachValueAQuarterPeriodBeforeItsEdge``,
       ``CaptureRecords.LevelAtHalfTheSupplyTakesEitherFlag``.
   * - W4
     - Run: the ring does not oscillate at ss 0.30 V and does at 0.31 V (17.7 ms) and 0.32 V
       (13.4 ms), so every cell at ss would read as a clean minimum at 0.31 V, set by the ring and
       not by the cell.
     - medium
     - A supply without ring cycles has no clock and is its own outcome. It bounds the search from
       below, and a cell found just above it is reported as bounded by the ring. A bench corner
       whose ring does not oscillate makes each cell there a finding.
     - ``SupplySearch.RingStopJustBelowBoundsTheSupply``, ``StageDelay.ReportsNoCyclesAtSsAtTheFloor``,
       ``TimeScale.ACornerWhoseRingDoesNotOscillateHasNoScale``, the release run (ss_025C_0v30).
   * - W5
     - Run and calculation: at tt 0.30 V the MSFF alone leaks 3.6 pA, 11.7 fJ over a 10.81 ms
       cycle against about 2.7 fJ switched, so a ratio of energy per cycle is mostly leakage.
     - medium
     - The refine deck adds a static run with both clocks stopped after storing 0, reported as
       leakage power. The comparison gives energy per cycle and its switching part
       ((P - P_leak) x T), and uses the switching part against the study. A point whose static run
       draws at least the toggling power (the SAFF at tt 0.30 V, 100.1 % in the CI sample) has no
       switching ratio and is left out of the statements on energy.
     - ``StudyBench.RefineFromRealRun`` (the static run's 70.2625 pW for the MSFF at tt 1.8 V
       against 70.2627 pW from an operating point), ``StudyCompare.RatiosMatchAHandCalculation``,
       ``StudyCompare.PointsThatCannotBeComparedFail``.
   * - W6
     - Reasoning: with one cell not clean (a confirmation fails above its found supply) or failing
       at 1.80 V, the greatest of the others would stand as V_low at a supply where that cell fails.
     - medium
     - V_low is undefined, a finding, when any cell searched at tt fails at the top or failed a
       confirmation; a corner with ``supply_of = "v_low"`` then fails its jobs naming the cell.
     - ``VLow.GreatestOfFourCellsInBothOrders``, ``VLow.UndefinedWhenACellFailsAtTheTopOrAConfirmation``,
       ``CornerSupply.UndefinedVLowNamesTheCell``.
   * - W7
     - Reasoning: a cell at or below the floor has no point 10 mV below, and reported.spice held
       no period for V - 10 mV, so the direct run of a lowest supply had nothing to fail at.
     - medium
     - reported.spice holds each search's supply, its period, the point below and its period
       where it ran, and the outcome. The direct run checks capture at the supply and none below
       for a clean minimum, and capture at the floor for a cell at or below it.
     - ``lowest_supply_check``, ``LowestReport.ReportedNamesOfEachSearch``, the release's
       ``*_lowest_supply`` rows.
   * - W8
     - Calculation: stage delays at 1.8 V are 87.5 ps at tt, 105.0 ps at ss and 77.0 ps at ff,
       while the 1.8 V corners run 3 ns, so a period ratio from ss 1.8 V to ss V_low is 1.20 times
       the ring's own ratio there.
     - low
     - The comparison gives the periods actually run beside each ratio.
     - ``StudyCompare.SectionGivesRatiosVerdictsAndRanking``.
   * - W9
     - Run: at ss 0.31 V the third calibration try's 10 ms steps put the falls 29.9 ms apart
       against 17.7 ms with 200 us steps; at 1.8 V the first try read 1.14 ns against 0.854 ns.
     - low
     - After a try finds the cycles the calibration runs again with a step limit of the period
       over 50. At 1.8 V this moved the design point's ratio from 3.83051 to 3.83136 and its stage
       delay from 87.5406 ps to 87.5433 ps, so every 1.8 V figure was run again.
     - ``RingCalibration.FoundOnTheFirstTry``, ``RingCalibration.FoundOnTheSecondTry``,
       ``RingCalibration.FoundOnTheLastTry``.
   * - W10
     - Reasoning: read when D changes, the old value would pass a cell whose Q follows D in the
       last quarter period before the clock.
     - low
     - The old value is read just before the clock ramp starts.
     - ``CaptureDeck.DataTakesEachValueAQuarterPeriodBeforeItsEdge``, ``CaptureRecords.GarbledOrMissingRecordsFail``.
   * - W11
     - Run: the MSFF's D pin at tt 0.30 V gave 2.5494 fF rising and 2.5766 fF falling, 1.07 %
       apart, so the sizing deck's 1 % agreement check failed the corner. Doubling and quadrupling
       the period moved both by under 0.05 %, ``abstol`` 1e-14 and 1e-16 changed nothing, and a
       slew ten times faster widened the gap to 3.5 %: the window is settled, and the gap comes from
       the static current taken out (about 4.8 fC over the window against 0.77 fC of charge).
     - medium
     - The 1 % agreement stays a failure at the design point's supply, where the drivers are
       sized from the pins. Elsewhere the report lists each pin whose charges differ by more than
       1 %, with both figures, and the pin's figure is their mean.
     - ``InputCap.RiseAndFallMustAgree``, ``InputCap.RiseAndFallThatDisagreeAreRecordedWhereNotHeld``.
   * - W12
     - Run: the release sign-off's direct run of the MSFF at tt 0.30 V measured the D driver's gain
       at 3.76 against 2.80 reported. Both took out the same static currents (-0.879 pA with D low,
       0.822 pA with D high), but the refine deck split them at the source's midpoint, and the pin
       crosses half the supply a driver delay later (0.3 ms at 0.30 V), so 1.7 pA over that delay
       (0.6 fC) went to the wrong state against a net charge of 1.5 fC.
     - high
     - The refine and gain decks split each window's static currents where the pin crosses half
       the supply, as the direct run does.
     - The sign-off rows ``msff_gain_d`` and ``msff_gain_clk`` at tt_025C_0v30 (CI) and every V_low
       and 1.0 V corner of the release, and ``DriverGain.DeckHoldsTheRefineDecksCircuitAndMeasures``
       (the gain deck measures as the refine deck does).
   * - W13
     - Run: the release sign-off measured the SDFF's and the SAFF's leakage 55 to 69 times its
       tolerance away from the reported figure at every corner, because the direct run averaged
       the period that starts two periods after the storing edge while the refine deck reads the
       last quarter period of an eight-period hold, and their static currents still fall between
       the two (the SDFF's unit from 3.0 to 1.4 nA over three periods at tt 1.8 V).
     - high
     - The direct run reads the leakage over the refine deck's stretch.
     - The sign-off rows ``*_power_leak`` at every corner.
