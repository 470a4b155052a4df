Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and with small cycle scripts,
and ran no circuit simulation. A second reading of the plan and the
specification added cases S1 and S2. The table keeps each failing case, its
severity, the fix (or the reason for none) and the test or run that covers it.
Cases R12 to R16 and D1 to D4 come from the review of the whole circuit
on the schematic and of the changed plan, and case L1 from the lock
detector's own bench. Cases V2 to V16 and M4 and M5 come from the review of
the drawn core, the model, the detector and the documents, and of the
verification budget. The cases of that review whose cover is not built yet
(V1, V6, V7, V8, V14, M1 to M3, M6 and M7) stand in ``signoff/pending``, as
does every case whose cover is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trip error stays on the capacitor as overshoot and lengthens two
       half periods, so white trip noise gives sqrt(6) sigma/S, 245 ps at
       1 mV per threshold and 10 mV/ns, where sqrt(2) sigma/S gave 141 ps.
       Integrating comparator noise over its small-signal bandwidth instead
       of up to 1/(2 tc) reads about ten times low.
     - Serious
     - The jitter estimate adds (2 sigma_a^2 + 4 sigma_b^2)/S^2 for white
       trip noise, 4 (sigma_hi^2 + sigma_lo^2)/S^2 for noise slower than a
       period and SI T/(2 ICP^2) for the pump. Comparator noise is
       integrated from 1/T to 1/(2 tc) with tc measured in the running
       oscillator. A run whose operating point fell back to a transient one
       fails.
     - Tcl tests ``jitter-white-1`` (245 ps), ``jitter-slow-1`` (283 ps) and
       ``jitter-worse-1``; the jitter bench at every corner.
   * - R2
     - At ss, -40 C and 1.62 V the lower tap (0.54 V) lies in the dead band
       of a standard-threshold rail-to-rail input, so comp_lo trips near
       0.38 V or never.
     - Serious
     - Both input pairs of ilro_comp are lvt devices, as is every PMOS whose
       Vsg sets a headroom at 1.62 V.
     - Rows ``comp_trip_hi`` and ``comp_trip_lo`` of
       ``signoff/ilro_core.toml``: trip point within 15 mV of its tap at the
       three corners, on the drawn comparator. The crossings are run by
       ``make blocks`` outside CI, where no row holds them.
   * - R3
     - A 6 ns comparator budget put the slow crossing (ss, -40 C, 1.98 V,
       capacitance high) at 5.8 MHz, and a fast loop could put the fast
       crossing (ff, 105 C, 1.62 V, capacitance low) above 10 MHz.
     - Serious
     - A two-sided budget for the whole loop delay, and both crossings kept
       as rows of the project.
     - Rows ``free_running_slow_crossing`` and
       ``free_running_fast_crossing``; ``bench/blocks/loop_delay.sp`` and
       ``bench/blocks/comp_delay.sp``.
   * - R4
     - At zero detuning a dead injection path holds a constant phase, so
       every locked row passed without injection.
     - Serious
     - Every locked row detunes by 1% or more.
     - The planted fault ``inj_output_open`` (the transconductor's output
       opened), which must fail ``main_corners``.
   * - R5
     - An unlocked run printed its cycle count plus one, a clock that stopped
       at the injection enable printed 1, and one at half rate fitted under
       the lock time limit.
     - Serious
     - Only edges after the enable count. A run with fewer than the cycles
       it asked for less two, or with its last edge more than 1.5 periods
       before the end, prints no figure. An unlocked run prints 71.
     - Tcl tests ``lock-bench-4`` (flat clk), ``lock-bench-5`` (stops at the
       enable), ``lock-bench-6`` (half rate), ``lock-bench-3`` and
       ``lock-cycles-2`` (unlocked).
   * - R6
     - A mirror diode that switches fully off decays over 5 to 15 ns and
       loses the square shape, which took the 3x and 5x half ranges below
       their rows.
     - Serious
     - No mirror in ilro_inj switches. The sink copy of the tail legs is
       steered by an NMOS pair between vc and vdd, and a DC PMOS mirror of
       the source copy is steered by a PMOS pair between vc and vss, so both
       halves of the square come from currents that never stop. A first cut
       with standing currents in switched diodes met the charge figure but
       its small mirrors put the locked duty outside 45% to 55% under
       mismatch (Design failures, Transconductor offset).
     - ``bench/blocks/inj.sp``: charge per input half period at 1x, 3x and
       5x, which the model bench prints at every corner in CI
       (``q_half_h5_pct``); no row holds the 85%, and the model's 3x row
       (``lock_third_model``) carries its effect.
   * - R7
     - The rows cause about 87 whole-circuit runs, with a sequential search,
       more than the CPU time planned for CI.
     - Serious
     - The agreement search brackets the model's figure with at most six runs
       a corner; the free passes are 1.5 us and 1 us long; faults aim at
       short rows.
     - The wall time and CPU time of the whole CI run, recorded in the
       README; see V2.
   * - R8
     - Without a loop delay the published oscillator runs at 5.95 MHz, not
       5.42 MHz, and both published lock cases fail.
     - Moderate
     - The published case takes a 4.1 ns loop delay from its published
       period.
     - ``bench/published.tcl`` exits with an error unless the published
       case runs free at 5.42 MHz within 0.5% (it runs at 5.420 MHz), and
       Tcl test ``model-steps-1``.
   * - R9
     - Four windows of 32 cycles do not fit the lock run, and an exact count
       drops lock at the edge of the range.
     - Moderate
     - Windows of 8 cycles, an 8-bit Gray count of ref edges, and an error
       accumulated over the qualification within +-1 (S1, D2).
     - Cases ``edge_3x_inside`` and ``edge_3x_inside_sine`` of the lock
       detector's bench (lock rises and stays with the clk edge within 3 ns
       of a ref edge), and the lock_detect bench beside the transistors.
   * - R10
     - A failed first-pass measure, or a sample that changed between passes,
       puts a detuned run at the wrong frequency.
     - Moderate
     - The lock deck now runs one transient, so the reference is set from
       the same run that it drives, mismatch sample included. The free
       period is measured over the last four cycles before the pause, found
       from a rough period, so a part below 7 MHz is measured too.
     - Every lock run prints the spread of those four periods
       (``free_spread_pct``), which the agreement bench carries; Tcl tests
       ``lock-bench-7`` to ``lock-bench-9``.
   * - R11
     - A reference stuck at code 2 injects a DC of 1.25 uA (duty 43.75% or
       56.25%); at code 7 the slow corner runs at 5.5 MHz.
     - Moderate
     - ilro_inj turns its tail off when ref has shown no edge for about
       300 ns.
     - ``bench/blocks/inj.sp`` (output 500 ns after ref stops) and the
       freerun bench with ref stuck high and low at codes 2 and 7.
   * - S1
     - With injection dead and ref 1% above 3 fnat, 32 clk cycles hold 96.96
       ref edges, so every window reads 24 or 25 and every sum 96 or 97.
       The detector keeps lock while the phase slips a whole period every
       100 cycles, and at N = 1 it hides up to 3% of frequency error.
     - Serious
     - The detector accumulates the count error from the first good window
       without restarting it, drops lock when the total leaves +-1, and
       raises it only after Q(N) windows inside (D2).
     - Cases ``slip_1x_fast``, ``slip_1x_slow``, ``slip_3x_fast`` and
       ``slip_3x_slow`` of the lock detector's bench (5000 cycles each,
       lock never rises), and the planted fault ``lockdet_error_restart``,
       which restarts the error every window and must fail
       ``logic_bench``.
   * - S2
     - Both comparators are one cell with vc on opposite inputs, so a common
       offset moves the trips apart: 15 mV each puts the slow crossing at
       5.84 MHz and the fast one at 10.4 MHz, and the pump's 2% comes on
       top. Blocks within their own budgets miss the window.
     - Serious
     - The trip spacing and pump current errors together stay within 1.3%
       at both crossings: about 3 mV a trip and 1% of pump current.
     - The crossing rows; ``bench/blocks/comp_trip.sp`` and
       ``bench/blocks/cp.sp`` at both crossings.
   * - R12
     - Eight mismatch samples at tt gave 7.46 to 8.11 MHz (sigma 2.6% of
       f), and at the crossings samples reached 6.14 MHz and 10.06 MHz. The
       comparator pairs, their loads and the pump mirrors were small.
     - Serious
     - The pump and bias mirrors moved to a unit of nfet_01v8 w=0.75 l=6
       and pfet_01v8_lvt w=1.5 l=8 (source sigma 0.79%, sink 0.47%,
       extracted). The comparator pairs grew to 1.6x and 4.3x their area,
       which left trip sigmas of 5.7 and 11.6 mV. A two-stage comparator
       with res_high_po first-stage loads reaches 6.0 and 5.0 mV on the
       schematic but was not drawn. On the drawn core the timing capacitor
       was resized to centre the crossings, and the sigma-over-mean row is
       met (V1 asks for more margin).
     - ``free_running_slow_crossing`` and ``free_running_fast_crossing`` at
       16 samples and 3 sigma, and ``free_running_spread`` at tt.
   * - D1
     - Twenty samples from a population with 2.8% of parts above 10 MHz all
       pass with a probability of about 0.57, so every sample inside the
       window proves only about 2 sigma.
     - Serious
     - The crossing rows are judged as mean plus and minus 3 sigma of 16
       samples.
     - The crossing rows of R12.
   * - R13
     - The bias has a zero-current state, and only its start-up from a
       supply ramp had a row.
     - Moderate
     - None needed in the circuit. The freerun bench has a case that holds
       en low for 1.1 us with the supply up, then raises it through its
       10 kohm, and prints the start-up time and the supply current with
       en low from the transient. The disabled current is limited to 5 uA,
       three times the 1.5 uA of leakage at ff and 105 C and under a
       twentieth of the running current.
     - Rows ``startup_en`` (at most 1000 ns) and ``supply_current_disabled``
       (at most 5 uA) at every corner.
   * - R14
     - The crossings of passives against transistors (ss with res and cap
       low, ff with res and cap high) were never run.
     - Moderate
     - ``make blocks`` runs every block bench and the freerun bench at both,
       from a configuration of its own outside ``signoff/``. The first run
       found the transconductor's legs at 77% of their charge at ss, which
       came from the unit's copies and was mended at every corner.
     - ``bench/blocks/crossings.toml``, run once outside CI, figures in the
       README.
   * - R15
     - Every DC point through ilro_bias needed gmin stepping, cause unknown.
     - Moderate
     - The cause is found: Newton cycles on the cascodes' source nodes
       whenever an iterate cuts a cascode off, led there by the
       self-referenced loop of nc and pb. The loop has one DC solution.
       Three mends were tried and none kept (Design failures).
     - ``doc/failures.rst``; pending as ``bias_dc_convergence``. The jitter
       deck converges with itl1 and itl2 at 500.
   * - R16
     - The stopped-reference rows held ref at DC from time zero, so the
       idle timer never had to time out after real edges.
     - Moderate
     - ref runs at 24 MHz for 1 us after the supply ramp, then stops high
       or low.
     - ``free_running_ref_stopped`` and ``duty_ref_stopped`` at codes 2 and
       7.
   * - D2
     - A qualification of 512 cycles ends about 530 cycles after the
       injection enable, while the lock deck stops 72 cycles after it, so
       the detector never runs beside the transistors.
     - Serious
     - The qualification depends on N: Q(N) = 38, 13 and 8 windows of 8
       cycles at N = 1, 3 and 5, which still catches every slip of 1% or
       more. A bench of its own runs the detector through d_cosim beside
       the transistors for 150 cycles at 3x and 1%.
     - The rows ``lock_detect_rise`` and ``lock_detect_hold`` at every
       corner, and the detector's slip cases.
   * - D3
     - With the bracket's ends at hm/1.2 and hm/0.8, four of the six runs
       go on the ends and a perfect model proves exactly 20%.
     - Serious
     - The ends go at hm/1.1 and hm/0.9, which prove 10% when they hold; an
       end that fails moves to hm/1.2 or hm/0.8 with the run left. The
       error is relative to the transistors.
     - ``bench/agreement.tcl``, which prints both brackets and the error
       that each proves, at every corner.
   * - D4
     - The plot of the transistors' half-range against injection code had
       no runs behind it beyond code 2.
     - Moderate
     - The curve is the model's at every code, with the transistors'
       brackets at code 2 and 3x from the agreement bench.
     - ``doc/half_range.png`` from ``make plots``.
   * - L1
     - At 3x and 5x the locked oscillator has N stable phases one ref cycle
       apart, so a slip near the edge of the range moves the count error by
       one edge, not by N. Just outside the 3x range with sinusoidal
       injection the oscillator slips once every 240 cycles or so, the
       one-count uncertainty of each read hides a single slip, and lock
       requalifies between slips (high in 4639 of 6000 cycles).
     - Moderate
     - None in the detector: no rule on the edge count alone tells one
       slip of one edge from a locked clk whose reads differ by one. Every
       drift of 1% or more is still caught, and with the square injection
       that the transconductor gives the slips just outside the range come
       every 32 cycles and lock never rises.
     - Case ``edge_3x_outside_sine`` of the detector's bench, kept as a
       listed miss; ``edge_3x_outside`` (square) passes.
   * - V2
     - CI took 318 CPU minutes on 8 cores (clean clone of 655cc96), and a
       2-core machine gives 240 within CI's 120 minutes. The lock bench
       alone took 146, because each run simulated the start-up twice and
       72 cycles, though 45 of its 51 runs judge only the locked state.
     - Serious
     - The lock deck runs one transient and 45 cycles where a row reads only
       the locked state; lock_detect runs at the default tolerance, where
       its figures did not move; the jitter bench searches its trip points;
       freerun runs at code 0 skip the reference burst; the agreement bench
       stops a side once its ends hold; the model's block decks are cut.
       Each change was measured on one run before and after.
     - The CPU time of the clean-clone run and its split by bench
       (``.ci/run`` and ``doc/cpu_split.tcl``), recorded in the README:
       229.6 CPU minutes and 1910 s on 8 cores for the clean-clone run of
       60b5048, against 318 to 347 before (which counted no detached
       simulation), still over the 150 planned, so ``ci_time`` stays
       pending with its split.
   * - V3
     - The lock criterion read only the last 20 of 72 cycles, so a run with
       slips at cycles 21 and 52 and slow drift between them read as
       locked.
     - Serious
     - phase_error_pct is the peak-to-peak phase over every cycle from the
       25th after the enable to the end, in the lock bench and in the
       model's searches.
     - Tcl tests ``phase-slip-30-1`` (one slip at cycle 30 of 45) and
       ``phase-slip-21-1`` (a slip at cycle 21 with the drift of a 31-cycle
       slip period, 6.55%), both failing the criterion.
   * - V4
     - The model's compiled images were cached under a key of the parameter
       values, so an edit of the model source went unseen, and the benches
       left folders in /tmp keyed by process id.
     - Serious
     - The model compiles afresh in each run's own folder, which it
       requires; nothing outlives the run.
     - Tcl tests ``model-fresh-source-1`` (an edited copy of the source
       changes the period in the same folder), ``model-folder-1`` and
       ``model-folder-2``.
   * - V5
     - The detector's bench was zero-delay and noiseless with locked edges
       2.5 to 3 ns from a ref edge, so an exact-count detector passed it, and
       no slip case ran at 5x or below 1% a cycle.
     - Serious
     - 300 ps rms of seeded jitter on every ref edge, a sweep of the ref to
       clk offset through the sampling edge at 1x, 3x and 5x, slips at 5x
       and 1%, and at 0.5% at each ratio checked against the 3/(N delta)
       rule.
     - Cases ``offset_sweep_1x``, ``offset_sweep_3x``, ``offset_sweep_5x``
       and ``slip_*`` of the detector's bench, and Tcl tests
       ``lockdet-4.1`` and ``lockdet-4.2``, in which the deliberate test bug
       ``lockdet_exact_count`` must fail the sweeps.
   * - V9
     - The documents disagreed with each other and with the runs: corners
       said to have typical passives, a spread row pending in one place and
       met in another, nine figures that differed, a 0.77 pF MIM called
       1 pF, and crossings called extracted from a configuration without
       layout keys.
     - Moderate
     - One generator (``doc/results.tcl``) writes the results tables of the
       README and the datasheet from the run's report.json and values.csv;
       the documents were corrected.
     - ``make check``, which fails when the generated tables differ from
       the run.
   * - V10
     - R2's cover claimed trip points within 3.3 mV at both crossings, which
       no row holds, and the pump's flatness at ff with res and cap high
       was 4.17% against 2%, neither mended nor listed.
     - Moderate
     - R2, R3 and R6 now name the rows that hold them. The flatness is
       listed with its figure.
     - This table; ``pump_flatness_rchigh`` in ``signoff/pending``.
   * - V11
     - The published case's free-frequency check is self-consistent by
       construction, and its lock inputs sit deep inside their ranges.
     - Moderate
     - The bench and the datasheet say so, and the published lock at the
       fundamental (5.4 MHz, 3 uA) is a row.
     - Row ``model_published_5m4``.
   * - V12
     - The agreement bench's halving run could not improve a bracket whose
       ends held, and the proof ignored the uncertainty of the free
       frequency.
     - Moderate
     - A side whose ends hold is done; a run left halves only a side whose
       end moved. Each bracket is widened by the largest spread of the free
       periods that set its runs' references.
     - The agreement bench's printout (brackets, free spread, proven
       error) at every corner, in the datasheet's lock range table.
   * - V13
     - The Gray bus crossing had no bound beside the asynchronous clock
       groups, and clk was constrained at 100 ns while the fastest part
       locked at 1x and +8% runs at about 95 ns.
     - Moderate
     - A 4 ns max delay on the bus with no hold check, a false path for the
       reset release into the ref domain, clk at 92.5 ns and ref at
       18.5 ns.
     - The flow bench's ``gray_skew_ns`` and its check that only the bus
       crosses between the clocks; rows ``logic_setup_slack`` and
       ``logic_hold_slack``.
   * - V15
     - Lock and duty never ran at the supply crossings or at ss hot and ff
       cold.
     - Moderate
     - freerun and lock at the fundamental, +-8%, run once outside CI at
       ss, 105 C, 1.98 V and ff, -40 C, 1.62 V.
     - ``make extremes``, recorded in the README. The first run found that
       the lock deck could not measure a part below 7 MHz (6.53 MHz at ss,
       105 C, 1.98 V), which was mended.
   * - V16
     - The README's commands sat at its end, and ``make sim`` failed on a
       fresh clone because nothing built the layout first.
     - Moderate
     - The commands are near the top of the README, and ``make sim`` and
       ``make blocks`` build the layout first.
     - ``make sim`` in a fresh clone.
   * - M4
     - The plan's runs added to about twice the 150 CPU minutes planned.
     - Serious
     - As V2; the lock runs' tolerance was measured at the default and kept
       at 1e-4, because the default moved the phase error by 1.6% of a
       period.
     - As V2.
   * - M5
     - A run of 45 cycles would print nothing, because a run needed 60
       cycles after the enable, and the two-pass check had no second pass.
     - Serious
     - A run needs the cycles that it asked for, less two; the two-pass
       check went with the second pass.
     - Tcl tests ``lock-bench-7``, ``lock-bench-8`` and ``running-2``.
