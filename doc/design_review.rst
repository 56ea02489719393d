Design review
=============

The plan was reviewed before design by reviewers who worked concrete cases through it by hand, and a second
reading of the plan added four more cases (S1 to S4). Each row gives the failing case, its severity, the fix
and the run that covers it. "Not yet run" marks a run that belongs to a part not built yet, and every such
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss over 8 mm the timing budget left 0.12 to 0.14 UI for setup plus hold against 0.15 UI, once
       quantisation of one step each side, strobe delay against supply noise, even-odd error of the delay line
       and Vref off the widest level were charged.
     - Serious
     - Worst-case eye aim of 0.65 UI at ss, delay steps of at most 10 ps at ss with an 8-bit code, rise and
       fall matched within 10 ps per code, strobe_rx duty error at most 10 ps, every term charged in the
       model's budget.
     - ``blocks`` prints the delay line's largest rise-minus-fall (``delay_rise_fall_ps``), the strobe
       receiver's duty error and every budget term (``budget_*``) at each corner, and the setup and hold
       rows after the RTL sequencer trains on the model (model).
   * - R2
     - Both demuxes shared one /2 and /4, which toggle 50 to 150 ps after a strobe edge while that edge's
       slicer decides 80 to 200 ps after it, so bits near threshold were latched new or old by pattern.
     - Serious
     - Each demux is clocked from its own slicer's phase (``ck2e``/``ck4e`` and ``ck2o``/``ck4o``), about
       half a strobe period after its slicer decides.
     - The overdrive sweep of slicer and demux in ``kobus.rxclock.overdrive_sweep`` (5 mV to full swing),
       run at tt, ss and ff on the schematic while designing: the demux took every decision its slicer made,
       with at least 262 ps of setup and 302 ps of hold. It is not part of CI. The ``lane`` bench at every
       corner.
   * - R3
     - The dividers had no reset, so their phase at start-up was one of four and the word grouping could
       differ per corner.
     - Serious
     - Synchronous reset of the dividers in ``rx_clktree``, released on a known strobe edge; the lane
       starts in reset.
     - ``blocks`` prints ``divider_phase``, which must be equal at every corner. The logic bench trains from
       each of the four divider phases (``divider_phase_0`` to ``_3``). The latency rows replay the
       transistor demux outputs through ``rx_gearbox``.
   * - R4
     - Training started Vref search at the reset delay code, whose phase moves by half a UI from ff to ss,
       and a weak strength with no passing point ended training.
     - Serious
     - Vref from mid-scale, a coarse delay sweep first, a strength with no passing point marked unusable.
     - Logic bench cases ``insertion_4mm_*`` and ``insertion_8mm_*`` (eight steps of one UI each).
   * - R5
     - A self-synchronising PRBS7 checker counts no errors on an all-zero stream, so a dead lane passed.
     - Serious
     - Non-zero seed, a transition count per window, a strobe activity check before each loop. The lane
       bench fails a stream with too few transitions.
     - ``tests/test_prbs.py`` and ``tests/test_bits.py`` (an all-zero stream is flagged); logic bench cases
       ``stuck_low``, ``stuck_high``, ``no_strobe`` and ``zero_seed``, each ending in its failure code.
   * - R6
     - A ladder tapped at exactly 30 and 70 % fails at a resistor corner, since contact resistance does not
       scale with the sheet and switch leakage at 110 C pulls the end taps inward.
     - Serious
     - 151 equal rppd units tapped from unit 44 to unit 107 (29.1 to 70.9 % of VDD).
     - ``vref_low``, ``vref_high``, ``vref_step`` and ``vref_monotonic`` at every corner;
       ``vref_step_mismatch`` and ``vref_monotonic_mismatch`` (``dac_mc``, 8 samples at tt).
   * - R7
     - The CPU budget left out the planted faults and a 2-core machine.
     - Serious
     - Circuit faults aim at rows of the short ``blocks`` bench, the lanes characterise only what the codes
       need, 8 mm and 4 mm run as two concurrent jobs.
     - The CI run's wall time and core count in the README: 5236 s on 8 cores, with each lane run taking
       45 to 55 CPU minutes, about twenty times the plan's estimate. The fix does not hold on 2 cores.
   * - R8
     - Trained at 1.26 V and run at 1.14 V, the untracked strobe delay grows by about 112 ps.
     - Serious
     - Periodic re-centring with a stated drift budget between probes (see S1 for how it probes).
     - Logic bench cases ``drift_ramp_4mm`` (350 ps at 2 ps/us, followed without an error) and
       ``drift_step_4mm`` (350 ps at once, a detected slip and one retraining).
   * - R9
     - Switching a delay tap while the strobe runs made a runt pulse in 15 to 30 % of changes.
     - Minor
     - The tapped line moves a mux only where no leg, or one leg of 16, uses it, and the logic steps the
       applied code one code at a time (R-T5, R-T6 below). Counters are blanked after each write.
     - ``make code-step``: the extracted line stepped across tap changes with the strobe running, at ss and
       ff (outside CI).
   * - R10
     - cap_cmim is 1.1x at wcs and 0.9x at bcs while MOS-loaded taps are not, so a wrap step went negative
       at ss or over 20 ps at ff.
     - Minor
     - The tapped line interpolates between adjacent taps instead of adding loads, so a tap change is one leg
       moving to the later tap and no wrap step depends on a ratio of capacitors (R-T4 below).
     - ``delay_monotonic`` and ``delay_step`` at every corner (``blocks``, extracted); under mismatch not yet
       run.
   * - R11
     - 600 ps at ff was too short to hold one UI plus a passing window.
     - Minor
     - At least 1 ns at ff; runs touching a scan end are rejected.
     - ``delay_range`` (``blocks``) and the logic bench's insertion-delay cases.
   * - R12
     - The weakest strength that trains can leave a 0.50 UI or 300 mV eye.
     - Minor
     - The weakest strength whose margins meet 0.15 UI plus 0.05 UI and whose eye meets the
       specification (see S2 for how the hardware can judge it).
     - The eye rows with trained codes. The ``lane`` bench sets the minimum-strength register from its
       model's worst-case eye at the RX bump (500 mV and 0.55 UI), and the logic bench case
       ``min_strength_above_4mm`` checks that training honours it.
   * - R13
     - A read latency of 3 word clocks leaves about 1 ns, and a trained read latency would not prove it
       constant.
     - Minor
     - Read latency is an RTL constant of 4 word clocks.
     - The latency rows at every corner on both channels, from the transistor demux outputs replayed
       through ``rx_gearbox`` in Icarus; the lane also prints the FIFO's write-to-read slack.
   * - R14
     - The AC-DBI encoder as a 16-step serial chain takes about 40 ns at the slow Liberty corner.
     - Minor
     - Parallel transition counts, then each bit-time's inversion state from its own parity tree, with the
       encoder mapped as its own module in synthesis (design notes, Logic flow).
     - The flow's setup slack row, which covers it once met. In the flow run of commit 663539e every path
       met at the slow corner (worst 0.15 ns), tx_data to the gearbox register among them.
   * - S1
     - Re-centring probes one code either side. Trained at 1.20 V with about 95 ps each side, both probes
       pass, so the code stays put while the supply falls to 1.14 V and takes 60 ps (from 1.26 V, 120 ps)
       of one side.
     - Serious
     - Training stores the offsets of both edges of the passing run; each re-centring probes near both
       edges at those offsets and moves one code towards the centre.
     - The logic bench's drift cases; the planted fault ``recentre_sign`` (re-centring moving the wrong
       way) must fail the logic bench.
   * - S2
     - The sequencer sees passing codes only. The DAC spans 476 mV at 1.14 V, so a 500 mV eye cannot be
       confirmed, and a fixed threshold in codes means 0.09 UI at ff or rejects every eye at ss.
     - Serious
     - Codes per UI are measured from the spacing of like edges of adjacent passing runs, and the eye
       height test becomes a minimum-strength register per channel set from the model's worst corner.
     - The logic bench's training and ``min_strength_above_4mm`` cases.
   * - S3
     - One PRBS on all 18 pins makes neighbours always switch together, so training sees a wider and
       earlier passing run than traffic does.
     - Serious
     - Each pin sends PRBS7 at its own well-separated phase, with DBI bypassed during training. The lane
       bench already gives each neighbour and every other pin its own phase.
     - The logic bench cases ``neighbours_together_8mm`` and ``neighbours_opposed_8mm``. They narrow the
       table's passing runs by 2 and 4 codes each side; the model's own tables with neighbours together or
       opposed exist (``model.table``) but the logic bench does not use them yet.
   * - S4
     - With about 14 pF of decoupling on a high-resistance ladder, Vref settles in 0.35 us (44 words), far
       longer than a search step of 8 words, so the search tests a Vref many codes behind.
     - Serious
     - A settling limit for ``vref_dac`` of 160 ns at every corner (a row of the project's own,
       ``vref_settle``), measured by ``blocks``; training discards 20 words after every Vref write.
     - ``vref_settle`` (``blocks``) at every corner; the logic bench case ``vref_settling_8mm`` with the
       DAC's settling modelled (on the typical-corner tables every Vref code passes at the trained strength,
       so this case is weak there).

Review of the first lane
------------------------

The landed lane was read as a design review reads one (every leaf netlist, the lane deck, the benches and
their logs, the receiver waveforms at tt, ss and ff, a profile of one lane deck). Its findings follow, with
those of one reader of the work planned after it (N1 to N5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A lane run cost about 15 CPU s a simulated ns, so CI took 66 to 87 minutes on 8 cores and could not
       run on 2.
     - Serious
     - The lane deck is a plain testbench (``benches/lane.sp``) with KLU, whole slicers on the victim only
       and the neighbour pads loaded by their slicers' input devices, no pre-runs, and the bench's own jobs
       sized from the cores. The blocks and lane benches of a corner share their block runs through
       ``build/runs``, and the delay line's codes run in four decks side by side. See the design notes under
       Lane and Bench runs for each lever's measured effect.
     - ``.ci/run`` prints the wall time, the core count and the CPU minutes of the whole check and of each
       bench. The lane bench's target of 40 CPU minutes a corner is not met (76 to 87 in the last whole
       check, ``lane_cpu`` in ``signoff/pending``).
   * - L2
     - The strobe path from the RX pad to the slicer clock holds about 1.9 ns at tt that the data does not
       share, about three times the budget's 750 ps.
     - Serious
     - A supply-step deck on strobe_rx, strobe_delay and rx_clktree at the trained code gives ps per mV
       (``blocks.strobe_ps_per_mv``), and the budget charges it against 25 mV of stated supply noise.
     - The setup and hold rows with that term: 3.27 ps/mV at tt (82 ps for 25 mV) and 5.35 ps/mV at ss
       (134 ps), and the trained margins still meet 0.15 UI at tt and ss (model). Whether the drawn line
       needs taps is decided with these figures when it is drawn.
   * - L3
     - The lane's comparison searched 48 bit shifts for its best alignment, so a lane with a wrong word
       alignment passed.
     - Moderate
     - The transistor demux outputs, read at their measured ck4 edges, are replayed through ``rx_gearbox``
       and the aligner of the RTL in Icarus, and words are compared at the fixed read latency.
     - ``lane.errors_*``, ``bits_*`` and the latency rows at every corner; ``tests/test_logic.py`` (a
       flipped bit, a byte shift, garbled events).
   * - L4
     - The bench's codes sampled 0.14 UI from an edge at tt and ff.
     - Serious
     - Codes come from the RTL sequencer trained on the model's error tables, which centres on the
       passing run. The lane prints its own clock-to-crossing setup and hold from its waveforms.
     - ``lane.lane_setup_*_ui`` and ``lane.lane_hold_*_ui`` beside the model's margins. In the first whole
       check with trained codes they read 0.04 / 0.85 UI at ff, which traced to the model's data launch and
       strobe terms (design notes, Model). After those were mended they read 0.23 / 0.44 UI at tt,
       0.26 / 0.50 UI at ss and 0.40 / 0.49 UI at ff over 8 mm, with no bit wrong; the 0.08 to 0.12 UI by
       which tt and ss sit early of the lane's own centre is not traced yet.
   * - L5
     - ``make lane`` on a fresh machine stopped at ``import skrf``.
     - Moderate
     - The Makefile's ``install`` step installs ``requirements.txt`` once; ``lane``, ``blocks``, ``logic``
       and ``test`` depend on it, and ``.ci/run`` reaches it through ``make test``.
     - ``.ci/run`` on a clean clone with an empty HOME. ``make lane`` on a machine without the packages was
       not tried separately.
   * - N1
     - On 2 cores the planned levers still leave about 80 CPU minutes a corner.
     - Serious
     - A CPU budget of about 200 minutes for the whole check, printed by CI.
     - Not met. The last whole check took 315.5 CPU minutes (387.7 before the block runs were shared), which
       2 cores cannot finish in 120 minutes; the figures are in the README and in ``lane_cpu``.
   * - N2
     - A fault meant to move a model row can be bought back by training, and one that fails every strength
       crashes the bench.
     - Serious
     - The model fault aims at a term training cannot restore, and ``blocks`` prints margins even when
       training fails.
     - ``blocks`` prints the margins at the model's best codes when training ends in a failure code, and at
       the codes with the fewest errors when no code passes at all. The planted fault ``dac_tap_swap`` (two DAC
       taps swapped, which fails ``vref_monotonic`` and which first showed that the model stopped on such
       a DAC) was proved on a copy of the project with ``signoff sim`` before it was committed. Of the first
       three slips tried on a margin row, one moved the margins too little and two were bought back by
       training's choice of strength or broke a block run. The fourth fault, ``slicer_tail_width`` (the
       slicer's NMOS tail at a tenth of its width), leaves the eye edge's overdrive unresolved at ss, which no
       strength restores, and failed ``setup_8mm`` at ss; the aperture run now charges such a case instead of
       stopping the bench (design notes, Bench runs). To keep the faults off ``blocks``, ``slicer_tail_width``
       was then aimed at ``slicer_cold_decision`` in the ``slicer`` bench and ``dac_tap_swap`` at
       ``dac_monotonic`` in the ``dac`` bench (P1), and ``slicer_tail_width`` is back on ``setup_8mm`` (U1).
   * - N3
     - Latency measured in ns cannot hold both latency rows.
     - Moderate
     - Latency is counted in word clocks at the edges where a word enters and leaves, through the RTL.
     - The latency rows and ``lane.write_to_read_slack_*_ns``.
   * - N4
     - A supply step after training cannot be followed one code at a time.
     - Moderate
     - A ramp at a stated rate that re-centring follows, and a step that must end in a detected slip and
       retraining.
     - Logic bench cases ``drift_ramp_4mm`` and ``drift_step_4mm``.
   * - N5
     - A new lock file breaks every run until it is copied.
     - Minor
     - The whole lock is copied before anything else.
     - ``signoff run`` compares the lock.

Crossed corners
---------------

Each block's short characterisation was run once at four crossings of the specification's ranges
(``make crossed-corners``, schematic, outside CI): ss transistors at 1.14 V and -40 C with slow passives,
ff at 1.14 V and 110 C with fast passives, ss with fast passives and ff with slow passives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss, 1.14 V and -40 C the self-biased amplifier of strobe_rx gave 155 ps of duty error (4 ps at the
       locked ss corner).
     - Serious
     - strobe_rx is now two inverter legs joined by weak cross-coupled pairs: 1.7 to 2.7 ps of duty error at
       tt, ss, ff and all four crossings.
     - ``blocks.strobe_rx_duty_error_ps`` at every corner, and ``make crossed-corners``.
   * - C2
     - At ss, 1.14 V and -40 C the slicer does not resolve 5 mV with its reference at 50 % of VDD (20 mV takes
       about 500 ps), because both input pairs sit near threshold at mid-rail when cold. At 40 and 60 % it
       resolves 5 mV.
     - Moderate
     - Not mended. The lane's eye is about 1 V high, so the slicer sees far more than 20 mV except within a
       few ps of a crossing, but the aperture term at that crossing is larger than at ss.
     - Listed as ``crossed_slicer_cold`` in ``signoff/pending``.

Strobe delay line before drawing
--------------------------------

The line as it stands is a fixed chain of 34 loaded stages with no tap, so its code-0 delay (1.14 ns at ff,
1.47 ns at tt and 1.96 ns at ss, plus about 0.45 ns in strobe_rx and rx_clktree) is delay that the data does
not share. Whether it is drawn as it is or with buffer taps was decided from three figures of the last whole
check (``.ci/run`` on a clean clone, schematic and model):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Measured
     - Needed to stay tapless
   * - Trained margins at ss with the strobe path charged against 25 mV of supply noise (model)
     - 0.186 / 0.212 UI over 8 mm, 0.176 / 0.192 UI over 4 mm
     - at least 0.20 UI (0.15 UI and a 0.05 UI guard)
   * - Re-centring against a supply ramp of 350 ps of strobe movement at 2 ps/us (logic bench)
     - followed without an error (``drift_ramp_4mm``)
     - followed
   * - CPU of the whole check against its budget of about 200 CPU minutes
     - 315.5 CPU minutes
     - within the budget

Two of the three fail, so the drawn line gets buffer taps that cut the untracked delay, with monotonic steps of
at most 20 ps (10 ps at ss) across every tap change at every corner. The tapped line has not been designed yet,
and it will have its own review of concrete cases (range at ff, steps at ss, a tap change with the strobe
running) before it is drawn.

The tapped strobe delay line
----------------------------

The line now has 17 buffer taps, T0 to T16, two cap-loaded stages apart (about 69 ps at ff and 114 ps at ss on
the schematic). An even mux picks T0, T2, ..., T16 and an odd mux T1, ..., T15, and 16 identical legs
interpolate between the two: code 16k + f puts f of the legs on tap k + 1 and the rest on tap k. Each mux
holds the tap of its parity, so a mux changes only where no leg, or one leg, uses it, and one code step moves
one leg from the earlier tap to the later one, which can only delay the edge. The 33 control lines come from
the logic (``delay_select``), which steps the applied code by one code a byte clock. There is no switched load
on the signal path any more; the fixed cap_cmim on each stage and on the mixing node set the tap spacing and
the interpolating edge.

The cases below were worked through the schematic apart from the design work, by hand first and then with
short decks kept outside the repository (wiring added as estimated capacitors where a row says so). One more
finding, L-T1, came from the first run of the extracted line.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-T1
     - Range at ff and delay at code 0. Unwired the range at ff was 1105 ps and the code-0 delay 334 ps
       (681 ps at ss), against 1.14 and 1.96 ns for the untapped line; the estimated wiring adds range.
     - Note
     - None needed.
     - ``delay_range_drawn`` (``signoff/strobe_delay.toml``) and ``delay_range`` (``blocks``) on the
       extracted line at every corner.
   * - R-T2
     - With about 40 fF of wiring on each mux node, the mux node swung only 0.10 to 0.95 V at ss and rising
       and falling delays were 79 ps apart at code 0; at ff 0.5 ps.
     - Serious
     - Mux tristate stacks of 3/8 um (input) and 2/5 um (enable), leg PMOS 0.55 um. On the extracted line
       rise minus fall is 2 to 4 ps at tt, 11 to 17 ps at ss and -8 to -9 ps at ff: the 10 ps aim is missed
       at ss.
     - ``delay_rise_fall_ps`` printed by ``blocks`` on the extracted line, and charged in the model's budget.
   * - R-T3
     - Steps at ss: the first step of every interval is about twice the last (8.4 against 3.3 ps unwired),
       because a leg still on the later tap holds x; 0.9 ps left to the 10 ps aim with wiring.
     - Minor
     - None; the specification's 20 ps holds with room.
     - ``delay_step`` and ``delay_monotonic`` (``blocks``, 48 codes, extracted); ``make delay-sweep`` for all
       256 codes.
   * - R-T4
     - Monotonic under mismatch. One step moves one leg to the later tap, whatever its strength, and at every
       tap change all legs sit on one mux, so a leg 20 % strong (step about 10.8 ps with wiring) or an even path
       15 ps slow (a sawtooth of 7.5 ps every 32 codes) stays monotonic. Worked by hand only.
     - Note
     - None.
     - ``delay_monotonic_mismatch`` (``delay_mc``, 8 samples at tt on the extracted line, every tap change
       and the first interval: every step positive, the smallest 1.66 ps).
   * - R-T5
     - Single steps across a tap change with the strobe running (15/16, 31/32, 127/128), the mux lines 100 ps
       before the leg line: narrowest pulse 466 ps at ck_even at ss, 488 ps at ff, no lost edge.
     - Note
     - None.
     - ``make code-step`` on the extracted line at ss and ff (outside CI).
   * - R-T6
     - Jumps of many codes with the strobe running: 87 to 167 at ff swallowed two of 68 strobe pulses, and the
       sequencer's re-centring probes jump tens of codes while locked, with the dividers running.
     - Serious
     - ``delay_select`` steps the applied code one code a byte clock towards the requested code, and the
       sequencer's measuring guard starts only once it has arrived.
     - ``tests/test_logic.py`` (``delay_select`` against the line's controls for every code, 255 clocks and
       steps of one for a jump from 255 to 0); the logic bench's drift cases.
   * - R-T7
     - Supply sensitivity at tt, code 0: 0.76 / 0.60 ps/mV against 1.94 / 2.02 for the untapped line; the
       line draws about twice the current (2.4 mA at 1 GHz).
     - Note
     - None.
     - The model's supply-step deck at the trained code (``blocks``).
   * - R-T8
     - What the layout must keep symmetric: the two mux nodes, each tap's place on its mux, the buses to the
       legs, each leg's connection to x, the loads of T0, T16 and the middle nodes.
     - Note
     - Drawn so: one tristate under every node, legs identical eight a side, shields between the mux nodes and
       between the buses.
     - LVS and extraction (``signoff/strobe_delay.toml``); L-T1.
   * - L-T1
     - The first drawn line ran the two mux nodes side by side over the block (22.9 fF of coupling). On the
       extracted line code 15 sat 58 % of the way between its taps, and the steps at the tap changes were
       34 ps at tt and 50 to 61 ps at ss.
     - Serious
     - Supply wires between the mux nodes and between the buffered buses; couplings now 0.41 and 0.49 fF.
     - ``signoff run signoff/strobe_delay.toml`` (its ``delay`` bench measures the tap changes 15/16, 31/32
       and 127/128) and ``blocks`` on the extracted line.

Second review of the landed slice
---------------------------------

The slice as landed with the drawn delay line was read again: the leaf netlists, the lane deck and its run
folders, the README, the pending list, the configuration and ``.ci/run``, a clean-clone whole check, and two
passes over the RTL and the model, each case worked in Icarus or Python on the project's own code. A reader of
the repair work that followed added P1 to P4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With PRBS traffic off, the locked checkers judged the controller's words, so every traffic window
       failed and the slice retrained for ever (1,741 errors in one window, the watchdog's count cleared at
       each slip, the 8-bit retrain count wrapping).
     - Serious
     - Traffic windows are judged only while PRBS is sent. In mission mode a slip is found by the granted
       probe. The retrain count saturates at 255.
     - Logic bench cases ``mission_random_8mm`` and ``mission_worst_8mm`` (DBI off) and ``dbi_random_8mm``
       and ``dbi_worst_8mm`` (DBI on): 1,276 words each after training, every one back exactly 4 word clocks
       later, no retraining.
   * - Q2
     - With re-centring on and the reset interval of 64, the probes took about three quarters of the words
       after training, and nothing told the controller which.
     - Serious
     - Re-centring starts only on a grant: ``update_request`` and ``update_grant`` (after dfi_phyupd_req and
       dfi_phyupd_ack), STATUS bits for a waiting and a granted request, the interval counted in carried
       words (reset 1,024), ``rx_valid`` for the words that come back. ``doc/training.rst`` gives the pause
       (250 words at 8 mm, typical tables).
     - ``mission_recentre_granted_8mm`` (pauses only while granted, no code moved and no window measured
       without a grant, no word lost) and ``mission_recentre_refused_8mm`` (no probe at all).
   * - P2
     - Once traffic is judged only on PRBS, a refused grant would hide drift: 2 ps/us uses the 0.217 UI
       margin in about 54 us with ``trained`` still high.
     - Serious
     - The slice counts the words carried since the codes were last checked, and past DRIFT_BUDGET (reset
       2,048 words) sets STATUS bit 4. A probe that finds a slip retrains without another grant.
     - ``mission_ramp_refused_8mm`` (the bit rises at 16.4 us, the table's run is used up at 67.4 us),
       ``mission_recentre_refused_8mm`` (the bit at DRIFT_BUDGET + 1 words) and ``mission_step_granted_4mm``
       (slip, retraining, the words between the step and the probe printed).
   * - Q3
     - After the Vref recheck widened the run by more than 4 codes (89 to 136 found, 82 to 136 true), the
       edge seek started at 85, which passed at once and was stored as the edge.
     - Moderate
     - Each edge walk goes outward until a code fails, then back to the first code that passes.
     - ``recheck_widens_8mm`` (a table whose run at the rechecked Vref is 7 codes wider below) and every
       training case, whose stored edges are judged against the table's own passing run within a code.
   * - Q4
     - The DBI testbench looped the encoder into the decoder of one instance, so decoding could not fail,
       and no case ran mission data.
     - Moderate
     - The DBI cases send a controller's words through the slice's pins and decode them at ``rx_data``; the
       encoder's own test reads the pins back with the testbench's inversion. The encoder now starts from the
       last bit-time on the wire, so the first word after training or a pause keeps 4 transitions too.
     - ``dbi_random_8mm``, ``dbi_worst_8mm`` (at most 4 transitions a bit-time with the DBI pin, every word
       decoded) and ``dbi_encoder``.
   * - P3
     - A failing new case would put ``logic_bench`` in pending, and the planted fault ``recentre_sign``
       caught by that row would catch nothing.
     - Moderate
     - The bench prints its failures by group (training, drift, mission, failure codes, DBI), each an own
       row, and ``recentre_sign`` is aimed at ``logic_drift``.
     - The rows ``logic_training``, ``logic_drift``, ``logic_mission``, ``logic_failure_codes`` and
       ``logic_dbi``; the fault run in the whole check.
   * - Q14
     - ``make lane`` on a fresh clone stopped at every lane row with "there is no file
       build/gds/strobe_delay.gds", since nothing drew the layout that the configuration simulates.
     - Moderate
     - The bench targets draw the line first (``blocks lane: install channel layout``).
     - ``make lane`` and ``make blocks`` from fresh clones (design notes, Logic).
   * - Q5
     - ``kobus.lane.sampling_margins`` read the slicer clocks at mid-swing, while the slicer samples about
       43 ps later at tt, so the lane's own setup and hold read 0.23 / 0.44 UI over 8 mm where the sampling
       instant gives about 0.32 / 0.35 UI.
     - Serious
     - The lane's setup and hold are read at the clock edge plus the corner's sampling delay from the aperture
       run (the middle of the aperture at the budget's overdrive), printed for both channels and both phases.
     - The project's own rows ``lane_setup_8mm``, ``lane_hold_8mm``, ``lane_setup_4mm`` and ``lane_hold_4mm``
       (at least 0.15 UI at every corner, transistors, no jitter), 0.31 / 0.35 UI at tt over 8 mm in the
       whole check of commit 3eb13a7 and at least 0.36 UI elsewhere; ``test_sampling_margins_at_the_sampling_instant``.
   * - Q6
     - ``model.margins.log10_ber`` renormalised Gaussian jitter on +-5 sigma, so jitter alone could not close
       the eye: -646 at tt over 8 mm where jitter alone gives at least -11 for a crossing 50 ps away.
     - Serious
     - Each bit's error probability sums the jitter's mass in every 1 ps cell of the UI about the eye's centre
       times the noise's tail there, and the jitter's mass beyond the UI counts as errors.
     - ``model.margins.log_error_rate`` against closed forms: a square eye (2 Q(d / sigma)), a shifted
       instant, a flat margin (Q(m / sigma)), an eye open past the grid, bits in either order, garbled input.
   * - Q7
     - The aperture was taken from 40 mV of overdrive, but the margins leave the slicer about 28 mV at the
       eye's edge (the noise band; the offset moves the slicer's own threshold). The old slicer's spread from
       28 mV was 125 ps at ss against 46.9 ps from 40 mV.
     - Serious
     - The aperture run takes its smallest overdrive from the budget's band with the corner's measured Vref
       ripple (``model.budget.aperture_overdrives_mv``), and the budget refuses an aperture from another
       overdrive. The search runs from -250 to 350 ps, and a case that cannot decide inside it is charged the
       whole search, so that a slicer too slow for the eye's edge fails the margins instead of stopping the
       bench. The slicer was mended for this (Q10): at ss its aperture from 28 mV went from 153 to 28 ps.
     - The margin rows at every corner; ``test_aperture_from_the_eye_edge_overdrive``,
       ``test_budget_refuses_an_aperture_from_another_overdrive``, ``test_aperture_overdrives_follow_the_dac_run``.
   * - Q8
     - The thermal term was 14 mV of whole height, 3.5 sigma a side of the stated 2 mV.
     - Moderate
     - 28 mV, 7 sigma a side.
     - The margin rows; ``test_budget_sums_to_its_terms``.
   * - Q9
     - The offset term assumed a Vref for each pin (3 sigma over root 2, 14.8 mV a side), where one ladder
       serves 36 slicers.
     - Moderate
     - Training sums the checkers of all 18 pins, so the trained Vref sits mid-way between the extreme slicers:
       half the 99.865 % point of the range of 36 offsets, 3.33 sigma, 23.3 mV a side with the stated sigma
       of 7 mV. The mismatch deck slicer_mc is to check that sigma in an own row, not feed it.
     - The margin rows; ``test_range_of_two_samples_in_closed_form``,
       ``test_worst_of_the_ladder_sits_half_the_range_away``; the own rows ``slicer_offset_sigma``,
       ``slicer_offset_low_sigma`` and ``slicer_offset_high_sigma`` (``slicer_mc``, 16 samples at tt).
   * - Q10
     - At ss, 1.14 V and -40 C with ref at half the supply the slicer did not resolve 5 mV, and 20 mV took
       about 500 ps.
     - Serious
     - The NMOS input pair moved to L = 0.25 um and the latch NMOS to L = 0.2 um, where SG13G2's NMOS draws
       two to four times the current a micron of width near threshold; p and n are precharged to full VDD by
       PMOS, which removed the memory of the previous input that had widened the aperture at ss; the latch and
       its loads were made small (design notes, Receiver). 5 mV at half the supply now takes 427 ps when cold
       (slicer deck, schematic), inside the row's 450 ps.
     - The project's own rows ``slicer_cold_resolves`` and ``slicer_cold_decision`` (``blocks`` at ss runs
       one slicer deck at -40 C).
   * - Q11
     - Block runs were kept under a digest in ``build/runs`` and reused by the other bench of a corner and by
       the fault copies; waiting on its locks, the check ran 3 ngspice jobs on 8 cores for minutes and 22 at
       other times.
     - Serious
     - The store and ``kobus/runcache.py`` are gone: every bench runs its own decks in its own folder every
       time. Every block run is a plain testbench in ``benches/`` completed by generated includes, the decks
       were cut by measured levers (design notes, Bench runs), and a bench's parallel runs are sized from the
       cores (lane benches a quarter, blocks benches an eighth).
     - The whole check's wall time, cores and CPU of each bench, printed by ``.ci/run`` and recorded in the
       README.
   * - Q12
     - The README reported figures of runs that had not finished.
     - Moderate
     - The README's result tables come from one complete whole check of the submitted commit, and each names
       it.
     - The README's CI section.
   * - Q13
     - The design notes said strobe_rx starts high or low by the deck's element order.
     - Note
     - Three 6 ns windows of the ss lane deck in three element orders (as landed, strobe_rx first, the delay
       line and clock tree first) gave the same slicer clock edges to 0.1 ps; the note now says so and keeps
       the warning for a new receiver.
     - Design notes, Strobe start-up.
   * - P1
     - Without the store both circuit faults would rerun ``blocks`` at every corner, and the budgets could not
       all hold.
     - Moderate
     - The runs of a check were counted (README, CI). ``slicer_tail_width`` is aimed at ``slicer_cold_decision``
       in the short ``slicer`` bench and ``dac_tap_swap`` at ``dac_monotonic`` in the short ``dac`` bench, so
       no fault reruns ``blocks`` or ``lane``. The lane's 40 CPU minutes and the check's 200 are not raised.
     - ``lane_cpu`` and ``check_time`` in ``signoff/pending``; the fault runs of the whole check.
   * - P4
     - The logic bench's committed typical case goes stale when a circuit changes.
     - Moderate
     - ``make case`` remakes ``tests/cases/model_tt.json`` and records a digest of the circuits, channel,
       layout script, testbenches and characterisation code it was made from; a bench may run a deck at a
       condition its own row names (the slicer at -40 C in the ``slicer`` bench at ss).
     - ``test_committed_case_matches_its_sources``; ``slicer_mc`` checks the stated offset sigma in own rows.

Third review, after the mission-data, margin and bench repairs
--------------------------------------------------------------

The landed slice was read again: the mended slicer and its runs, the lane deck and its waveforms at tt and ss
over 8 mm, the budget terms ``blocks`` prints, the controller interface, the faults and the pending list,
with a clean-clone whole check and a controller bench of random words around ``kobus_slice``. A reader of the
two items that finish the specification added V1 to V6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - No circuit fault moved a row of the model: ``slicer_tail_width`` failed ``slicer_cold_decision`` and
       ``dac_tap_swap`` failed ``dac_monotonic``, both transistor rows.
     - Serious
     - ``slicer_tail_width`` is aimed at ``setup_8mm``. Proved on a copy at every corner (design notes, "A
       circuit fault on a row of the model"): at ss the aperture run leaves the eye edge's overdrive
       undecided, no strength passes, and the 8 mm setup margin reads -0.647 UI; tt and ff buy it back.
       ``slicer_cold_decision`` stays a row.
     - The fault runs of the whole check (``blocks`` rerun at every corner); in those of commits bf22fb8 and ebd3f3a the
       fault's copy read -0.671 UI at ss and at most 0.318 UI elsewhere, and was caught.
   * - U2
     - At the reset values re-centring paused about 18 % of the word clocks (a pause of about 222 word clocks
       every 1,024 carried words).
     - Moderate
     - A pause probes one code at each stored edge and checks the new code (135 word clocks over 8 mm, 153
       over 4 mm). RECENTRE_INTERVAL resets to 32,768 words and DRIFT_BUDGET to 49,152, chosen from the strobe
       path's drift over temperature at tt (0.27 ps per degree, ``make strobe-drift``) at an assumed die slew
       of 2 C/ms, 0.55 ps/ms against the 8.4 ps/ms at least that one code a pause follows; the grant is
       assumed within 8,192 word clocks (``doc/training.rst``).
     - ``mission_recentre_at_reset_8mm`` and the project's own row ``recentre_share`` (0.41 % against 1 %).
   * - U3
     - Benches that run side by side could ask for more ngspice runs than there are cores.
     - Moderate
     - Every CPU-bound job (ngspice runs, Icarus and Verilator builds and runs, the flow) takes its cores
       from one pool of the machine's cores (``kobus/cores.py``), shared by every bench of a check and the
       copies faults run in; each bench prints the most it held, and ``.ci/run`` the most the check held.
     - ``tests/test_cores.py``; the check's printed figure (8 of 8 cores at most, 426 jobs, in the whole
       check of commit ebd3f3a; README, CI).
   * - U4
     - This table lagged the review.
     - Note
     - These rows.
     - This table.
   * - U5
     - CPU figures depend on the machine: the same kind of check took 303.0 and 202.8 CPU minutes on two
       8-core machines.
     - Note
     - Each CPU figure names its machine, and the lane bench prints each lane's ngspice CPU seconds with its
       accepted time points and Newton iterations (``lane_cpu_8mm_s``, ``lane_timepoints_8mm``,
       ``lane_iterations_8mm`` and the same for 4 mm), which do not depend on the machine.
     - ``test_transient_counts_read_points_and_iterations``; ``lane_cpu`` and ``check_time`` in
       ``signoff/pending`` give both.

The two items that finish the specification
-------------------------------------------

A reader of the two items that finish the specification worked cases through them before they were handed on.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A 1 % row on re-centring could pass without a single pause: re-centring resets disabled and the
       mission cases last 1,250 word clocks, while a 1 % share at a 222-clock pause needs about 22,000 words.
     - Serious
     - A case of its own with re-centring enabled and every other register at reset, run until three
       requests, failing with fewer pauses or with STATUS bit 4 set; DRIFT_BUDGET (49,152) above the interval
       (32,768) plus the grant wait assumed (8,192) and at most 65,534.
     - ``mission_recentre_at_reset_8mm`` (three pauses of 135 word clocks in 98,763 after training) and the
       row ``recentre_share``.
   * - V2
     - A row on the budget's aperture term is a transistor row, since the term is the aperture run's figure.
     - Serious
     - The circuit fault aims at a margin row of the model (``slicer_tail_width`` at ``setup_8mm``), and the
       check's CPU counts the ``blocks`` reruns at every corner.
     - The fault runs of the whole check: in that of commit ebd3f3a the copy's ``blocks`` took 10.8, 11.6 and
       11.1 CPU minutes at tt, ss and ff, and the three faults 1307 s of wall time.
   * - V3
     - ``delay_mc`` at about 44 codes would cost about 5 CPU minutes a sample.
     - Moderate
     - Only the codes where a step can lose its sign (every tap change and one interval), the line alone:
       3.7 CPU minutes a sample; the four mismatch benches took 40.8 CPU minutes for all their samples run
       alone, and 45.5 in the whole check of commit ebd3f3a (delay_mc 3.9 to 4.8 a sample).
     - Each bench's printed CPU in the whole check.
   * - V4
     - The finished check needs about 394 CPU minutes, past the plan's 60 minutes on 8 cores.
     - Moderate
     - The aim stays 60 minutes; every CPU-bound job, the flow's cores and the Verilator cases too, takes
       its cores from the machine's pool (U3).
     - ``check_time`` in ``signoff/pending`` with the measured figure and the machine (4551 s and 333.7 CPU
       minutes on 8 cores for commit ebd3f3a).
   * - V5
     - The datasheet asked for figures no bench prints (the 4 mm BER, the 16 mm lane's margins, BER,
       latency and slack).
     - Moderate
     - The 16 mm lane prints them and ``blocks`` prints ``log10_ber_4mm``.
     - ``blocks`` prints ``log10_ber_4mm`` at every corner, and ``lane16`` prints the 16 mm lane's errors,
       bits, codes, eye, own margins, latency, slack and energy with the model's eye, margins and BER at its
       codes, at every corner of the whole check. ``doc/datasheet.py`` fails on a figure that no run printed.
   * - V6
     - strobe_rx's duty, the even against odd clock skew and each slicer's sampling instant were charged from
       nominal runs, though matching sets them.
     - Moderate
     - ``clock_mc`` and ``slicer_mc`` measure their sigmas, and the budget charges a stated sigma for each
       (3, 3 and 1 ps: 9 ps, 9 ps and 6.7 ps of width), each held to the bench by an own row.
     - The own rows ``strobe_rx_duty_sigma_inn``, ``strobe_rx_duty_sigma_inp``, ``even_odd_skew_sigma``,
       ``sampling_rise_sigma`` and ``sampling_fall_sigma``; ``strobe_rx_duty`` in ``signoff/pending``
       (10.1 ps against the plan's 10 ps).

Fourth review
-------------

Two readers with no part in the work read the slice of the first release beside a clean-clone run of its whole
check on 8 cores, one the logic's flow and its constraints at the analog side, one the mismatch benches, the
16 mm lane and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - rx_demux4's outputs change on ck4's rising edge and rx_gearbox's rings captured on the rising edge of the
       same clock after the logic's own tree, so the capture was a race between the tree's latency and the
       demux's clock-to-output; the lane's replay read the demux at the bare rising edge.
     - Serious
     - The rings and the Gray write pointer capture on the falling edge of ``even_clk`` and ``odd_clk``, half a
       ck4 period from the launch either way, and the FIFO's read point moves with them (latency stays 4 word
       clocks). ``blocks`` prints the demux's clock-to-output range from its transistor runs with its real
       load, the SDC times the group ports against the port clock with that range (-max 0.27 ns from ss,
       -min 0.10 ns from ff), and the flow prints these ports' worst slack on its own line. The replay reads
       the groups at the falling edge.
     - ``demux_clock_to_output_min_ps`` and ``_max_ps`` printed by ``blocks`` at every corner; the flow's
       ``groups_setup_slack_ns`` and ``groups_hold_slack_ns``; the latency rows of the lanes and the
       logic bench; ``tests/test_lane.py::test_replay_of_groups_that_change_just_after_the_rise`` (a group that
       changes 30 ps after the rise reads the group of the edge before at the fall and the new one at the
       rise).
   * - W2
     - Under mismatch the delay line's rise against fall had a sigma of 6.4 to 10.9 ps by code over the eight
       delay_mc samples, and the budget charged the line's term at its nominal only.
     - Serious
     - ``delay_mc`` prints rise less fall at every code that one mux carries whole, by mux path, and its
       change over 16 codes. The budget charges 3 sigma of a stated sigma at every code, in every margin and
       in the BER's fixed shifts: 11.5 ps at tt and ff (the largest code over three seed sets) and 22 ps at ss,
       where ``make mismatch CORNER=ss`` measured 21.9 ps.
     - The own rows ``delay_rise_fall_even_sigma`` (code 160) and ``delay_rise_fall_odd_sigma`` (code 240);
       ``tests/test_delayline.py`` (paths, signs, changes, garbled tables) and
       ``tests/test_model_margins.py::test_line_rise_fall_mismatch_enters_margins_and_ber``; the margin rows,
       met at every corner with every term charged in the whole check of commit 4b1db68 (0.161 / 0.175 UI
       over 8 mm at ss the least), with training's minimum strength at 3 over 8 mm and 2 over 4 mm.
   * - W3
     - Each stated sigma was the first fixed-seed result rounded up, and the rows drew the same seeds every run.
     - Moderate
     - Every sigma row was run once more on seed sets 2 and 3 outside CI and the figures are in the design
       notes (Mismatch); a stated sigma that a set exceeded was raised to it: the slicer's offset at 29 % to
       8 mV, strobe_rx's duty to 3.5 ps, the tree's even against odd to 5 ps. ``slicer_mc`` and ``clock_mc``
       take 32 samples.
     - The sigma rows at their sample counts in every whole check; the seed sets in the design notes.
   * - W4
     - The transmit half had no mismatch run and no term, though one delay code serves 18 pins.
     - Moderate
     - ``tx_mc`` runs one pin's tx_ser8 and tx_driver with its pads, bump and 8 mm channel at strengths 1 and 2
       under each sample and prints the launch of rising and falling bits and the width of even and odd
       bits at the pad. The budget charges the launch at half the range of 18 pins and the bit width at
       3 sigma, with strength 1's sigmas (13.5 and 5 ps) at strength 1 and strength 2's (5.5 and 3 ps) at 2
       to 4.
     - The own rows ``tx_launch_rise_sigma``, ``tx_launch_fall_sigma``, ``tx_even_width_sigma`` and their
       ``_s2`` rows; ``tests/test_txbench.py`` (known pins, both orders, missing and extra crossings) and
       ``tests/test_model_margins.py::test_transmit_half_is_charged_everywhere``.
   * - W5
     - A failed 16 mm training gated nothing, and the datasheet labelled the model's codes as trained.
     - Moderate
     - Own stretch rows on the 16 mm training failure and on the bits compared; the datasheet shows a failed
       training as a failure.
     - The stretch rows ``training_16mm`` (at most 0) and ``prbs_16mm_bits`` (at least 127);
       ``tests/test_datasheet.py``.
   * - W6
     - The final timing read the SDC before the parasitics, took one RC for both Liberty corners, and counted
       no electrical or unconstrained violators.
     - Moderate
     - ``flow/timing.tcl`` reads the SPEF, the SDC and the SPEF again, times slow on max RC (capacitance times
       1.12) and fast on min RC (times 0.88), and prints check_setup's warnings and the slew, capacitance and
       fanout violators at each corner. Route violations are counted before the fill cells go in.
     - The own rows ``flow_unconstrained``, ``flow_setup_checks``, ``flow_max_slew``,
       ``flow_max_capacitance`` and ``flow_max_fanout``; ``tests/test_flowreport.py`` (each count, both
       orders, a missing section).
   * - W7
     - The whole check ran at 4.45 cores busy on average on 8, the flow starting 32 minutes in.
     - Moderate
     - The benches are listed longest first, every run of the check asks the machine's pool of cores at once
       and is served by rank (the flow, then the lanes' transistor runs, then their block runs), and
       ``blocks`` runs its block runs side by side. ``.ci/run`` prints the cores busy on average.
     - ``tests/test_cores.py``; the whole check of commit 4b1db68 took 3856 s and 446.8 CPU minutes on 8 cores,
       6.95 cores busy on average, against 4,913 s at 4.45 before; ``check_time`` in ``signoff/pending`` with
       that figure, since the hour is still missed.
   * - W8
     - The line's stand-in load was smaller than rx_clktree's input, the sampling-instant search used a faster
       edge than the lane's, mismatch ran at tt alone, and the line's 10 ps aim was not in the pending list.
     - Note
     - The line's load is the tree's 2/4 um input inverter with 30 fF for its phase splitter; the aperture
       search runs again at 1.9 mV/ps and the budget charges the wider; ``make mismatch`` ran once at ss and
       at ff (design notes, Mismatch at ss and ff) and the budget charges a corner's sigma where it is
       larger; the aim stands in ``signoff/pending`` as ``line_rise_fall``.
     - ``aperture_lane_slope_ps`` printed by ``blocks`` at every corner;
       ``tests/test_model_margins.py::test_aperture_is_the_wider_of_the_two_edges`` and
       ``test_stated_sigmas_by_corner``; ``line_rise_fall``, ``vref_step_ff`` and ``slicer_mc_ss`` in
       ``signoff/pending``.

Fifth review
------------

Two readers with no part in the work read the slice of commit b47962a beside a clean-clone run of its whole
check on another 8-core machine, one the circuits, benches and budget, one the logic, the flow, the check and
the claims, and a third read the repair items drawn from their findings (Z1 to Z9). The rows below are the
findings fixed so far; Y2 to Y7, Y9 and the findings Z1 to Z4 and Z7 to Z9 on the items that follow are not
fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - ``flow/timing.tcl`` read every slack to two decimals, so a path 3 ps short printed ``0.00`` and met the
       slack rows' 0 ns; the setup at slow was recorded as 0.00 ns with its sign unknown.
     - Serious
     - Every slack table is printed with 4 digits and ``kobus.flowreport`` refuses fewer. Read so, the layout
       of commit b47962a had 0.0009 ns of setup at slow and 0.0753 ns of hold at fast. The repair after global
       routing now times max RC at slow and min RC at fast as the final timing does, and keeps 0.15 ns of hold
       in hand: 0.2647 ns of setup and 0.1439 ns of hold by hand (design notes, Slack to the picosecond),
       nothing changed in the clocks, port budgets, derate, RC scales or path exceptions. The demux groups'
       slack and the demux's clock-to-output against the SDC's bounds have rows of their own.
     - ``tests/test_flowreport.py::test_a_path_4_ps_short_fails_the_setup_row`` (OpenSTA's line for a path
       4 ps short reads -0.004 ns, under the row's 0) and ``test_a_slack_table_to_two_decimals_fails``; the
       rows ``flow_setup_slack`` and ``flow_hold_slack`` and the own rows ``flow_groups_setup_slack``,
       ``flow_groups_hold_slack``, ``demux_clock_to_output_late`` (at most 270 ps) and
       ``demux_clock_to_output_early`` (at least 100 ps) in every whole check.
   * - Y8
     - On a machine 1.76 times slower the whole check failed: ``blocks``, ``logic`` and one ``delay_mc`` sample
       passed their 90 minutes while waiting in the pool behind the lanes, so 26 rows gave no value and two
       faults could not be judged.
     - Serious
     - Every bench has 240 minutes, at least twice the longest bench's wall time in the check of commit
       431a701 on a machine about 1.7 times slower (``blocks``, 104.9 minutes, most of it waiting); the hang
       guards are the runs' own time-outs, counted once a run holds its cores, and each step of the flow
       and its final timing have their own (90 minutes for the routing, 15 for the timing). ``.ci/run``
       prints each bench run's wall time against its minutes and the check's wall time doubled against CI's
       120 minutes less what ran before the check. That check of commit 431a701 passed but took 7230 s, over
       CI's 7200; the flow now holds 3 cores once for 4 threads rather than 4, ``slicer_tail_width`` reruns
       ``blocks`` at ss alone (the own row ``setup_8mm_ss``), and the delay table runs in two parts (design
       notes, The check on a slower machine). The check of commit ca39ab7 then did not finish within 7200 s
       on the machine that runs CI. Waiting jobs now block on the ticket ahead instead of polling the pool
       (about 25 CPU minutes of polling in the check of commit 78d3097), the tests and the drawn line's check
       run beside the slice's at the pool's top rank, and the flow skips the stock reports no figure reads
       (same databases and slack). The closing check of commit 1fe0d6d took 6485 s and 789.5 CPU minutes
       on the slower machine (7034 s and 822.0 for commit 78d3097), every bench under half its minutes. The
       closing check of commit f286746, on a machine as fast as that of commit 4b1db68, exited 0 in 3585 s and
       435.6 CPU minutes (446.8 for commit 4b1db68), every bench run under half its minutes (the tightest
       ``blocks`` at ff, 55.4 of 240), and its 59.6 minutes doubled fit CI's 120 by 0.7 minutes. Its CPU is
       stated per bench in the README (CI) against the aim of 370 CPU minutes, which is missed by 66: the
       lane bench's 40 a corner and the flow's 30 would bring it to about 361. The stock flow's
       ``REMOVE_ABC_BUFFERS``, first read as halving the flow, saved none side by side on one machine (61.4
       against 60.8 CPU minutes) and was taken out again (design notes, The check on a slower machine). The
       closing check of commit 3b86d0f, without it, exited 0 in 3901 s and 473.0 CPU minutes, every bench run
       under half its minutes (the tightest ``blocks`` at ss, 61.0 of 240), but its 64.9 minutes doubled do
       not fit CI's 120, by 9.9 minutes; its lanes, ``lane16`` and flow took 7 to 20 % more CPU than in the
       check of commit f286746, the cause not traced. The flow now runs 3 threads on its 3 held cores, and
       the drawn line's check runs before the slice's holding 7 cores, its benches in a pool of 4 of them, so
       that neither runs more jobs than it holds (design notes, The check on a slower machine). The closing
       check of commit c1f513e exited 0 in 3700 s and 442.6 CPU minutes, every bench run under half its
       minutes (the tightest ``blocks`` at ff, 56.4 of 240); its 61.6 minutes doubled miss CI's 120 by 3.2.
       ``lane_cpu``, ``flow_cpu`` and ``check_time`` stay in ``signoff/pending`` with these figures.
     - ``kobus.checktime`` in every CI log, with ``tests/test_checktime.py`` (a run at more than half its
       minutes flagged, the margin both ways, missing or garbled logs fail); ``tests/test_cores.py``
       (100 waiting jobs spend under 0.1 CPU s in 2 s, where polling spent 0.44 to 0.56); ``check_time`` in
       ``signoff/pending``.
   * - Z5
     - The flow's repair was left open in the draft of the repair items.
     - Serious
     - The repair is part of the fix of Y1 above, within the repairs that the item names.
     - As Y1.
   * - Z6
     - No time-out setting saves a machine twice as slow.
     - Serious
     - As Y8: the minutes guard against waits only, and the margin for a slower machine is printed.
     - As Y8.

Findings after the fifth review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Quiet eye
     - Closed regions between eyes under the 8-code step merged two runs, and 15 of 48 quiet-eye cases missed.
     - Moderate
     - The second sweep repeats in finer steps until two steps of closed region bound its run.
     - ``logic_quiet_eye``
