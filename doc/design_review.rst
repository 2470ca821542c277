Design review
=============

The plan was reviewed before design work began, and again later by reading the plan and the
specification. Each fault that was shown with a failing case is listed here with its severity,
the fix, and the test or run that covers it. Where that test is not built yet, the table says
so and names the bench or test that will hold it. Nothing in the first review was simulated.
The second review's cases were checked against the first closed-loop runs where a run could show
them.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The injection switch sits at the stage 4 crossing, near vdd - Vsw/2. With its gate at vdd
       and its body on vss, an nfet_01v8_lvt has about 0.4 V of gate drive against a 0.58 V
       threshold at ss and 1.71 V, so beta is near zero in lock.
     - High
     - The swing controller holds the delay cell's low level near 0.45 V, so the crossing sits
       near 1.1 V. The switch sits in an isolated p-well biased near the crossing.
     - The injection bench (``python3 -m ullic.bench_inject``, ``make beta``) measures beta at
       tt, ss and ff at -40 and 105 C. Built.
   * - 2
     - A band search against one threshold can leave the ring a whole band step from the target,
       beyond the DAC's reach and the injection's pull-in range. The ring then slips while the
       detector's decisions average to zero, and lock rises off frequency.
     - High
     - A fourth count picks the nearer bracketing band, both end bands are counted before
       cal_fail, the DAC is set from a count before injection, and lock needs a slip-free count.
     - The logic's cocotb bench (row logic_bench) runs the target at 0.1, 0.5 and 0.9 of a
       bracket, the ring 2, 4 and 7 % off, and a ratio change while locked (built). The model
       bench (row cold_start_lock) runs the logic around a model whose injection is periodic in
       the output period and gated by the window (built).
   * - 3
     - With the divided edge taken from the crossing that the injection pulls, the detector sees
       only (1 - beta) of the error, so its skew counts 1/(1 - beta) times. At beta 0.7 a 15 ps
       detector gives a -29.9 dBc spur.
     - High
     - The pulled crossing is kept, beta is held at 0.6 or below, and refd is a replica of the
       divided-edge path so that detector offset plus replica error stays under 10 ps. The
       loop runs show that this does not hold: where the phase response is steep the pulled
       crossing's divided edge carries almost no phase, and starts at coarser steps overshot
       (see the design failures). Taking the divided edge from stage 3 with a replica delay
       cell in the pulse path (the architecture's first way) is not built yet.
     - The loop bench's reference_spur rows (built), and the detector bench
       (``benches/bbpd_offset.sp``), which bisects the skew at which early changes at every corner
       (row detector_offset_corners) and in 30 mismatch samples at tt (row detector_offset). Built.
   * - 4
     - With a 1/16-LSB step, one period of latency and a 2 MHz DAC pole, the tracking loop
       limit-cycles at 3 to 6 MHz, and supply ripple entrains it past the 12 ps limit.
     - High
     - Fine step 1/128 LSB (7 fraction bits), coarse step 1/4 LSB in acquisition, a MASH 1-1
       sigma-delta, and two DAC poles near 4 MHz.
     - The loop bench runs the tracking integrator at the fine step in lock (built). The model
       bench (row deterministic_jitter) holds the integrator, its delay, the sigma-delta and the
       DAC's two measured poles (built). The comparison with transistors (row model_agreement)
       is not built yet.
   * - 5
     - Walking back a 2-LSB step at 1/16 LSB a period outlasted the 32-window loss rule, so the
       plan's own step test restarted the band search.
     - Medium
     - Loss of lock comes only from a slipped count or a code at 0 or 63.
     - The logic clears lock only on a missed hit, a count other than 128 in a window, or a code
       at 0 or 63 (``tests/tb_ctrl.sv`` and the logic bench, built). The loop bench's 0.1 %
       reference step (``make agreement``) is built but not yet run to a figure, so row
       model_agreement stays open.
   * - 6
     - On loss of lock the band search ran with clk_out live, so the fabric saw 770 MHz at ratio 6
       for about 3 us.
     - High
     - spine_buf gates the clock glitch-free, en follows lock, and relock first retries from
       the held codes.
     - The spine buffer bench (``benches/blocks/spine_buf_tb.sp``) toggles en at every phase of
       clk. The logic bench's slip case checks that lost is set, en falls and relock starts from
       the held codes (built).
   * - 7
     - Rows without their bench, listed under keys with no colon, cover nothing, so every
       landing would end SIGNOFF FAIL.
     - Medium
     - A missed row is listed as ullic:spec:ROW. Cells, views and faults not built yet are listed
       under keys with no colon.
     - CI's ``signoff run``, which must end SIGNOFF OPEN or PASS. Built.
   * - 8
     - With a 14 % top band step and a 17 % DAC span, adjacent bands overlap by 2.6 % at typical
       and 1.2 % at cap high.
     - High
     - The band unit is about 0.10 of the fixed node load, which gives a top step near 10 %.
     - The osc bench's rows f_low, f_high and band_overlap at every corner and at -40, 27 and
       105 C. Built.
   * - 9
     - The CI budget counted three loop runs where the rows need five, and block benches ran
       again inside every model and loop run.
     - Medium
     - Every run is counted, and each loop run is held to 10 minutes on one core.
     - The loop run's time is measured and recorded in the README. Built.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A switch across a differential stage pulls the rising and the falling crossing alike, so
       the correction repeats every half output period. A ring started near 90 degrees off can
       lock half a period away, and the detector then sees a steady error of Tout/2.
     - High
     - Confirmed in the behavioural loop, and on transistors, where a switch across stage 4
       pulled a crossing 0.3 of a period off by 174 ps (injection bench, schematic, tt). A comparator on stage 4 now passes the
       pulse only from just after the falling crossing of op to an eighth of a period after its
       rising crossing, and the divider's window opens a period before the wanted crossing. At ff
       the pull near the falling crossing is still 64 to 100 ps (injection bench, schematic), so
       the case stays open there. A comparator whose delay follows the band cut it to under
       0.3 ps but passed a ring lagging by a quarter period only at tt and ff, so it was not
       taken.
     - The injection bench's phase sweep (``wrong_pull_ps``) and the loop bench, started with the
       ring 90 degrees behind the reference. The model bench starts from 16 phases round the output
       period at each ratio (row capture, built, not met).
   * - 2
     - The reference spur is never measured with the extracted ring, so layout coupling that
       raises the switch's kick goes unseen.
     - High
     - Once ring_core is drawn, the osc, model, noise and loop benches include the netlist
       extracted in the same build and fail if it is missing.
     - Not built yet (no layout). Listed in signoff/pending.
   * - 3
     - Band and code are chosen once at the start-up temperature, so warming up after lock can
       run the code to its end stop and stop the fabric clock.
     - High
     - A check at every corner and ratio that chooses band and code at one temperature and supply
       extreme, moves to the other, and requires the code to stay off its end stops.
     - The model bench locks at one end of -40 to 105 C and of 1.71 to 1.89 V, moves to the
       other and back, and prints the code's margin from its end stops (row code_margin, built).
   * - 4
     - A lock detector that counts cnt over a window cannot see a slip of one output period, so
       lock can stay high while the ring runs free.
     - High
     - win is sampled with every reference pulse, lock rises only if it was high in every period
       of the window, and a miss clears lock and sets lost.
     - pulsegen samples win into hit at every reference edge, and the logic clears lock on the
       first miss (``tests/tb_ctrl.sv``, the logic bench's slip case, and the loop bench, whose
       runs start in lock and fail if en falls). Built.
   * - 5
     - No bench starts the controllers from power-off, so a dead or slow start-up at slow and cold
       would go unseen.
     - High
     - A transistor bench that ramps the supply from zero at each corner and temperature, with
       oscillation required and the settling time fed to the model and the sequencer.
     - The power-up bench (``python3 -m ullic.bench_powerup``) ramps the supply from 0 V over
       1 us with the cells on the ring's path and the logic's reset levels, at every corner at -40
       and 105 C (rows powerup_start and powerup_time). Built. After the controllers'
       supply-rejection rework, a start-up hold in the bias controller brought ss at -40 C back
       within the bound (see the design failures).
   * - 6
     - One fit of the ripple response through every edge averages the error before and after
       each pulse, so it reports about 0.74 of the real deterministic jitter.
     - Medium
     - The ripple response is fitted separately for each of the N edge positions in the
       reference period, and the peak-to-peak is taken over all the fits.
     - ``ullic/jitter.py`` fits each edge position on its own, with its tests; the model bench
       uses it for row deterministic_jitter (built).

Review of the first closed loop
-------------------------------

The first loop on transistors was reviewed by reading every netlist and the lock transient, and
by running CI on a clean clone. The figures in the last column come from the runs named in
``README.md`` and ``doc/failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The clean-clone CI ended SIGNOFF FAIL on a slower machine because two loop runs passed the
       bench's 20-minute time-out.
     - High
     - Loop runs start in lock with their fraction preset and last 75 reference periods. Every
       bench's time-out is at least twice its measured time (loop 40 minutes).
     - The whole CI run, its time recorded in the README.
   * - R2
     - The output converter read stage 4, which the switch shorts, and put the spur at clk_out at
       -22.6 dBc.
     - High
     - clk_out comes from stage 2 through its own converter. Stages 1 and 3 carry a dummy of the
       converter's input.
     - Rows reference_spur_typical and reference_spur: -42.5 to -46.0 dBc at tt and -45.7 and
       -45.4 dBc at ss and ff (loop bench, schematic, clean-clone CI run of 745adce). Met, but
       read while the code was still walking at four of the five points (see R5).
   * - R3
     - A pfet_01v8_lvt carries the injection where the specification names an nfet_01v8_lvt, and
       beta and the wrong pull miss their targets.
     - High
     - An nfet switch with a boosted gate and a well from the swing controller's reference was
       built and measured (beta 0.04 to 0.73), but held the ring only loosely at ss in the loop,
       so the transmission gate stays. Its driver and series poly were resized, which moved
       beta from 0.69 to 0.93 down to 0.62 to 0.83. A weaker gate lost lock. Open.
     - Row injection_beta (inject bench), listed in signoff/pending with its figures. Rows
       injection_wrong_pull (0.23 to 1.14 ps) and injection_well are met.
   * - R4
     - No pulse reached the ring at ss.
     - High
     - The divider's window path and pulsegen's enable gate were widened, so the window opens
       sooner with a sharper edge.
     - Row lock at ss: pulses reach the ring and the logic holds lock, spur -45.7 dBc, but the
       detector is early in every judged period, so the bench gives locked 0 (loop bench,
       schematic, clean-clone CI run of 745adce). With the phase response measured in each
       ratio's own band, the model's row capture misses 25 of 48 start phases at ss (model
       bench, schematic blocks, ``make model-tables``), from 46 with ratio 8's figures.
   * - R5
     - The loop was judged before it settled.
     - Medium
     - The integrator's fraction and idac's filter are preset from the calibration, and a run is
       locked only if the correction's drift across the 32 periods before the judged window is
       under 1 % of an output period and the detector gives each decision in at least an eighth
       of the judged periods.
     - The loop bench prints trend_ps, settled and balanced with every run. The detector was
       still one-sided at the end of every run (rows lock and lock_typical, listed).
   * - R6
     - The logic drove the analog inputs from ideal bridges, and the gate was opened by an
       override.
     - Medium
     - sync, inj_en and en pass through buffers of kit transistors, the codes through 1 kohm, and
       en follows lock from the locked preset.
     - The loop deck, and lock_held in every loop run.
   * - R7
     - The ring drifts 8 to 14 % from -40 to 105 C against about 7.5 % of DAC headroom.
     - High
     - The model locks at one temperature or supply extreme, moves to the other and back.
       Attempts to cut the drift in the bias reference broke the static supply sensitivity.
     - Row code_margin: 2 to 11 codes (model bench). Met.
   * - R8
     - A well at the crossing forward-biases the switch's junctions.
     - High
     - The nfet switch's well sat 198 to 241 mV above the reference, but that switch was not
       taken. The transmission gate's p-well is tapped at 0.4 vdd, 257 to 285 mV above it,
       with no junction current.
     - Rows injection_well and injection_junction (inject bench). Met.
   * - R9
     - A hand-over to the fine step after eight toggles leaves a 7.7 us walk.
     - High
     - Gear shifts by four after four toggles, loading the mean of the last two toggle values.
       Acquisition now starts at the fine step itself, because idac's latency lets a coarser
       first step run the ring past what the pulse can hold; the gears apply when a coarser
       first gear is written.
     - Row cold_start_lock (model bench with the RTL) and the logic bench's cold starts: 13.12
       to 16.66 us at every corner and ratio in the clean-clone CI run. The case that starts at
       the 1/4 LSB gear is a listed miss.
   * - R10
     - The ring's dynamic supply sensitivity passes the deterministic-jitter budget.
     - High
     - The swing loop's capacitor, the low-level reference and the trim were reworked: 0.449 to
       0.139 %/% worst. Open.
     - Row dynamic_supply_sensitivity (osc bench) and row deterministic_jitter (model bench), both
       listed.
   * - R11
     - A run that reaches lock through a 256-period window before the spur is read costs about an
       hour.
     - High
     - The locked preset syncs once and enters lock. Reaching lock is shown by the model and the
       logic bench.
     - The loop bench (75 periods) and row cold_start_lock.
   * - R12
     - The CI plan added up to 244 core-minutes.
     - Medium
     - Loop runs are 75 periods, and the narrow-switch fault stays out of the configuration while
       its row is unmet.
     - The whole CI run's time, recorded in the README. The last run used 125 CPU-minutes, so
       about 63 minutes on 2 cores, added up from its CPU time (210 and 105 in the run before).

Review of the second landing
----------------------------

The second landing was reviewed by reading the ring's netlists, the loop bench's lock test, the
lock transients and the phase response plots, by running CI on a clean clone, and by running
cold starts of the logic around the model outside its bench. The figures in the last column
come from the development runs named in ``doc/failures.rst`` (sections "Shadow stage and refd",
"Injection window over the restoring range", "nfet switch with a replica servo", "Model on the
shadow stage", "Logic bench cases" and "Oscillator bench cost"), all on the schematic or the
model fed with schematic blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The divider takes the crossing that the pulse pulls, so the detector sees little of the
       ring's phase and stays one-sided.
     - High
     - A shadow of stage 4 (a fifth delay cell driven by stage 3, loaded like stage 4, never
       shorted) clocks the divider. refd copies the switch driver and is placed at the
       loop's restoring zero.
     - Rows lock, lock_typical, reference_spur and reference_spur_typical (loop bench). In the
       clean-clone CI run of commit "Give beta's figures with the harder-driven gate flag" every
       point locked (tt at ratios 6, 7 and 8, ss and ff at ratio 8), with idac's faster filter,
       pulsegen's narrower pulse and the harder-driven gate flag. Spurs -42.7 to -54.6 dBc.
       Met.
   * - R14
     - The window passes pulses over half a period, where the phase response pushes the ring
       the wrong way.
     - High
     - A window from stages 4, 1 and 3 and the shadow was built and kept inside the restoring
       range at all six inject points, but it cut the locked pulse and the gate flag missed the
       cut pulses, so the loop cleared lock in its first periods. It is not in this landing;
       the stage 4 window stays.
     - The inject bench on branch ``window`` printed both edges and the restoring range.
       Row capture (model bench): with the acquisition from the slow side (the DAC set's margin,
       the seek with injection off and the slip guard) the model locks from every start phase
       at every corner and ratio on the committed tables, so the window's wrong-way range is
       never entered during acquisition.
   * - R15
     - The switch is a transmission gate, not the specification's nfet_01v8_lvt.
     - High
     - Three attempts at an nfet with a replica servo (fixed gate level, ideal servo, transistor
       servo) missed beta at some of the six points. The transmission gate stays.
     - Rows injection_beta, injection_wrong_pull, injection_well and injection_junction
       (inject bench), and the open item injection_switch_nfet. With pulsegen's narrower pulse
       beta is 0.533 to 0.566 at four points and 0.609 and 0.467 at tt, -40 C and ff, 105 C
       (clean-clone CI run); the wrong pull, well and junction rows are met. beta listed.
   * - R16
     - model_agreement divides by the model's own move and is not run in CI.
     - Medium
     - The figure now compares the accumulator paths and the per-period corrections in DAC LSBs,
       over the step's own expected response (0.1 % in LSBs, about 0.2 LSB), from the
       transistors' state at the step.
     - ``make agreement`` (tt, ratio 8): 22.2 %. The step costs about 20 core-minutes, which the
       2-core budget can't take yet, so CI leaves it out. Listed.
   * - R17
     - CI took 217 core-minutes.
     - Medium
     - The osc bench's ripple tones share one transient, run in both polarities. The model
       bench measures only what the model reads. Loop runs start a sixteenth behind with 3
       pull-in periods.
     - The whole CI run's CPU and wall time, recorded in the README. The latest run took 125
       CPU-minutes and 17.8 minutes on 8 cores, so about 63 minutes on 2 (added up from the CPU
       time); the run before it, of the same benches, took 210 CPU-minutes (about 105 on 2).
   * - R18
     - The logic bench's mode-change cases never reach their own checks.
     - High
     - slip_relock, relock_search and ratio_change start from a preset lock, and the plant takes
       the new ratio's figures on a ratio change.
     - Row logic_bench, with each case's checks printed.
   * - R19
     - The narrow-switch fault has no row to fail.
     - Low
     - The patch is regenerated for the switch with its gate flag. It moved beta from 0.78 to
       0.32 at tt with the bench's former drive, but beta still misses its row at two of six
       points, so the fault stays out of the configuration.
     - The open item fault_narrow_switch. Listed.
   * - R20
     - Window comparators on stages 3 and 1 are a stage delay late.
     - High
     - Each window edge was taken from a weighted pair of two stages (branch ``window``).
     - As R14.
   * - R21
     - hit samples div678's win, so a ring window that passes nothing still gives hit.
     - High
     - hit comes from ring_core's gate flag, latched in pulsegen while ref is high and sampled at
       the falling edge.
     - The logic bench's shut_window case (lock clears in the first judged period). Each loop
       run prints the periods with a pulse and no hit.
   * - R22
     - The DAC set can leave the ring outside the narrowed pull-in.
     - High
     - The last count takes both edges of cnt (one count in 256), the DAC set carries a fraction
       of an LSB, and a second count measures the DAC gain.
     - The logic bench's dac_set_targets case and the cold starts. The DAC set now leaves the
       ring a margin (register 5, a quarter LSB) below the count's value, and the seek starts
       injection only on the restoring side: -0.247 to +0.103 % at the start, against half
       pull-ins of 0.50 to 0.67 % (logic bench in the clean-clone CI run).
   * - R23
     - The switch paragraph asked for under 300 ohm and beta 0.5 to 0.6 together.
     - High
     - The servo's target was the resistance that gave beta near 0.55 with a restoring response
       on both sides (1.02 kohm at tt). Held over corners it gave 0.46 to 0.73.
     - As R15.
   * - R24
     - A loop started 90 degrees behind waits for the narrowed window.
     - Medium
     - Each loop run starts a sixteenth of a period behind and prints the period of its first
       passed pulse.
     - The loop bench: the first pulse passed in the first period of injection in every run.

Review of the third landing
---------------------------

The third landing locked the loop on the schematic at every corner, and drew ring_core on a
branch that did not land. The review ran CI on a clean clone, recomputed the spur from that run's
rawfiles, timed the schematic ring written finger by finger, and read the ring's netlists and
records. The column on the right says what covers each case now, and what is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The spur read clk_out's rising edges only, while one falling edge a reference period came
       12 to 15 ps late.
     - High
     - The spur is read from the waveform, both edges, with each edge's displacement by
       position in the reference period printed beside it.
     - ``ullic/spur.py`` and its tests (known modulation on both edges, one late falling edge
       against an FFT of the sampled waveform). The late falling edge itself was not run down.
   * - R26
     - The drawn ring's benches cost 472 CPU-minutes, because Magic writes every finger as a
       device.
     - High
     - The benches simulate the extraction with parallel fingers merged (``layout/merge.py``).
     - ``tests/test_merge.py`` runs Magic's and the merged netlist and compares their frequency
       within 0.1 %. The whole CI run pinned to two cores took 84 minutes (CI time in the
       README).
   * - R27
     - The bank kept its size while the cell doubled, so the ring's range fell and f_low and
       f_high missed.
     - High
     - The bank scales with the cell, and the ring was drawn again compactly (25 to 36 fF on
       each output).
     - ring_top 1138.0 MHz at ss, 105 C (met). f_low is 611.7 MHz at ff, -40 C (listed).
   * - R28
     - A stronger cell was set aside for ff's power, which no row bounds.
     - Medium
     - The analog blocks at tt, ratio 8 stay under 10.5 mW.
     - power 8.525 mW at tt, ratio 8 on the drawn ring.
   * - R29
     - The drawn ring's dynamic supply sensitivity rose fourfold, not run down.
     - High
     - Runs taking one change at a time, and shielded bias wiring.
     - Bias nets drawn beside their rail. 0.227 %/% worst on the new layout (listed); the
       one-change-at-a-time runs were not made.
   * - R30
     - The ratio-6 loop settled at the edge of its trend bound.
     - Medium
     - Each run's preset is the lock point.
     - Not built. Trend 14.4 ps at tt, ratio 6 on the drawn ring (bound 16.7).
   * - R31
     - model_agreement gave no value in CI.
     - Medium
     - Each ratio-8 run goes on to the step and the comparison.
     - Not built (listed).
   * - R32
     - The drawn ring lived only on an unlanded branch.
     - Medium
     - The drawn ring lands first, with its misses listed.
     - The branch was lost and the ring was drawn again; it is on main with
       ``signoff/ring_core.toml`` and the merged extraction.
   * - R33
     - refd's copy of the switch driver is loaded for the undoubled switch.
     - High
     - Size the copy and its load from the simulated switch.
     - pulsegen XC10 was enlarged by estimate only. The detector's zero against the restoring
       zero is not printed yet, and lock misses at ss and ff (listed).
   * - R34
     - An 18 % band step cannot keep code_margin under 22 codes of drift.
     - High
     - The drift must fall.
     - code_margin stays listed (0 at ff on the drawn ring).
   * - R35
     - Landing the drawn ring fails rows that the schematic meets.
     - Medium
     - Land it with those rows listed with both figures.
     - ``signoff/pending`` and the README's drawn-ring table.
   * - R36
     - The first ripple remedies would not reach the cause.
     - High
     - Shield the bias nets, grow the amplifier's current with its compensation, and print each
       controller's loop gain and phase margin.
     - The osc bench prints both controllers' loop gain, crossover and phase margin at every
       corner (``ullic/loopgain.py``). The small-signal ripple method is not built.
   * - R37
     - The CI budget cannot hold what is added.
     - High
     - Redo the Verification table from measured costs, change the method of the costliest
       runs.
     - Costs measured (CI time in the README); the method changes are not made. The whole CI
       run pinned to two cores took 84 minutes, under the 100-minute aim.
   * - R38
     - The README gave reference_spur as met at ss and ff from loop runs that did not settle.
     - Medium
     - Show the spur only where the loop settles.
     - README drawn-ring table (tt only) and the lock row in ``signoff/pending``.
