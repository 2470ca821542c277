Design failures
===============

Each failure below was met in simulation or layout while the loop was built. The run that showed
it is named, with its cause and the fix that was kept. Figures come from the schematic, from
behavioural stand-ins, or from the extracted layout of ring_core where the entry says so.

Closing the loop on behavioural blocks
--------------------------------------

The loop was first closed with every analog block replaced by its stand-in under
``benches/behavioural/``, and the logic co-simulated in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - No pulse reached the ring after sync.
     - d_cosim delays every output by 1 ns unless told otherwise, so sync fell 1.05 ns after the
       reference edge. The divider's load then put win one ring period late, and the reference
       edge fell outside it.
     - The loop deck gives d_cosim a 100 ps delay, so sync falls about 0.2 ns after the edge, as
       the divider's load state assumes.
   * - The ring ran 4 to 6 % slow at the first pulse, beyond the pull-in range.
     - ngspice solves the operating point with every digital output at 0, so band, code and
       ratio started at 0. The DAC's 4 MHz poles then took about 150 ns to reach the preset code.
     - The co-simulation wrapper takes an output inversion mask, and the bench bridges the
       bits whose reset value is 1 through inverting bridges. The DC solution now sees the preset
       codes.
   * - The tracking loop ran the wrong way and the ring slipped.
     - The stand-in switch shorted stage 4 completely (time constant 33 ps against a 200 ps
       pulse). The crossing was pulled past the pulse, beta was about 1.7, and the detector saw the
       sign of the error reversed.
     - The stand-in's switch conductance was set for beta near 0.5, and its stages made less
       saturated, which gives a phase response close to the transistor ring's.
   * - At the coarse step the loop settled into a limit cycle of plus or minus 3 codes with a
       period near 450 ns, so the eight toggles that end acquisition took about 2 us.
     - The loop's delay is about 12 reference periods (two periods of logic latency and the DAC's
       two 40 ns poles), and a bang-bang loop's limit cycle grows with its delay and step.
     - Runs that start from preset codes start at the fine step (parameter START_FINE).
       Acquisition from a cold start belongs to the model, where it is cheap to run.
   * - The run stalled in its operating point for over 5 minutes with the transistor divider.
     - With the stand-in ring balanced, the converter held clk at mid-rail, and the TSPC
       divider's feedback loops had no unique DC solution.
     - The stand-in ring is kicked through the DC solution. The transistor ring is started from
       unbalanced outputs by an initial condition.
   * - From a start 90 degrees off, the ring locked with its falling crossing on the pulse, and
       the detector saw a steady error of half an output period.
     - Shorting a differential stage pulls the rising and the falling crossing alike, so the
       phase response repeats every half period and a start near 90 degrees can fall either way.
     - The injection is passed only in part of the output period around the wanted crossing.
       In the stand-in, stage 2's output marks the half period centred on it. The transistor ring
       uses a comparator on stage 4 (see below).
   * - With the transistor divider in place, the phase ran away after 1 us.
     - refd was 75 ps early for the transistor divider's delay. The loop then held the crossing
       75 ps ahead of the pulse, where the injection must retard the ring and the retarding part of
       the phase response saturates near 20 ps.
     - refd's stand-in delay was matched to the transistor path. The same margin applies to the
       transistor pulse generator, whose replica must keep the residual skew under 25 ps.

Swapping in the transistor cells
--------------------------------

The stand-ins were replaced one cell at a time, in the order div2, bbpd, div678, spine_buf,
d2c, refbuf, pulsegen, then ring_core with idac. Each swap was a full loop run at tt, ratio 8.
div2, bbpd, spine_buf and refbuf went in without a failure of their own.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - With the transistor ring, the operating point did not converge and the run sat in
       ngspice's transient operating-point search.
     - The initial condition held op high, so clk sat high in the DC solution. With clk high the
       TSPC flops are transparent around the Johnson loop, which then has no DC solution.
     - The ring starts with op low and on high, which holds clk low.
   * - The divider raised div one ring period early, and win missed the pulse.
     - The divider centres its accepted range of ring phases 82 ps after the reference edge
       (tt), but the crossing that the pulse pulls lies a pulse-generator delay plus a converter
       delay, about 0.46 ns, after it.
     - div678 delays sync by two long-channel inverters (about 0.38 ns at tt) before sampling
       it, so the range is centred on the pulled crossing at every corner.
   * - With the ring lagging the pulse by a quarter period, win opened 30 ps into the pulse and no
       pulse reached the ring.
     - win opened half a period before the clk edge, and that edge comes a converter and a flop
       delay (about 0.33 ns) after the ring's crossing.
     - win is also raised through the whole state before div rises, so it opens about a period
       before the wanted crossing.
   * - A closed-loop run at tt took 15 minutes on one core against a 10 minute budget.
     - About 400 transistors at 25 ps steps over 95 reference periods, after 12 free-running
       calibration runs.
     - The loop deck uses the KLU solver, the calibration brackets the band in three binary
       steps, and the run is 80 reference periods after the first pulse (16 to settle and 64
       judged).

Block design
------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The bias controller's vbn stuck at 0 V in the first operating point.
     - The PMOS-input amplifier's output branch inverts, so the loop was positive feedback.
     - The amplifier inputs were swapped.
   * - The ring latched with stage common modes alternating between 0.70 and 1.70 V.
     - With PMOS-only loads the starved tails removed the gain around the balanced point.
     - Poly resistor loads in parallel with the PMOS current sources keep the common mode high.
   * - The frequency spread between ss 105 C and ff -40 C was about 2 to 1.
     - The frequency follows the load resistance times the MIM capacitance, and both move with
       the process corners.
     - The band unit was widened to about 0.2 of the node load and the DAC span to about 33 %.
       The stretch row corner_spread is still missed at ss and ff.
   * - beta was about 0.05 with a plain nfet_01v8_lvt switch.
     - Gate feedthrough raised the output common mode by 0.1 to 0.3 V and turned the switch off
       at the crossing.
     - A transmission gate (nfet_01v8_lvt in an isolated p-well, pfet_01v8_lvt in its n-well),
       whose feedthroughs cancel. beta still spreads from 0.22 (ss) to 0.62 (ff).
   * - The divider did not start from every state.
     - The plain Johnson feedback had a second 8-state loop at ratio 8 and a 3-state loop at
       ratio 6.
     - A self-correcting term in the stage 0 gate that is zero in every legal state.
   * - refd tracked the divided-edge path to +40 ps at ss and -25 ps at ff.
     - The path holds a nearly corner-independent term (the ring's crossing slope in d2c), and the
       replica's MIM loads moved with the cap corner.
     - The replica copies the real loads with MOS gates and drives its d2c copy at ring levels.
       refd is now within 3 ps of the path at tt, ss and ff.
   * - d2c with two pseudo-differential inverters gave 45.5 % duty cycle.
     - The inverters switch near 0.9 V, below the ring's 1.1 V crossing.
     - A differential pair with a latched output stage, which switches at the crossing.
   * - With the transistor switch, a pulse 0.3 of a period away from the rising crossing still
       moved the ring by 174 ps, and the falling crossing could capture the ring.
     - The transmission gate across stage 4 acts on both crossings alike.
     - A comparator on stage 4 gates the switch drive from just after op's falling crossing to an
       eighth of a period after its rising crossing. Within an eighth of a period of the falling
       crossing the pull is now 3.2 ps at tt and under 7 ps at ss (injection bench, schematic).
       At ff it is still 63 to 101 ps, because the comparator is faster there, so the fix holds
       at tt and ss only.
   * - With comparators on stages 1 and 4, a ring started 90 degrees behind the reference was
       never pulled in.
     - The stage 1 comparator opened the window only 0.23 of a period before the crossing, and a
       slow ring then drifted further out.
     - The stage 1 comparator was replaced by a matching input load, so the window opens just
       after the falling crossing.
   * - The reference spur at clk_out is -22.6 dBc at tt and ratio 8 (limit -30 dBc), although the
       ring's own crossings give -35.3 dBc in the same run.
     - The injection leaves stage 4 with a small swing, and d2c's delay grows on a small swing, so
       the first clk_out edge after each pulse comes 115 ps late.
     - clk_out now comes from stage 2 (ring_core's cp and cn) through a second d2c, and stage 4
       clocks only the divider. Stages 1 and 3 carry a dummy of the converter's input, so every
       stage is loaded alike. The loop bench then gave -38.7 dBc at tt and ratio 8 and -40.8 dBc
       at ratio 6 (schematic).

Control logic around the model
------------------------------

These were met in the logic bench (``python3 -m ullic.bench_logic``), which runs the RTL in
Icarus around the loop model's provisional per-corner tables. Every figure is from the model.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - At ff, ratio 6, the ring slipped out of the window in acquisition and stayed 2.4 % fast
       with the code inside a 2-LSB band, so lock never rose.
     - The divider was synced as soon as the DAC set had moved the code by 3 LSB, while idac's
       poles were still settling. The coarse step then ran the code up during the settling, and
       the ring overshot beyond the injection's pull-in.
     - The DAC set waits 30 reference periods at the corrected code before the divider syncs.
   * - At ff, ratio 7, the ring slipped during the coarse step's limit cycle and never caught
       again, although the band and code were right.
     - The injection pulls a fast ring back by at most 0.04 to 0.07 of an output period (0.5 to
       0.9 % of frequency), less than the coarse step's limit cycle. After one slip the divider's
       window no longer straddles the pulse, so injection stays off and the detector averages to
       zero.
     - A missed hit in acquisition syncs the divider again and holds the integrator for five
       periods. Sixty-four realigns in one acquisition send the sequencer back to the search.
   * - A retry after a 25 % jump of the ring's frequency waited for the 2048-period acquisition
       time-out before it searched again, and relock took over 30 us.
     - Far outside the pull-in range the detector is blind to frequency, so the code neither
       settles nor reaches a rail.
     - The realign limit above ends such a retry after about 4 us. Relock then takes 17.6 us
       (tt, ratio 8).
   * - After the model came to decide early on the crossing that the divider sees, 10 of the 21
       cases never locked. The ring settled about 3 % slow, held by pulses that moved it by
       270 ps a period, and slipped now and then.
     - A pulse that lags the crossing pulls it by more than its own error in the model's phase
       response (beta 1.02 to 1.07 on that side), so the divided crossing lands past refd and the
       detector reads a slow ring as early. The 1/4 LSB step's limit cycle (about 0.8 %) carried
       the ring into that region.
     - Acquisition starts at 1/16 LSB (first gear field of the control register, reset 01). Every
       case locks again, at 13.6 to 15.9 us from reset. The case that starts at 1/4 LSB stays
       in the bench as a listed miss.

Logic bench cases
-----------------

These were met in the logic bench (``signoff sim signoff/ullic.toml logic``) on the committed
per-ratio model tables, made before the divider took the shadow stage. Every figure is from the
model.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - slip_relock, relock_search and ratio_change failed before any of their own checks.
     - Each began with the cold start at tt, ratio 8, and its assertion of lock within 20 us,
       which that start missed at 20.18 us.
     - The three cases, and the shut-window case, run in a second build with the locked preset
       at the band, code and fraction that the model calibrates at tt and ratio 8, hold lock for
       300 periods, and then run their own checks. All four pass.
   * - After a ratio change the model ran on ratio 8's phase response, skew and path delays.
     - The harness set only the plant's ratio.
     - The plant's set_ratio takes the new ratio's own figures from the tables, and ratio_change
       checks that it did.
   * - At ss, ratio 7, the DAC set left the ring 1.24 % slow at injection on, over half the
       pull-in (0.82 % with beta/(8N) and the tables' beta of 0.92).
     - The last count resolved one cnt period in 128 (0.78 %), the set code had no fraction
       (0.26 %), and the gain register's typical value is 0.6 to 1.2 times the gain in the tables
       over the corners, so one correction left up to 40 % of the first error in the ring.
     - Both edges of cnt are counted, the DAC set's values carry a fraction, and a 128-period count
       at the first value gives the slope against the search count, which replaces the register's
       gain when the count moved by four or more. The residual is now 0.002 to 0.364 % over the
       18 cold starts, against half-pull-ins of 0.67 to 0.96 %. The DAC set takes 4.9 us instead
       of 3.2 us.
   * - The same cold start (tt, ratio 8) locked after 18.17 us when it ran alone and after
       21.20 us when another case ran before it.
     - A case found clk left high by the clock of the case before, so the new clock's first
       rising edge, and with it one period of the plant, was lost. The ring then met its first
       pulse at another phase.
     - The harness drives clk low for 1 ns before it starts the clock. Each case now gives the
       figures it gives alone.
   * - The target midway between bands 4 and 5 (tt, ratio 8) locked after 22.23 us, although the
       DAC set left the ring 0.002 % off.
     - The tables' window passes pulses over the whole output period. From the start a quarter
       period ahead, the pulses ahead of the restoring range push the ring further ahead, the
       1/16 LSB gear walks the code 2 % low, and the ring slips until 4.1 us into acquisition.
     - Open. The window narrowed to the restoring range comes with the next tables. The case is on
       the bench's list of known misses, as is the start from the 1/4 LSB gear (tt, ratio 7),
       which locks after 20.93 us.

Acquisition on the shadow stage's tables
----------------------------------------

These were met in the model's capture (``model.capture`` from 8 or 16 start phases, as the model
bench's capture row runs it) and in the logic bench (``signoff sim signoff/ullic.toml logic
--corner tt``), both on the committed tables of the shadow stage. Every figure comes from the
model fed with block figures measured on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - At ss the capture locked from 4 of 8 start phases at ratio 6 and from none at ratios 7 and
       8, and the cold starts at tt, ratio 8, and ss, ratios 6 and 8, did not lock within 3000
       periods (capture and logic bench on commit "Name the replica-servo attempts in the README's
       injection section").
     - At ss, ratio 8, the pulse delays the ring by at most 2 ps a period, at a lag of -0.074 of a
       period, and the capture started at code 39 against the exact 38.64, 0.36 LSB fast. From the
       start at phase 0 the ring passed that lag within 4 periods and fell ahead of the crossing,
       where each pulse advanced it by up to 260 ps. The detector read early there, and the
       integrator walked the code down to 30.5 before the ring slipped for good.
     - The DAC set leaves the ring half an LSB slow (register 5), injection starts only once the
       detector turns from early to late with injection off, and a missed hit steps the value down
       by the margin and seeks again. The capture locks from every phase at every corner and ratio.
   * - Started at 1/64 LSB after the seek, the capture at ss, ratio 6, missed all 16 start phases.
       At 1/4 and 1/16 LSB it missed every phase at tt.
     - idac's poles (two near 1.41 MHz at ss) delay a code step by about 23 periods, so the code
       ran on 0.35 LSB after the detector turned, while the pulse holds a ring only 0.20 LSB faster
       than the lock point there (0.15 to 0.40 LSB over the tables).
     - The first gear is 1/256 LSB (control register, reset 0xC5), whose run-on stays under 0.09
       LSB. The case that starts at 1/4 LSB stays in the bench as a listed miss.
   * - The cold start at tt, ratio 7, locked after 20.38 us (logic bench, development run with
       128-period search counts and seeks of 256 periods).
     - The DAC set counted the ring 0.240 % fast, and the margin left it 0.003 % off, so the first
       seek found no turn and stepped down only after 256 periods. The search took 6.4 us.
     - The search counts over 64 periods (1.6 %, which still picks the nearer of two bands 18 %
       apart), and a seek ends after 192 periods. The case locks after 17.21 us, and the nine
       cold starts after 13.26 to 17.21 us.
   * - With cnt's edges 0.1 to 0.4 ns either side of ref's rising edge, the locked preset counted
       257 edges in its second lock window and cleared lock (``tests/tb_ctrl.sv`` with that check,
       on the logic before the change).
     - The Gray counters were sampled on ref's rising edge, next to cnt's edges, which fall 0.2 to
       0.4 ns after it in the transistor loop, so an edge at either end of a window could fall on
       either side of its sample.
     - The first flop of the synchroniser samples on ref's falling edge, half a period from cnt's
       edges, and the second on the rising edge. Every window in the check counts 256.
   * - At ss, ratio 8, with the ring 6 % slow, the logic set cal_fail although band 7 reaches
       the target at code 58.67 (logic bench, dac_set_targets, on the regenerated tables).
     - Near the top of a band the DAC set's slope count moved only 5 counts, so the measured
       gain was 96/64 against about 80/64. The second value came out at 62.0, and the reach test,
       made on that value, rejected the end band before any count near the target.
     - The second value is clamped into codes 2 to 60, and reach is judged from the 256-period
       last count made there. That count left the ring 0.175 % slow at code 58.00, and the new
       case band_top_ss_ratio8 locks after 13.11 us. cal_fail for a target beyond the bank comes
       about 2.9 us later (8.95 and 9.92 us).
   * - With pulsegen's narrower pulse, beta fell to about 0.55 and half the pull-in to 0.52 to
       0.54 % at ratio 8, and the DAC set with its margin of half an LSB left the ring 0.596 and
       0.620 % slow in two cases (bracket_50pct at tt, dac_set_targets at ff with the ring 6 %
       fast; logic bench on the tables regenerated with the narrower pulse).
     - The last count resolves 0.39 %, and the margin of half an LSB added about 0.23 % to its
       error on the slow side.
     - The margin is now a quarter LSB (register 5 resets to 16). The worst start is -0.497 %
       against 0.54 %, the capture still locks from every phase at every corner and ratio, and
       every cold start locks within 16.7 us (logic bench).


Closed loop at every corner
---------------------------

These were met in loop bench runs (``signoff sim signoff/ullic.toml loop --corner C --at
ratio=8``) on the schematic, after the loop was changed to start in lock with its fraction preset.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - The first run that started in lock lost lock at the seventh reference period, and clk_out
       stayed gated.
     - The new flip-flop that samples win into hit had its transmission gates wired with gate and
       source swapped, so hit followed the ring instead of the window.
     - The gates were rewired to the clock phases. A short deck that drives win through two
       reference periods now gives hit high only in the period after a window (tt).
   * - At ss (1.71 V, 105 C) no pulse reached the ring. The pulse generator's output peaked at
       0.37 V.
     - win rose only 66 ps before the reference edge when the ring lagged by a quarter period, and
       its slow edge through the minimum-size enable gate raised enable after the pulse generator's
       200 ps gate had mostly passed. The window opens a converter and a flop delay after the
       crossing before the wanted one, which is half an output period at ss.
     - The window's opening path in div678 and the enable gate in pulsegen were widened, which
       opens the window about 50 ps sooner with a sharper edge. The ss run then locked and held
       lock with a -34.2 dBc spur.
   * - The ss run that held lock reported locked 0, because the per-period correction still fell
       by 17.5 ps across the trend window (bound 12.5 ps), from 45 ps after the first pulse to 25 ps.
       tt showed the same drift, smaller (27 to 14 ps).
     - idac's two 40 ns poles started at the level of the integer preset code and settled over
       about 0.4 us to the level that the dithered fraction holds (0.88 LSB at ss, 0.36 at tt,
       about 0.5 % of frequency an LSB). A free-running run of the ring alone at ss drifted by
       only 0.04 % over 0.8 us, which ruled out the controllers.
     - The loop deck presets idac's filter nodes at the level interpolated between the two codes'
       free-running levels, and the phase probe interpolates between the two codes' crossings.
       The trend then fell to 0.6 ps at tt, 0.9 ps at ss and 0.3 ps at ff, and every corner
       locked with spurs of -39.4, -35.1 and -42.6 dBc (ratio 8, schematic).
   * - After a 0.1 % step of the reference (``make agreement CORNER=tt``), the detector said
       early in every one of the 64 periods, and the accumulator fell by 0.250 LSB where the model
       expected 0.031 LSB. Before the step the detector error stayed at -3 to -4 ps with the
       correction creeping up by about 0.1 ps a period.
     - The landed switch pulls the crossing that the divider sees, so the detector sees only the
       share of the error that the pulse leaves (beta 0.7 to 0.9), and the integrator at 1/256
       LSB a period walks in one direction until the divided edge crosses refd.
     - Open. The model does not reproduce it, so row model_agreement is listed.
   * - With the resized gate and the retuned refd, ``make agreement CORNER=tt`` gave 1550 %.
       The correction over the 64 periods after the step summed 625 ps against the model's 771 ps,
       and the transistor accumulator now rose 0.227 LSB, the right way for a faster reference,
       but the model's moved only -0.016 LSB.
     - The model's detector already toggles at its own lock point, so its accumulator barely
       moves, while the transistor loop was still walking when the step came (detector early in
       all 32 judged periods).
     - Open. The figure divides by the model's accumulator change, which is near zero, and the
       row stays listed until the model's lock point matches the loop's.
   * - Read again with a test of the detector's decisions, every loop run so far held the
       detector on one side: early in all 32 judged periods at tt (ratios 6, 7 and 8), ss and ff,
       with div 2.5 to 45 ps ahead of refd. The trend test passed because the code walks at only
       1/256 LSB a period, which moves the correction by about 6 ps over 32 periods.
     - refd's replica did not put the detector's zero where the injection corrects least, and
       with the pulled crossing a step of the ring's phase moves div by only (1 - beta) of it,
       so the fine step needs about 60 to 150 periods to walk div onto refd.
     - The loop bench now also requires each decision in at least an eighth of the judged
       periods (balanced), and refd's replica was retuned (next entry). Open: with the retuned
       replica div still sits 3.8 to 9.5 ps ahead of refd at the end of the 75-period run, so
       rows lock and lock_typical are listed.
   * - Once the gate was resized, div sat 54, 85 and 50 ps ahead of refd at tt, ss and ff (ratio
       8). Four replicas were run. Without the two stages that stand for the pulled converter
       edge, div fell 32 and 50 ps behind refd at tt and ss and balanced at ff (early in half
       of the periods). Two minimum-length stages of minimum width left div 10, 33 and 18 ps
       ahead. Two minimum-length stages of twice that width left it 3.8, 9.5 and 6.7 ps ahead,
       with spurs of -46.0, -45.7 and -45.4 dBc while the code walked (loop bench, schematic).
     - The weaker gate delays the pulled crossing's converter edge less than the landed gate, and
       the stand-in stages of the old replica were sized for the landed gate.
     - The wide minimum-length stages were taken, within the 10 ps that the detector's offset and
       the replica may share. The detector's zero still differs between corners by about 6 ps,
       more than the walk can absorb within the run.
   * - After the power-up bench was cut down to the ring's cells, every loop and model run failed
       with "unknown subckt" for the reference buffer.
     - The edit that cut the power-up bench's cell list in the configuration replaced the same
       list in the loop and model benches, which were written alike.
     - The two benches list every leaf cell again.
   * - Started in lock at the 1/16 LSB step (tt, ratio 8) and at the 1/64 LSB step (tt, ss and
       ff at ratio 8, tt at ratio 6), the code reached the detector's turn within 15 to 25
       periods but did not settle. At 1/16 LSB the correction overshot to -16 ps, div went
       ahead of refd, and the detector kept saying early while the ring fell further behind,
       until the ring slipped by 490 ps. At 1/64 LSB none of the four runs balanced (early in
       100, 100, 0 and 84 % of the judged periods, div 14 to 26 ps off refd at the end). These
       were trial runs of the loop bench with the logic's first gear passed to the preset lock.
     - The divided edge comes from the crossing that the pulse pulls. Where the phase response
       is steep the pulse puts that crossing near the pulse whatever the ring's lag, and the
       short delays the divider converter's edge by 40 to 150 ps, less as the lag grows, so the
       detector's characteristic turns over and a lagging ring reads as early. Near the
       detector's zero the ring's phase followed the code over about ten periods, so the faster
       steps overshot.
     - Not kept. The remedy is the architecture's first way for the detector's zero: the divided
       edge from a stage that the pulse does not pull (stage 3), with the pulse passed through a
       replica of the ring's delay cell. It is not in the design yet.


Controllers' supply rejection
-----------------------------

The dynamic supply sensitivity is the free-running ring's frequency deviation at the ripple
frequency, (df/f)/(dV/V), with 10 mV peak to peak on the supply at 1, 2, 5, 10 and 15 MHz, DAC code
32, in the band nearest 800 MHz. Bench figures below come from ``signoff sim signoff/ullic.toml osc
--corner C`` on the schematic with wire loads. Figures marked as estimates come from an AC analysis
of ring_core and idac around their operating point, weighted by the ring's frequency partials,
which were measured with short transients with vbn, vpb and vtn held by sources. Those scripts are
not kept in the project. At tt and 27 C the estimate agreed with the bench to within 0.015 %/% at
every ripple frequency, before and after the change.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The landed controllers gave 0.174, 0.219, 0.264, 0.352 and 0.449 %/% at 1, 2, 5, 10 and 15
       MHz (tt, 27 C, band 5) against 0.04.
     - With vbn, vpb and vtn held, the ring's frequency moves by +2.65 /V with vdd, -5.0 /V with
       vbn and -2.8 /V with vpb (tt, 27 C). The controllers cancel these large terms only within
       their loops. The swing loop's unity gain was near 20 MHz, and above it the 1 pF from vpb to
       vdd let vpb follow the whole ripple where 0.87 of it was needed. Because vlow is a fixed
       quarter of vdd, the tails must also follow the supply, so vbn moves by 40 mV/V. idac copies
       vbn through its 4 MHz poles, so above about 1 MHz the tuned share of the tail current stops
       following, and the swing controller, whose replica holds a tuned tail, moves vpb with it.
     - Three attempts follow. The row is still missed and stands in ``signoff/pending``.
   * - Attempt 1: 0.13 pF from vpb to vss, so that vpb follows 0.88 of the ripple above the swing
       loop. Bench at tt: 0.245, 0.200 and 0.135 %/% at -40, 27 and 105 C.
     - The step left by idac's filter between 1 and 5 MHz remains, about 0.15 to 0.2 %/%.
     - Not kept.
   * - Attempt 2: a swing loop at 100 MHz (0.2 pF on vpb), and idac's cascode gate on vbn in place
       of vdd. Estimated 0.22 to 0.25 %/% at tt 27 C and ff -40 C.
     - The swing loop was not what limited the figure, and idac's supply dependence comes mostly
       from vbn itself, which the bias loop moves on purpose.
     - Not kept.
   * - Attempt 3: vlow follows half the ripple above about 200 kHz (four 1.1 Mohm units with 0.6 pF
       to each rail), the trim sink's copy receives 19/22 of its own ripple through a capacitive
       divider, and the swing loop runs at 50 MHz with 73 degrees of phase margin (0.4 pF on vpb,
       AC run of the opened loop). Bench, worst frequency at -40, 27 and 105 C: 0.133, 0.086 and
       0.102 %/% at tt, 0.064, 0.079 and 0.128 at ss, 0.139, 0.085 and 0.066 at ff.
     - vbn now stays nearly still between 1 and 15 MHz, so idac's filter no longer matters. What is
       left is the balance of the large held-gate terms, which moves with temperature: the part in
       phase with the ripple is about -0.13 %/% at -40 C (tt, ff) and up to +0.09 %/% at 105 C, so
       one fixed capacitive share cannot hold 0.04 %/% at every temperature. The 200 kHz corner
       also leaves up to 0.085 %/% in quadrature at 1 MHz. vlow and the trim settle with a time
       constant near 1 us after a supply step.
     - Kept, as the best of the three. The static rows are unchanged.
   * - The ring drifts 8.0 % at band 4, code 32 between -40 and 105 C (tt, osc bench), against
       about 7.5 % of DAC headroom.
     - The bias reference R5 is res_high_po (+514 ppm/C), and the trim resistor R6 (res_xhigh_po)
       makes the sink grow when hot. With R5's coefficient cancelled the drift at band 4 fell only
       to 6.2 %, so most of it comes from the ring itself, and R5 needs a coefficient well below
       zero.
     - Three changes were run with short transients on ring_core and idac and none was kept. Part
       of R5 in series in res_xhigh_po (-2470 ppm/C) let the operating point land on a false state
       at 27 and 105 C (vbn at 1.8 V, the resistor's voltage term negative). R6 in res_high_po cut
       the drift to between 6.2 and 6.7 %, but the static supply sensitivity at ff, 105 C, band 7
       rose to 0.158 %/%, over 0.15. R5 as res_high_po in parallel with res_xhigh_po at 1.5 times
       its conductance cut the drift at band 4 to between 1.3 and 2.0 % at tt, but the same static
       figure rose to 0.184 %/%, so the supply trim must be balanced again before it can be used.
       The drift is unchanged and stays with the drift check in ``signoff/pending``.

Injection switch
----------------

The switch across stage 4 was rebuilt as an nfet_01v8_lvt in a raised p-well, as the
specification names it, with a gate boosted through a MIM capacitor and a well held at 5/3 of
the swing controller's low-level reference. It was not taken into the product (see the last
entry), so the landed transmission gate is still the switch. Every figure below comes from the
schematic. Unless an entry names
another run, the figures come from the injection bench, run as
``signoff sim signoff/ullic.toml inject --corner C --at temp=T`` or through its own
``measure_beta`` on the same decks while the switch was being sized.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - With its gate at vdd and its well at 0.75 V, a 1 um nfet_01v8_lvt measured 5.5 kohm
       at 1.0 V but 164 kohm at 1.2 V and 2.3 Mohm at 1.3 V (tt, 27 C), and 133 Mohm at 1.2 V
       at ss, -40 C (operating point of the device alone, 20 mV across it).
     - At 800 MHz the ring does not reach its low level. op and on swing between about 0.83
       and 1.75 V, so they cross at 1.23 V (ss, 105 C) to 1.30 V (tt, 27 C), not near 1.08 V.
       With its body held within 0.35 V of the low level, the switch sits at its threshold
       there (free-running runs of ring_core at band 5 and 7, code 32).
     - The gate rests at the well level and the pulse lifts it through a MIM capacitor, to
       2.2 V at tt, 27 C, which gives about 0.9 V of drive at the crossing. No pair of a
       device's terminals sees more than 1.8 V, because the gate only rises while op and on
       are near the crossing.
   * - Every transient of the ring ran about ten times slower once the switch's well was
       built (80 s against 12 s for one free-running run at tt), with the warning "IKR too
       small - model effect disabled".
     - The kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn),
       instantiated with area 60 and perimeter 32, slowed the time step.
     - The diode was left out. It is reverse biased by about 1 V and adds only capacitance to
       the well, which its 200 fF MIM capacitor already holds.
   * - At ff, pulses within an eighth of a period of the falling crossing moved the ring by
       63 to 101 ps (landed transmission gate).
     - The window comparator's delay was 0.13 of a period at ff, -40 C and 0.21 at ss,
       105 C (free-running runs at 800 MHz). Its MOS delay speeds up at ff, while the ring's
       period is held by its band.
     - The comparator's output node carries a band-switched MIM load, about a quarter of the
       ring's band unit per unit. Its delay then spans 0.16 to 0.23 of a period over tt, ss
       and ff at -40 and 105 C, and the wrong pull is under 0.3 ps at all six points.
   * - beta was 0.06 to 0.14 at tt, 27 C with the gate driven through a NAND gate and an
       inverter into the boost capacitor.
     - The switch turned on about 60 ps and off about 90 ps after the pulse's edges, so the
       peak of the phase response (the crossing held at the switch's turn-on) sat at zero
       error, where the fit is taken.
     - The pulse reaches the boost capacitor through a transmission gate that the window
       opens, and the bench drives inj with an inverter the size of pulsegen's output stage.
       beta rose to 0.24 at tt, 27 C with a 2 um switch.
   * - beta misses 0.5 to 0.6 at five of the six points: 0.04 (ss, -40 C), 0.21 (ss, 105 C),
       0.38 (tt, -40 C), 0.52 (tt, 105 C), 0.73 (ff, -40 C) and 0.68 (ff, 105 C), with a 4 um
       switch. A pulse that comes after the crossing advances the ring instead of retarding
       it at tt and ss (beta on that side -0.17 to 0.08, against 0.52 to 1.24 on the other).
       Not fixed.
     - The switch does not hold stage 4's outputs together against the tail current. For a
       pulse 0.125 of a period after the crossing (tt, 27 C), op and on stay about 0.2 V
       apart during the pulse, op then peaks 0.13 V below its free-running level, and the
       next crossings come earlier. A lower swing only brings the next crossing forward. To
       hold the outputs within 0.1 V the switch needs under about 300 ohm in all (0.1 V over
       the 350 uA tail), which leaves no room for the poly that holds its strength over
       corners, and then pulls a crossing before the pulse by its whole error (the landed
       gate: 0.95 to 1.26).
       The strength also still moves about 2:1 between ss and ff, because the poly's own
       corner moves the same way as the switch's threshold.
     - Open. Candidates are a pulse that acts only up to the wanted crossing (with a
       detector zero that follows it), or a stage 4 whose outputs cross lower, where an
       nfet needs no boost.
   * - With the nfet switch in the loop, the ss run (1.71 V, 105 C, ratio 8) kept lock by the
       bench's rule, but the divided edge wandered from 160 ps to 280 ps after refd and then
       jumped to -120 ps within 0.7 us. At tt and ff the detector held a steady error of -89
       and -96 ps (loop bench, schematic).
     - At ss the pulse moves the ring by a fifth of its error or less, so the phase is held
       only loosely, and the switch's larger gate load on the pulse line moved the pulse away
       from refd's replica.
     - The nfet switch stays out of the product until its strength holds over corners. The
       landed transmission gate locks at tt, ss and ff with spurs of -44.6, -42.1 and
       -43.9 dBc and a steady detector error (loop bench, schematic), but misses beta and the
       wrong pull at ff, which stay in signoff/pending.
   * - With the transmission gate's series poly (XR11, XR12) lengthened from 2.5 to 10 um
       (about 210 to 640 ohm each), beta was 0.497 (ss, -40 C), 0.498 (ss, 105 C), 0.607
       (tt, -40 C), 0.582 (tt, 105 C), 0.659 (ff, -40 C) and 0.580 (ff, 105 C), and the wrong
       pull 0.23, 0.25, 7.6, 0.63, 82.4 and 57.0 ps at the same points. At 6 um beta was
       0.585 (ss, 105 C), 0.715 (tt, -40 C) and 0.774 (ff, -40 C). Both lengths were run
       through ``measure_beta`` on the inject bench's decks (schematic).
     - beta at ss was 0.76 of beta at ff, -40 C at both lengths, because the poly tracks the
       stage's own poly loads. The spread comes from elsewhere. With the nfet half's gate
       tied off beta moved by 0.006 or less (0.504 and 0.662 at ss, 105 C and ff, -40 C), and a
       32 um pmos raised both ends alike (0.536 and 0.698).
     - The switch's gate driver was resized next (see the next entry).
   * - With the poly at 10 um and the gate driver (XM1, XM3, XM4, XM6) scaled, beta at ss,
       105 C and ff, -40 C was 0.561 and 0.681 at twice the width, 0.551 and 0.671 at three
       times and 0.517 and 0.654 at four times. With only the window side (XM3, XM6) at three
       times it was 0.511 and 0.659, and with a strong pull-down and a weak pulse-side pull-up
       (XM1 2.5 um, XM4 9.5 um, XM6 28 um) 0.441 and 0.611. A 12 um pmos with the driver
       doubled gave 0.525 and 0.658 (``measure_beta`` on the inject bench's decks, schematic).
     - The driver's delay moves the switch's on-time later than the pulse, most at ss, and a
       later on-time lowers beta there. Beyond twice the width the driver's inputs load inj
       and slow the pulse itself. Three times the window side also took the wrong pull at ff,
       -40 C from 82 to under 2 ps, because the switch then turns off as soon as the window closes.
     - The pulse side is doubled (XM1 10 um, XM4 14 um), and pulsegen's copy of the switch
       gate (XM29) is doubled with it so that refd keeps the same load. The window side is
       three times (XM3 15 um, XM6 21 um). beta at ss is then 0.82 of beta at ff, -40 C.
   * - With that driver, the poly at 12.5 um and the p-well tapped at 0.4 vdd, beta was 0.471
       (ss, -40 C), 0.520 (ss, 105 C), 0.604 (tt, -40 C), 0.597 (tt, 105 C), 0.631 (ff, -40 C)
       and 0.562 (ff, 105 C), the wrong pull 0.23 to 1.13 ps, the well 257 to 285 mV above
       the low-level reference and the junction current 0 (inject bench, schematic). But the
       loop did not lock at ratio 8. The detector error stayed at -496, -657 and -411 ps at
       tt, ss and ff, with spurs of -39.4, -49.7 and -43.8 dBc (loop bench, schematic).
     - A switch this weak advances the ring at every error within an eighth of a period of
       the crossing: by 8 to 24 ps for a ring that leads by 1/16 of a period and by 27 to 48 ps
       at zero error. No point near the crossing then has zero correction, and the ring slid
       to the edge of the window, a third to a half of a period away from refd.
     - The poly goes back to 5.5 um, where a ring that leads by 1/16 of a period is still
       retarded by 6 to 22 ps. The driver and the well tap stay.
   * - With the poly at 5.5 um (about 380 ohm each), beta is 0.620 (ss, -40 C), 0.667 (ss,
       105 C), 0.780 (tt, -40 C), 0.737 (tt, 105 C), 0.826 (ff, -40 C) and 0.741 (ff, 105 C),
       against 0.69 to 0.93 before. The wrong pull is 0.23 to 1.14 ps, the well 257 to 285 mV
       above the low-level reference and the junction current 0 (inject bench, schematic).
       By the trend test then in use the loop locked at tt, ss and ff with spurs of -46.7, -45.3 and -45.1 dBc and steady
       detector errors of -54, -85 and -50 ps (loop bench, ratio 8, schematic).
     - beta and the restoring side of the phase response fall together. The gate must still
       retard a ring that leads the pulse, which takes a fitted beta near 0.62 at ss, and beta
       at ff, -40 C is then 1.33 times that at ss, -40 C.
     - Open. beta stays in the pending list. A lower beta with a restoring zero needs a pulse
       that acts only up to the wanted crossing, or a refd that follows the point of least
       correction.

Injection window over the restoring range
-----------------------------------------

The window must pass a pulse only while the shadow's crossing lies where a pulse moves the
ring towards its zero. Bench figures come from ``signoff sim signoff/ullic.toml inject --corner
C`` on the schematic, which runs -40 and 105 C. Figures marked as probe runs come from short
free-running transients of ring_core and idac with the ring benches' converter loads, at the
inject bench's band for 800 MHz (band 7 at ss, band 2 at ff, -40 C), each net timed at the
middle of its own swing. Those scripts are not kept in the project. Times are against the
shadow's crossing, negative before it.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - With the landed window (one comparator on stage 4, open for about half a period), a
       ring that leads the pulse by 1/8 to 1/4 of a period was advanced by 6 to 232 ps, further
       from its zero (-145 ps at 3/16 of a period, tt, -40 C). Read against the pulse's centre
       at inj and interpolated between the 16 phases, the response restored only up to 92 to
       128 ps after the shadow's crossing (0.073 to 0.097 of a period over the six points), and
       on the other side up to the window's edge (inject bench, before any change).
     - A pulse centred after the crossing shorts stage 4 while its outputs move apart, which
       cuts their swing and brings the next crossing forward. Only a pulse that holds the
       crossing and lets go soon after it retards the ring.
     - The window must close at the switch's gate before the restoring range ends. The bench
       now reads that range from a second sweep with the window net held open by a source.
   * - A window opened by a comparator on stage 2 and closed by one on the shadow, each a pair
       on the ring tail's bias with a pmos load and two inverters, closed 440 ps (0.35 of a
       period) after the shadow's crossing at ss, -40 C and 314 ps (0.24) at ff, -40 C (probe
       runs).
     - The pairs' common node carried a 5 fF wire estimate and the inverters' gates, so about
       70 uA of net current took 250 ps to pull it down, and the first inverter's pmos then took
       another 200 ps to charge the second, which drives the 50 fF of the switch driver's
       window gates. The comparator was far slower than a stage delay, and its delay moved by a
       tenth of a period between ss and ff.
     - Not kept (next entry).
   * - With the closing pairs comparing each output of the shadow with the opposite output of
       stage 3, no wire estimate on the comparator's inner nodes, and both inverters skewed
       towards the closing edge, the window closed at +0.073 (ss, -40 C) and +0.053 (ff, -40 C)
       of a period at the window net, but opened only 0.036 of a period before the crossing at
       ss (probe runs).
     - Each closing pair switches where its two inputs meet, midway between the crossings of
       stage 3 and the shadow, half a stage delay before the shadow's. That takes up most of
       the comparator's own delay, and only the remainder spreads over corners. The skewed
       inverters slowed the opening edge, which still came from stage 2.
     - The opening pair moved to stage 1, a stage earlier, and stage 2 and stage 4 took the
       input loads.
   * - With that window (commit "Build the injection window from stage 1 and the midpoint of
       stage 3 and the shadow"), the bench read at ring_core's gate flag: the window closed 11.0,
       4.7, 15.3, -14.5, 23.4 and 36.6 ps before the end of the restoring range (tt, ss, ff at
       -40 and 105 C), so at ss, 105 C it closed after it. At ss it opened 81 ps after the
       crossing (-40 C) and 11 ps before it (105 C), which cut the pulses short, and beta at
       ss, -40 C fell to 0.345.
     - One node served both edges. Its opening edge came from a weak pmos load and the skewed
       inverters' weak devices, about 0.2 of a period slower at ss than at ff. The gate flag also
       rises a few tens of picoseconds later than the switch's own gate.
     - The two edges got their own nodes, each pulled down by its pair (next entry), and the
       bench now reads the switch's own gate, rebuilt from the switch's gate-source and
       body-source voltages and its well.
   * - With the two edges on their own nodes (commit "Give each window edge its own node and
       weighted pair"), the window lay inside the restoring range at all six points, 22.6 to
       84.5 ps before its end, but its 2.4 um of gates on each ring output slowed the ring by
       about 3 % at code 32 (768.4 against 794.5 MHz at ss, -40 C, and 685.8 against 708.0 MHz
       at ss, 105 C, band 7, inject bench). At band 7 and code 63, ss, 105 C, the ring fell from
       784.3 to 760.2 MHz (free-running probe runs with the ring benches' deck).
     - Each pair device was 1.2 um wide, twice that on stage 3, and every other stage carried
       loads to match, about 2.6 fF more on each ring output than the landed comparator.
     - The pair devices and the loads were halved to 0.6 um (1.2 um on stage 3). The smaller
       drains also let wc fall sooner, so the window closes about 20 ps earlier (next entry).
   * - Final window (commit "Halve the window's input pairs, and record the window's figures
       at every corner"). Not a failure. At the switch's own gate the window opened 187.8,
       139.0, 63.3, 110.6, 210.7 and 211.5 ps before the shadow's crossing and closed 109.5,
       115.6, 153.3, 142.6, 81.3 and 82.3 ps after it (tt, ss, ff at -40 and 105 C). That is 249
       to 374 ps after the restoring range begins and 49.8 to 94.1 ps before it ends. beta was
       0.718, 0.654, 0.527, 0.506, 0.830 and 0.650, and the wrong pull 0.21 to 0.84 ps (inject
       bench).
     - wa is pulled down midway between stage 4's falling crossing and stage 1's rising one by
       a pair with two gates on each side, one on each stage, with equal weight. wc is pulled
       down a third of a stage delay after stage 3's crossing by a pair that weighs stage 3
       twice as much as the shadow. Each edge then falls on its own node through its own
       pair, and only the comparator's delay beyond that spreads over corners.
     - Kept. The ring is about 0.9 % slower at code 32 than before the window changed (787.0
       against 794.5 MHz at ss, -40 C, 701.5 against 708.0 MHz at ss, 105 C), and 777.3 MHz at
       band 7, code 63, ss, 105 C (probe run). The osc bench was not rerun. The window's two
       tails draw 124 and 243 uA at tt, 27 C (operating point), against 170 uA for the landed
       comparator.

   * - With the window merged beside the shadow stage and refd, the loop runs at ss and ff,
       ratio 8, cleared lock 101 and 92 ns into the run. The pulse reached the switch in every
       period, but from the third pulse on the gate flag peaked at only 0.80 to 1.16 V at ss and
       0.98 to 1.11 V at ff, so hit fell (loop bench, ``signoff sim signoff/ullic.toml loop
       --corner C --at ratio=8`` on the merged tree, schematic).
     - As the ring pulled in, the window's closing edge fell inside the pulse. The closing edge
       was placed against pulse centres, so a pulse centred inside the restoring range still has
       half its width after the window closes, and the flag's minimum inverter does not pass a
       cut pulse.
     - Not fixed in this landing: the stage 4 window stays. The closing edge must follow the
       restoring range's end by about half a pulse width, and the flag must catch a cut pulse.

nfet switch with a replica servo
--------------------------------

The switch across stage 4 was built once more as an nfet_01v8_lvt, this time with its gate's
high level held by a replica servo. The switch sat in a deep n-well p-well at 1.6 times the
swing controller's low-level reference, held by a ring_ota with a resistor divider. A
cross-coupled doubler clocked from the window (q4) pumped a rail from the servo's output, and
the gate was lifted to that rail through a capacitive level shift from injb. The servo buffered
the crossing level, taken from op and on through two 200 kohm poly resistors, and compared the
drop across two switch fingers in series with the drop across a res_high_po_0p69 resistor, each
carrying 10 uA. A two-stage amplifier set the doubler's input through a follower. The first two
attempts below were run outside the project, on copies of the inject bench's decks with an
ideal source or amplifier for the gate rail, to find the target and to bound what any servo
could give. The third was built from kit devices only and measured with
``signoff sim signoff/ullic.toml inject --corner C``. None met beta at every point, so none of
these cells was kept and the transmission gate stays. The lighter switch also loads stage 4
less, so at tt the band nearest 800 MHz ran at 814 to 851 MHz, where the transmission gate
gives 769 to 800 MHz. Every figure comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - With a 2 um switch, its well at 0.4 vdd and its gate lifted to a fixed level from an
       ideal source, beta was 0.354, 0.554 and 0.715 at 2.2, 2.3 and 2.4 V (tt, 27 C, band 5
       at 785 MHz, ``measure_beta`` on the inject bench's decks). At 2.3 V a ring that leads
       by 1/16 of a period was retarded 43 ps and one that lags by as much was advanced 40 ps,
       with the zero between them. At 2.2 V the leading ring was retarded only 6 ps.
     - The gate level sets the switch's resistance at the crossing. At 2.3 V the switch
       measured 1.02 kohm there (1.29 V, 20 mV across it, operating point of the device
       alone), and a lower level no longer retards a leading ring.
     - That resistance was taken as the servo's target.
   * - With an ideal servo holding the switch (four 0.5 um fingers) at that resistance
       against a fixed 4.08 kohm, beta was 0.536 (ss, 105 C), 0.592 (tt, -40 C), 0.677 (tt,
       105 C) and 0.659 (ff, -40 C), with kicks of 55.9, 19.6, 32.1 and -5.2 ps
       (``measure_beta``, ss at -40 C and ff at 105 C not run). Against a res_high_po_0p69
       resistor of the same value at tt, 27 C, as the servo would use, beta was 0.461 (ss,
       105 C) and 0.733 (ff, -40 C).
     - beta at a held resistance still moves with the gate's timing. At zero error the gate
       driver (a kit pmos from the rail and a kit nmos to the well) held the gate above
       mid-swing for 340 ps, centred 115 ps after the pulse, at ss and 105 C, and for 250 ps,
       centred 53 ps after it, at ff and -40 C. The poly then moves the wrong way: it is 16 %
       above its tt value at ss and 105 C and 15 % below it at ff and -40 C, so the switch is
       weakest where beta is already lowest.
     - The next entry holds the gate's edges.
   * - With the gate switched between the well and the rail by an ideal level shift of injb,
       and the crossing level settled before the pulse, the held 1.02 kohm gave beta 0.749
       (ss, 105 C), 0.739 (tt, -40 C), 0.829 (tt, 105 C) and 0.740 (ff, -40 C), and 1.28 kohm
       gave 0.650 (ss, 105 C) and 0.730 (tt, 105 C). A res_high_po_0p69 resistor set for
       1.75 kohm at tt, 27 C gave 0.341 (ss, -40 C), 0.429 (ss, 105 C), 0.514 (tt, -40 C),
       0.564 (tt, 105 C), 0.596 (ff, -40 C) and 0.611 (ff, 105 C), and at -40 C a ring that
       leads by 1/16 of a period was no longer retarded (-3 to -1 ps). A fixed 1.75 kohm gave
       0.371 (ss, -40 C), 0.500 (ss, 105 C), 0.505 (tt, -40 C), 0.583 (tt, 105 C), 0.544 (ff,
       -40 C) and 0.571 (ff, 105 C), again with no retarding at -40 C (-6 to 0 ps)
       (``measure_beta``).
     - Most of the spread in the entry above came from the driver's timing and from a
       crossing-level filter that had not settled (its replica sat near 1.38 V at the pulse,
       not 1.29 V). With held edges beta falls as about the 0.6th power of the resistance.
       The replica holds the resistance only for 20 mV at the crossing level, while op and on
       sweep the switch's bias during the pulse, and at ss and -40 C, where its overdrive is
       smallest, the switch pulls least. The poly's own corner adds its 16 % at ss and 105 C
       and -15 % at ff and -40 C. As with the transmission gate, the response restores on
       both sides at every point only where beta is 0.65 or more.
     - None. Neither a poly-held nor a fixed resistance gives beta 0.5 to 0.6 with a restoring
       response at all six points, even with ideal edges and an ideal servo.
   * - The transistor servo gave beta 0.374 (tt, -40 C), 0.575 (tt, 105 C), -0.169 (ss,
       -40 C), 0.142 (ss, 105 C), 0.249 (ff, -40 C) and 0.740 (ff, 105 C), with kicks of 5.5,
       26.0, 4.4, 14.9, 23.6 and 17.9 ps. The wrong pull was 0.15 to 0.20 ps, the well 244.6
       to 273.3 mV above the low-level reference and the junction current 0 at 105 C
       (inject bench, schematic).
     - The servo does not settle before the bench's pulse, about 15 ns after the start. At DC
       the doubler does not run, so the rail starts at vdd with the amplifier saturated. At
       tt and 27 C the rail reached 2.44 V by 10 ns and settled near 2.31 V only after about
       30 ns, and at tt and -40 C it still swung between 2.19 and 2.39 V at 60 ns. At ss and
       -40 C the amplifier stayed at its limit, vin at 0.79 to 0.90 V, and the rail held 2.21
       to 2.28 V, short of the target (transients of the same cells outside the project).
     - Open. A wider switch would lower the rail that the target needs at ss, and a faster
       loop would settle sooner, but the entry above bounds what any poly-held servo gives,
       so the attempt was stopped here.
   * - While the servo was built, its crossing-level buffer sat 70 mV below the crossing, the
       well amplifier sagged from 0.71 to 0.47 V, and the rail stopped at 2.17 V (DC operating
       points and transients of the servo, tt, 27 C).
     - The buffer sourced the whole bridge current from a five-transistor amplifier. The
       follower that set vin drew its current from the well, which a ring_ota cannot source.
       The second stage's standard-threshold pmos needed more than 1.2 V of gate drive.
     - A pmos source fed the bridge, the follower drew from vdd, and the second stage took a
       pfet_01v8_lvt. The follower from vdd no longer bounds the rail at one supply above the
       well, and the device voltages of the third attempt were not checked at every corner.

Loop model and its bench
------------------------

Each entry below was met in the model bench (``signoff sim signoff/ullic.toml model --corner C``),
which measures the blocks on the schematic and runs the sampled model with those figures.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - The ring's tables at -40 and 105 C equalled those at 27 C.
     - ``option temp`` was set before ``reset``, which restores the deck's own temperature.
     - The bench sets the temperature after ``reset`` in every run.
   * - A few transients ended with "Timestep too small" at exactly their stop time, after every
       point before it had been written.
     - An ngspice 45 failure on the last step, seen on the DAC step run (215 ns) and not on shorter
       runs of the same deck.
     - The bench lets that message pass only where its time equals a stop time of the deck, and
       fails on it anywhere else.
   * - At ss the runs that carry the divider (the path and injection decks) had not finished
       after 12 minutes of one core each, where tt and ff took about a minute.
     - The runs started from an operating point that ngspice solves with the divider's flops free.
       The loop bench had met the same stall, because with clk high the flops are transparent
       round the divider's Johnson loop.
     - The decks hold op low and on high in the operating point (.ic), as the loop bench does, and
       the ss runs then finish in about a minute.
   * - The model's loop ran the code to its end stop from every start phase at tt.
     - The detector was modelled on the shift of the crossings that follow the pulse. The pulled
       stage's converter edge moves differently: it comes up to 130 ps late just after the pulse,
       and a pulse that leads the crossing pulls the crossing by more than its lag. The detector
       then saw early at every phase.
     - The injection runs also time the divider's converter edge for the wanted crossing, and the
       model decides early on that edge.
   * - A referred skew of -139 ps at tt left the model's lock where the pulse corrects 280 ps a
       period.
     - The pulse came from an ideal driver in the injection runs while refd came from a separate
       pulse generator run, so the pulse centre and refd disagreed by about 40 ps.
     - The injection runs are driven from the reference buffer and the pulse generator, so the
       pulse, refd and the converter edge come from the same run (referred skew -120 ps at tt).
   * - The deterministic jitter is 25.9 ps at ss and 24.3 ps at tt against 12 ps (11.8 ps at ff).
       Not fixed yet.
     - The ring's dynamic supply sensitivity is 0.22 to 0.28 %/% at 5 MHz and 0.36 to 0.44 %/% at
       15 MHz (0.01 to 0.09 %/% static), because the controllers do not follow the ripple at
       those rates.
     - Open. The controllers' supply rejection at 15 MHz must improve about tenfold.
   * - With acquisition from 1/16 LSB, the model reaches lock from every start phase at tt and ff
       and at ss ratios 6 and 7, but from none at ss ratio 8. From 1/4 LSB it missed 14, 39 and
       16 of 48 at tt, ss and ff. Not fixed yet.
     - The injection's response is one-sided (about 1.1 of the error behind the crossing and 0.3
       ahead of it), and near lock the pulled converter edge follows the pulse, so div moves by
       only about a tenth of the ring's phase. A referred skew of -109 to -171 ps then sets the
       lock where the pulse corrects 100 to 260 ps a period, near the edge of the pull-in range.
     - Open. The injection switch redesign and the detector's replica path set both.
   * - After the controllers' ripple rework the deterministic jitter at tt rose from 24.3 to
       71.2 ps, with the clk_out path's supply coefficient at +6462 ps/V against -332 to -398 ps/V
       at ss and ff.
     - clk_out was timed from the ring's op/on crossing, which it follows by 1239 ps at tt, just
       under a period (907 ps to the output stage's crossing and 332 ps through the converter and
       the spine). At 1.71 V the edge before it was taken, so the delay wrapped by a period
       between the supplies.
     - The bench times clk_out from the output stage's own crossing and adds the ring-to-stage
       delay once. At tt the jitter fell to 13.5 ps (ratio 6, 1 MHz) with a coefficient of
       -332 ps/V. The phase sweep was also made twice as dense within a sixteenth of a period
       of the crossing (18 phases), where the divider's converter edge moves fastest.
   * - After the injection gate's resizing and refd's retuning, the model's rows fell back at
       ss and at ratio 6: capture from 2 of 48 start phases at ss, deterministic jitter 46.3 ps at
       tt and 1257 ps at ss (both at ratio 6, 1 MHz), and cold start in 22.2 us at tt, ratio 6,
       with none at ss. At ratios 7 and 8 the tt jitter fell to 7.5 ps.
     - The model's referred skew is now -59, -83 and -67 ps at tt, ss and ff. It is a fixed time,
       so at ratio 6 it sets the lock nearer the edge of the phase response, where ripple takes
       the ring past the point of zero correction. At ss the resized gate's response also has a
       wrong-way lobe from 0.2 to 0.33 of a period ahead of the crossing.
     - Open. The transistor loop centred its detector within 9.5 ps at ratio 8 with the same
       replica, so the model's skew, taken from separate free-running and injected runs, is the
       first suspect. The logic bench's failures fell from 15 to 6 with these tables.
   * - The model's correction at ratio 8 seemed to agree with the transistor loop's at tt
       (-2.5 ps a period in both), while ratios 7 and 6 disagreed (+4.5 and +9.3 ps against about
       -9 ps and below -12.5 ps, the model's last 300 of 600 periods in lock).
     - The two figures have opposite senses. The model's correction is the pulse's shift of the
       ring, positive where it delays the ring, while the loop bench's is the ratio times the
       free-running period less the pulse interval, positive where the pulse advances the ring.
       In the loop bench's sense the model stood at +2.5, -4.5 and -9.3 ps, off by 5.0 and 4.5 ps
       at ratios 8 and 7.
     - The model bench prints each ratio's lock point in the loop bench's sense. The comparison
       below is made at the loop's own phases, which needs no settled loop.
   * - Compared at the phases where the loop bench's ring sat in its last 20 periods (tt,
       clean-clone CI run), the model's correction exceeded the loop's by 24.2, 13.0 and 4.3 ps at
       ratios 6, 7 and 8, and its detector error (div minus refd) by 18.6, 9.5 and 1.7 ps. Its lock
       lay 0.048, 0.039 and 0.030 of a period ahead of the crossing, where the loop balanced at
       about 0.030 at ratios 7 and 8. The loop's phases, pulse shifts and detector errors were read
       from its loop.raw by a short script that is not kept in the project. Deterministic jitter was
       46.3 ps at tt, ratio 6.
     - The bench measured the phase response, the converter edge's shift and the path delays in
       ratio 8's band only, at code 32, and the model used them in output periods at every ratio. In
       each ratio's own band the response crosses zero 0.012, 0.019 and 0.031 of a period ahead of
       the crossing at ratios 6, 7 and 8 (tt), and the referred skew is -51.0, -55.6 and -59.5 ps.
       The table's code also ran the injection deck's ring 3.6 % fast at tt, because the
       free-running decks' stand-ins load the ring more than the converters do.
     - The bench settles the injection deck in each ratio's band, with the divider at that ratio and
       at the code that gives the ratio's frequency with the converters to within a code, and
       measures the response, the converter edge, the divider's flop and the clk_out path there. The
       model takes each ratio's own figures. At the loop's phases the model now differs from the
       loop by +2.8, +0.8 and +2.0 ps in correction and by -1.4, +0.8 and +0.4 ps in detector error
       at tt. At ss and ff, ratio 8, it differs by -2.9 and -0.3 ps in correction and by -2.9 and
       -3.4 ps in detector error. Deterministic jitter is 7.8, 21.1 and 6.9 ps at tt, ss and ff. The
       injected runs restart from a snapshot of the settled ring and move the reference edge with
       alter, because reset parses the deck again, and the phase half a period from the crossing is
       no longer run. The bench takes 914 s of CPU at tt, against 794 s before.
   * - With each ratio's own figures the model still misses lock from 25 of 48 start phases at ss
       (9 at ratio 7, all 16 at ratio 8), and the logic's cold start at ss, ratio 8, takes 28.6 us.
     - At ss a pulse that lands 0.2 to 0.33 of a period ahead of the crossing advances the ring
       further, by up to 0.21 of a period at ratio 8. From a start there the coarse step follows
       the detector's early decisions down by about 10 codes while the pulse holds the ring
       ahead, until the ring, then about 3 % slow, falls through the crossing and slips. With no
       pulse in its window the detector gives no frequency information, so the code stays there.
     - Open. The model reproduces the injection switch's response at ss, so the fix lies in the
       switch or in acquisition.


Model on the shadow stage
-------------------------

These were met in the model bench (``signoff sim signoff/ullic.toml model --corner C``) after the
divider was moved to the shadow of stage 4. The first run is of the bench as the shadow landed,
at tt. The later ones are ``make model-tables`` runs of the reworked bench, which time the
divider's converter edge, read ring_core's gate flag in every injected run and take the model's
window from it. Every figure comes from the model fed with block figures measured on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The model locked 0.033 to 0.048 of a period behind the pulse at tt, where the pulse
       advances the ring by 74 to 97 ps every period, and 0.040 to 0.056 behind at ss and ff,
       with 83 to 121 ps (first ``make model-tables`` run).
     - The referred skew is -55 to -60 ps at tt, -70 to -88 ps at ss and -62 to -67 ps at ff,
       while the phase response's restoring zero lies 29 to 43 ps ahead of the crossing at tt
       and 37 to 51 ps at ss, so refd comes 83 to 103 ps too late at tt and 107 to 130 ps at ss.
       pulsegen's refd still carries the two stages that stood for the pulled crossing's late
       converter edge, and the shadow's converter edge moves by at most 1.5 ps at any pulse
       phase. The zeros were read from the committed tables by a short script that is not kept.
     - Open. refd must come about 100 ps earlier, within the 25 ps that the plan allows.
   * - Pulses at the edges of the ring's window moved the ring by 11 to 224 ps while ring_core's
       gate flag peaked at 0.01 to 0.89 V, below half supply, at every corner (first
       ``make model-tables`` run). The largest were 155 ps at tt, ratio 8, and 164 and 224 ps
       at ss, ratio 7.
     - The flag is a minimum inverter on the switch driver's injb, which trips near half
       supply, while the pmos of the switch conducts once injb has fallen part of the way.
     - The model takes the shift from the measured response wherever the divider's win passes
       the pulse, and hit from the flag alone, so such a pulse counts as a missed hit. The flag's
       threshold is open in ring_inject.
   * - In the first run of the reworked bench, refd came 9.3 ps earlier than in the run before
       (333.9 against 343.2 ps after the pulse centre at tt), and the referred skew moved by as
       much.
     - The injected runs had left out the detector together with the divider and the spine,
       and the detector's input is refd's load.
     - The injected runs keep the detector with its div input held low. refd is again 343.1 ps
       after the pulse centre.
   * - At ss the model reached lock at ratio 8 from none of 16 start phases and missed 26 of 48
       in all, the cold start locked at no ratio within 30 us, the deterministic jitter was
       74.9 ps and the code margin 0 (first ``make model-tables`` run).
     - The model's band 7 reached 800 MHz only near its top code, and the ring slipped. The
       free-running runs load the shadow and stage 2 with stand-ins for the converters, which
       load them more than the converters do: the injection deck settled 1.7 to 2.5 % faster
       than the tables at tt and 3.8 % faster at ss, band 7.
     - The bench scales each band of the tables by the nearest band in which a ratio's
       injection deck has settled (+1.7 to +2.5 % at tt, +3.4 and +3.8 % at ss, +0.8 to +1.1 %
       at ff). Ratio 8 then reaches 800 MHz at ss near code 57, and the ss figures come from the
       switch's response (next entry).
   * - With the scaled tables the model still misses lock at ss from 34 of 48 start phases (all
       16 at ratio 8), its deterministic jitter there is 1915 ps and its code margin 0, and at
       ratio 8 it holds the lock 0.33 of a period ahead of the crossing with 393 of 600 pulses
       flagged (final ``make model-tables`` run).
     - At ss, ratio 8 (band 7, code 57) the pulse advances the ring at every lag, by 2 to 258 ps,
       so the response has no restoring zero, and the lock slides into the wrong-way lobe ahead
       of the crossing. At ss ratios 6 and 7 a ring that leads by more than a tenth of a period
       is advanced too, and the referred skew holds the lock 0.04 to 0.06 of a period behind
       the pulse.
     - Open, with the switch's strength at ss and refd. tests/test_capture.py lists the ss
       cases as misses.
   * - The pending list and the README said that the model bench referred the detector's zero
       19 to 71 ps from the ring's phase before injection, where the transistor loop balanced
       within about 10 ps of it, and took that as the cause of the cold-start misses
       (clean-clone CI run of commit "Bring the pending rows, the loop and model results and the
       loop bench's description to the merged tree's development runs").
     - The loop's figure was div - refd, which the loop holds near the detector's zero whatever
       the lock point, not the shadow's lead over the pulse. Read from the same run's loop
       rawfiles by a short script that is not kept, the lead at which div - refd crosses the
       detector's zero is 54.4, 50.0 and 47.6 ps at tt ratios 6, 7 and 8, 55.9 ps at ss and
       18.8 ps at ff, against the model bench's 53.4, 49.6, 47.4, 53.1 and 18.8 ps.
     - The claim was withdrawn and the comparison is in the README's Model section. The misses
       come from the phase response's weak delaying side and the DAC set.
   * - With both ripple tones (5 and 15 MHz, 50 mV pp each) in one 200 ns run, the dynamic supply
       sensitivity read 0.1217 %/% at 5 MHz at ff, against 0.1289 %/% from a 5 MHz run alone
       over the same span (1 % low at 15 MHz). With 25 mV a tone it read 0.1245 %/%. The checks
       ran the bench's own ripple run from a short script that is not kept, on the ff blocks.
     - The tones interact in the ring's response, so the two-tone fit is not exact.
     - Each tone keeps its own run, as before.
   * - At tt the cold start at ratio 8 took 28.96 us (band 5, code 41.96), against 19.45 us
       with the unscaled tables of the first ``make model-tables`` run. Ratios 6 and 7 took
       18.84 and 19.52 us.
     - Not analysed yet. The scaled tables move ratio 8's band search and DAC set at tt.
     - Open.

Detector and power-up benches
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The detector bench stopped at tt with a time step too small, at the source corner of the
       judged div edge.
     - The bisection sets the skew to round fractions of its range. With the judged edges at 6 ns,
       8 of 120 such skews put a source corner where ngspice could not step past it (the bench's
       deck at tt, schematic).
     - The judged pair starts at 3.0137 ns, which gave no failure in the same 120 skews.
   * - The first power-up run at ss, -40 C reported that the swing controller had not settled by
       the end of the run (2.5 us).
     - vpb was judged within 1 % of its own value, about 2.5 mV at 0.23 V. It follows the tuning
       current, which idac's two filter sections (80 kohm and 0.5 pF each) deliver last, because
       their nodes charge from 0 V once vbn is up.
     - The controller is judged by the gate drive that it sets, vdd - vpb, as the loads see it.
       Before the controllers' supply-rejection rework was merged, the idac filter set the
       start-up time, which was longest at ss, -40 C: 1220 ns from the supply at 90 % to the
       ring within 1 % of its final frequency (power-up bench, schematic). A switch across the filter resistors while the logic is in reset would
       start the filter at its final level, but it needs a port on idac.
   * - The first power-up run at ff, -40 C gave a start-up time of 1535 ns, although the ring was
       within 1 % by about 600 ns (power-up bench, schematic).
     - At a 100 ps step the frequency averaged over one reference period wanders by about 0.5 %,
       more at 1 GHz, and one late window left the band.
     - The frequency is averaged over four reference periods, where it still wanders by 0.2 %
       rms at 1 GHz, and the two halves of the final window may differ by 0.5 %.
   * - After the controllers' supply-rejection rework was merged, the power-up run at ss, -40 C
       found vbn still below 0.1 V 500 ns after the supply reached 90 %, the ring still
       at rest 1.3 us after it, and nothing settled by the end of the run (power-up bench,
       schematic). At tt, -40 C the start-up time grew from 900 to 1380 ns.
     - vlow now comes from four 1.1 Mohm units with 0.6 pF to vdd and 0.6 pF to vss, so a supply
       ramp leaves it near vdd/2, and it decays to vdd/4 with a time constant near 1 us, longer
       when cold. With vlow that high the controllers' pmos-input amplifier has no headroom at
       1.71 V and cold, and vbn cannot rise until vlow has come down.
     - Fixed by the fourth attempt below, a start-up hold. With the two capacitors in the
       divider's own ratio (0.3 pF to vdd, 0.9 pF to vss) the same deck started in 1020 ns at ss,
       -40 C (schematic), which confirmed the cause, but vlow then followed only a quarter of the
       ripple.
   * - A second attempt at the slow start at ss, -40 C cut the low-level reference's divider to
       four 370 kohm units, a third of the time constant. vbn then settled 615 ns after the supply
       reached 90 % and the swing controller 1255 ns after it, but the ring was still not within
       1 % of its final frequency when the run ended, 1.6 us after 90 % (power-up bench,
       schematic). The ripple runs at ff gave 0.074 to 0.143 %/%, as before.
     - idac's filter still charges from 0 V once vbn is up, and the swing controller now settles
       later than before the rework, so the two tails add.
     - Not taken. The divider is back at 1.1 Mohm units, and the row stays in signoff/pending.
   * - A third attempt held vlow at a fast copy of its divider (four 50 kohm units, switched at
       the foot) through an nfet while a node lifted by 0.1 pF from vdd stayed high, and an nfet
       on vbn pulled that node low. At ss, -40 C the ring started in 1100 ns, but its frequency
       still fell by about 0.2 % a 100 ns at the end of the run, and ndf was still 35 mV short of
       nd (power-up bench, schematic, with that ring_bias and more nodes saved).
     - The supply trim's copy ndf follows 0.86 of nd through its capacitive divider during the
       ramp, then settles through XR7 (1.1 Mohm, about 1 pF) with a time constant near 1 us, so
       the trim sink starts weak. An nfet across XR7 cannot short it, because nd sits at 0.93 V
       at 1.71 V and cold. The settled figure judged a ring that was still moving.
     - Not taken as it was. The fourth attempt adds the short across XR7.
   * - The fourth attempt: ring_bias holds vlow at a fast copy of its divider (four 25 kohm
       units with a foot switch, and an lvt nfet to vlow) and shorts XR7 through an lvt
       transmission gate while start is high. start rides the supply on 0.2 pF, and a long
       nfet on vbn pulls it to 0 V a few hundred ns after vbn rises. Start-up time at -40 and
       105 C: 940 and 740 ns at tt, 1300 and 1020 ns at ss, 620 and 460 ns at ff (power-up
       bench, schematic).
     - vlow stays within 2 mV of vdd/4 and ndf within 1 mV of nd from the end of the ramp at ss
       and ff, -40 C (the same deck with more nodes saved). What is left at ss, -40 C is idac's
       filter, whose nodes charge from 0 V once vbn is up, as before the rework (1220 ns then).
     - Kept, with the latch of the next entry. The copy draws about 18 uA only while start is
       high, and once vbn is up nothing lifts start again.
   * - With the fourth attempt the osc bench's static figures were unchanged at tt, 27 C and ff,
       -40 C, but the worst dynamic figure rose from 0.086 to 0.088 %/% at tt, 27 C and from
       0.139 to 0.143 %/% at ff, -40 C (osc bench, schematic).
     - start was held low only through XM5, about 200 kohm, so through XC9 it followed the
       supply ripple above about 4 MHz, and the off switches passed a little of it on. At ff,
       -40 C, leaving out the short across XR7 gave 0.142 %/%, a switch to vlow half as wide
       still gave 0.143, and XM5 four times as strong gave 0.140 (osc bench, schematic).
     - XM12 latches start at 0 V once startb rises. The worst dynamic figure is then 0.140 %/% at
       ff, -40 C and 0.087 %/% at tt, 27 C, and the static figures are unchanged. Start-up time at
       -40 and 105 C: 940 and 700 ns at tt, 1260 and 1020 ns at ss, 700 and 460 ns at ff
       (power-up bench, schematic). The 80 ns against the fourth attempt at ff, -40 C is the
       averaged frequency's wander of 0.2 % at 1 GHz, where the two runs' frequencies agree
       within it at every point. With the ramp at 100 ns and at 5 us, ss at -40 C started in
       1340 ns both times. At ff, -40 C a 5 us ramp started in 300 ns, but vbn rose at 1.5 V, so
       start fell before the ramp ended, and vlow was left 45 mV high and still 13 mV high 1.5 us
       after 90 %. The frequency stayed within 0.3 % of its final value meanwhile, because the
       ring's frequency follows Ibias/Vswing and not vlow itself (the bench's deck with the ramp
       changed and more nodes saved, schematic).
   * - The power-up bench took 306 to 953 s a run in the last clean-clone CI run, 49 of its 218
       CPU-minutes.
     - The deck held every leaf cell. Over 60 reference periods at ff, -40 C the deck with every
       cell took 245 s and the deck with ring_core, idac and the two converters 60 s, so the
       reference path, the divider's flops at the ring's rate and the detector took three
       quarters of the time, although none of them loads the ring or acts on it while inj_en is
       low.
     - The deck holds ring_core, idac and both converters, with pulse held low through 1 kohm
       and about 30 fF on each converter output for the clock inputs that it drove. The ramp is
       still 1 us. The run grew from 250 to 300 periods, because with the fourth attempt at
       ss, -40 C the frequency still rose by 0.7 % over the last 400 ns of a 270-period run, and
       the figure read 40 ns early (1260 ns, against 1300 ns at 300 periods). With the same
       circuit and 300 periods, the deck with every cell gave 1260 ns and 553.6 MHz in 485 s at
       ss, -40 C, and the cut-down deck 1300 ns and 554.5 MHz in 112 s (power-up bench,
       schematic). The six runs with the latch took 132 to 298 s each, 19.6 minutes in all, with
       three runs sharing the machine.


Shadow stage and refd
---------------------

These were met after the divider was moved to the shadow of stage 4. Figures come from the
schematic: osc and inject bench runs (``signoff sim signoff/ullic.toml osc --corner C`` and
``inject``), loop bench runs (``signoff sim signoff/ullic.toml loop --corner C --at ratio=N``),
and a placement deck run outside the project's benches, which holds refbuf, pulsegen, ring_core,
idac, both converters, div678, div2 and bbpd with one pulse a reference period, and times the
pulse, refd, the shadow's crossing, the divider's converter and div.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - After the shadow of stage 4 was added, the power-up run at tt, -40 C stopped with
       "'v(xtop.op)' is not in plot".
     - The top now names the ring's divider outputs dp and dn, and ngspice drops a saved node
       that does not exist without an error.
     - The bench reads the ring on v(xtop.dp) and v(xtop.dn), the shadow's outputs, which the
       divider converter takes. At ss, -40 C the ring then started in 1340 ns at 520.2 MHz, in
       160 s of CPU (power-up bench, schematic).
   * - The same ss, -40 C run, judged as if it had stopped at 240, 250, 270 and 290 reference
       periods, gave start-up times of 1220, 1260, 1300 and 1340 ns against 1340 ns at 300.
       With reltol=3e-3 in place of 1e-3 the run took 109 s of CPU against 160 s, but gave
       1260 ns and 518.0 MHz against 1340 ns and 520.2 MHz (power-up bench's deck, schematic).
     - The ring's frequency still creeps up after the start: 515.4 MHz at 2.22 us, 520.1 at
       2.70 us and 520.4 at 2.86 us. A shorter run, or a looser tolerance, judges the start
       against a lower final frequency and reads it early.
     - Neither was kept. The run stays at 300 periods with reltol=1e-3. Over its last 160 ns the
       frequency still moves by about 0.05 %, so the ss, -40 C figure may still read a little
       early.
   * - With the shadow in, the top band at ss and 105 C reached only 781.0 MHz, against at
       least 800 (832.2 MHz before the shadow).
     - Every stage gained a second delay-cell input, stage 4 a converter dummy, and the shadow
       its own bank, window load and switch copy, so the ring's fixed node load grew by a few
       femtofarads a stage.
     - The linear MIM load in ring_cell was cut from about 5 to about 3 fF. The osc bench then
       gave 824.7 MHz at ss, 105 C and a supply sensitivity of 0.147 %/% at ff, 105 C. Leaving
       the MIM out gave 885.4 MHz, but 0.152 %/% at ff, 105 C against 0.15, because the
       remaining load is mostly gate and junction capacitance that moves with the supply.
   * - In the placement deck (tt, band 4, code 32) the shadow crossed 6.1 ps ahead of stage 4.
     - The divider's converter on the shadow loads it less than the 5 fF MIM dummy on stage 4.
     - Not kept. A 3 fF dummy brought it to 2.8 ps, but the osc bench then gave 0.1503 %/% at ff,
       105 C against 0.15, so the dummy stays at 5 fF. The tt, ss and ff loop runs at ratio 8
       and the tt runs at ratios 6 and 7 were made with the 3 fF dummy.
   * - With the two stand-in stages for the pulled converter edge taken out of refd and a
       quarter-size copy of the switch driver put in, the detector's zero sat 13 ps before the
       restoring zero of the inject bench's response at tt, 30 ps before it at ss and 39 ps
       after it at ff (placement deck).
     - refd's converter copy was fed from a CMOS edge shifted to vdd/4, whose delay (114, 149
       and 88 ps at tt, ss and ff) did not follow the converter on the ring (149, 204 and 90 ps).
     - The level shift now swings to vdd/2 through an RC edge of about 50 ps in kit poly and MIM,
       taken from both driver copy stages. Against the inject bench's zeros the detector's zero
       then sits -9, -34 and +37 ps off at tt, ss and ff. None of the eight forms tried put all
       three within 25 ps, because the inject bench's zero moves from -15 ps at ss to -50 ps at
       ff.
   * - In the loop runs the injection corrected nothing with the shadow 38 ps ahead of the pulse
       at tt, 67 ps at ss and 29 ps at ff, where the inject bench gives zeros at about 33, 15 and
       50 ps ahead. The model bench's response at tt, taken with the real pulse generator, has its
       zero 42.6 ps ahead.
     - The inject bench drives inj with a 200 ps pulse from a source and an inverter, where the
       pulse generator's pulse is 208, 273 and 160 ps wide at tt, ss and ff, so the kick and the
       restoring zero differ from the loop's.
     - Open. Referred to the loop's own zero, the detector's zero is 8 ps early at tt and 10 and
       12 ps late at ss and ff (ratio 8), inside 25 ps. The inject bench is not changed here.
   * - At ss, ratio 8, the loop did not balance: the detector said early in all 32 judged
       periods, with div 11.1 ps ahead of refd. tt and ff balanced only after about 45 and 52
       periods, and the tt trend was 12.2 ps against a bound of 12.5 ps.
     - The preset puts the ring where the injection corrects nothing, about 10 ps of phase from
       the detector's zero. At the fine step of 1/256 LSB a period the code needs 40 to 80 periods
       to move the ring's equilibrium that far, and the run leaves 3 periods to pull in.
     - Open. Rows lock and lock_typical stay listed. With the 5 fF dummy the tt run crossed the
       detector's zero 34 periods after the first pulse, turned, and said early in all 32 judged
       periods (div 6.7 ps ahead of refd on average, trend 10.8 ps), because the fine step's
       swing about the zero outlasts the judged window.
   * - At tt, ratios 6 and 7, div sat 28.1 and 14.7 ps behind refd and the detector said late in
       every judged period, with the mean correction near zero (-1.6 and -2.4 ps).
     - refd is one replica for every ratio, and at 600 and 700 MHz (bands 2 and 4) the loop's
       restoring zero lies that far from the detector's zero, where at 800 MHz it lies 8 ps on
       the other side. The cause was not run down.
     - Open.
   * - The first step comparison at tt, ratio 8 gave 26.5 % against 20 %.
     - The transistor loop was still walking when the step came, and its baseline was the mean
       correction of the judged window (-3.8 ps), while the model started settled at its own lock
       point.
     - The model now starts from the transistors' state at the first pulse after the step and
       both corrections are compared as they are, which gives 19.4 % from the same run's
       waveforms (the bench's comparison repeated on that run's rawfile and model tables). The
       run with the 5 fF dummy gave 22.2 %: the accumulators' paths differ by 5.4 % and the mean
       corrections by 22.2 %, because the model's correction starts 3.9 ps above the
       transistors' right after the step (10.75 against 6.84 ps) and stays above for about 40
       periods. Open, row model_agreement stays listed.
   * - The typical run at ratio 8 with the step took 36 minutes with three other runs sharing
       the machine, over half of the loop bench's 50-minute time-out.
     - It runs 136 periods, and the model bench's block runs (16 minutes of two cores) run beside
       it.
     - The time-out was raised to 75 minutes. The step was later taken out of CI (row
       model_agreement listed), and the time-out set to 40 minutes.

   * - On the merged tree (shadow stage, refd at the loop's zero, the stage 4 window, the
       logic with its two-edge DAC set), the runs started at the 1/256 LSB gear stayed
       one-sided at tt and ss, ratio 8: early in every judged period, div 6.5 and 18.9 ps ahead
       of refd, correction -2.3 and 4.2 ps a period (loop bench, ``signoff sim
       signoff/ullic.toml loop --corner C --at ratio=8``, schematic).
     - The preset leaves the ring where the injection alone holds it, 10 to 20 ps from the
       detector's zero. At 1/256 LSB a period the code needs 40 to 80 periods to move the ring's
       frequency by the correction that puts it at that zero, longer than the run.
     - The locked preset starts at the 1/64 LSB gear, as acquisition does, and shifts to 1/256
       LSB after four toggles (logic parameter LOCKED_GEAR). ss then locked, with early in 56 %
       of the judged periods and a -41.2 dBc spur. tt toggled (early in 78 %), but the
       correction drifted 18.0 ps over the trend window against 12.5, so it is still counted
       unlocked. ff and ratios 6 and 7 were not rerun with it before CI.

Fine-tuning DAC's filter
------------------------

These were met while idac's output filter was resized. Figures come from the schematic: the model
bench (``signoff sim signoff/ullic.toml model --corner tt``), the loop bench (``signoff sim
signoff/ullic.toml loop --corner C --at ratio=N``), and AC, noise and step runs of idac with
ring_tune (the step with ring_core, through the model bench's own step measurement), which are not
kept in the project. Every loop run starts a sixteenth of a period behind in the locked preset.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The model bench's DAC step fit gave poles of 2.24 and 2.24 MHz at tt, 1.41 and 1.41 MHz at
       ss and 1.76 and 5.52 MHz at ff, where idac's comment gave two poles near 4 MHz. A code
       step moved the ring only after 14 to 22 reference periods. In the clean-clone CI run at tt,
       ratio 8 the detector said late for about 24 periods and early for about 40 while the code
       walked from 34.75 to 35.0 and back, and at ratio 7 it said early in every judged period.
     - The two equal ladder sections split their poles to about 0.38 and 2.6 times 1/RC. The
       xhigh_po resistors are 95.7 kohm at tt and 110 kohm at ss, not 80, and the diode XM33's
       1/gm (about 20 kohm at tt, code 32, and 27 kohm at ss) adds to the first section. An AC
       run of idac alone gave 1.07 and 8.15 MHz at tt, 0.81 and 6.22 at ss and 1.44 and 10.97 at
       ff (code 32). The step fit takes the pair as one double pole.
     - The first section is now 29 kohm and 0.3 pF, and the second 440 kohm with 9 fF and XM34's
       gate, so that it loads the first one little. The AC run gives 5.67 and 13.2 MHz at tt, 4.54
       and 9.80 at ss (4.19 and 8.92 at code 16) and 7.15 and 18.4 at ff. The model bench's
       step fit gives 6.47 MHz at tt, and its step run alone gives 4.68 at ss and 8.78 at ff.
   * - XM33 and XM34 made four times wider, to lower the diode's 1/gm, slowed the filter to 0.99
       and 7.92 MHz at tt (AC run).
     - The 96 kohm resistors, not the diode, set the time constants, and XM34's gate grew to about
       130 fF on the second section.
     - Not kept. Both stay at w=1, l=1.
   * - With the faster filter and the preset at the 1/64 LSB gear, tt missed lock at ratio 7
       (trend 25.3 ps against 14.3) and at ratio 6 (trend 24.5 ps against 16.7, mean correction
       -17.0 ps). tt and ss at ratio 8 locked (trend 12.4 and 8.1 ps).
     - At ratio 7 the 1/64 LSB gear walked past the detector's zero before its fourth toggle, and
       the correction fell from +5 to -14 ps across the trend window. At ratio 6 the detector said
       late for the first 32 periods while the accumulator rose from 26.27 to 26.64 LSB, and the
       loop settled where the injection corrects 17 ps a period, because refd is one replica for
       every ratio.
     - Open. The preset was also run at the 1/256 LSB gear (below).
   * - With the preset at the 1/256 LSB gear, tt locked at ratios 7 and 8 and ff at ratio 8, but
       ss at ratio 8 said early in every judged period with div 17.2 ps ahead of refd, and tt at
       ratio 6 said late in every one with div 19.1 ps behind it.
     - The fine step walks 0.0039 LSB a period. At ss the accumulator fell from 41.94 to 41.74
       LSB over the run and at tt, ratio 6 it rose from 26.20 to 26.42 LSB, still walking
       towards the detector's zero at the end.
     - Not kept. Neither gear gives lock at all five points. The preset stays at the 1/64 LSB
       gear, which locks tt and ss at ratio 8, so that row lock can pass at every corner.
   * - At tt, ratio 8 the trend passed by only 0.1 to 0.3 ps (12.4 and 12.2 ps against 12.5 at
       the two gears), while the correction in the judged window stayed within 6 ps.
     - The trend window begins at the fourth period of injection, and the pull-in is not over
       there: the per-period correction reads 27, 24, 16, 14 and 10 ps in the first five
       periods, and the shadow's lead on the pulse rises from 20 to 46 ps over the first 16
       periods. Fitted without the window's first five periods, the trend would be 2.0 and 5.4 ps.
     - Open. The run plan and the bound are unchanged.

Oscillator bench cost
---------------------

The osc bench was cut from 410 to 329 s of CPU a run at tt, 27 C and from 381 to 275 s at ss,
27 C (``signoff sim signoff/ullic.toml osc --corner C --at temp=27``, schematic, with other runs on
the machine). The single tones and ripple-free runs below came from decks with the bench's own
ripple deck, band and code, which are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - One transient with the five ripple tones together, 1.3 mV each, read 0.213, 0.088, 0.049,
       0.025 and 0.029 %/% at 1, 2, 5, 10 and 15 MHz (tt, 27 C, band 6), where single 5 mV tones,
       each less a ripple-free run, gave 0.039, 0.051, 0.052, 0.036 and 0.021. At ss, 27 C the
       same transient read 0.222 at 1 MHz.
     - The ring drifts by 0.13 % over the first microsecond (844.4 to 845.5 MHz), while the open
       bank units of band 6 pump up from 25 to 118 mV. At ss the ripple band is band 7, which
       leaves every unit open. The fit's square term takes up only part of the drift. A ripple-free run read through the same fit
       gives 0.200 %/% at 1 MHz and 0.052 at 2 MHz (0.196 and 0.049 at ss), against a 1.3 mV tone
       that moves the ring by about 0.005 %.
     - The bench runs the transient a second time with every tone inverted and keeps half the
       difference of the two fits, which removes the common drift and the tones' even-order
       products. The pair agrees with the single tones within 0.003 %/% at tt and ss, 27 C, and
       its worst frequency within 1.1 %.
   * - The earlier bench, one 5 mV tone a transient over one to three of its periods, read 0.0717
       %/% at 1 MHz at tt, 27 C, where the single tone less a ripple-free run gives 0.0394.
     - The same drift. Through its one-period fit it adds about 0.05 %/% at 1 MHz for a 5 mV
       tone. The row's figures of 0.064 to 0.139 %/% in the clean-clone CI come from that bench.
     - Replaced by the paired run above. The worst frequency is now 0.0517 %/% at tt, 27 C
       (5 MHz) and 0.0700 at ss, 27 C (15 MHz), against 0.0717 and 0.0723 from the earlier bench,
       each at 1 MHz.
   * - A 60 ps step in the paired ripple runs, in place of 40 ps, cut their CPU time from about
       185 to 142 s, but moved the worst figure from 0.0517 to 0.0543 %/% at tt, 27 C (0.0700 to
       0.0690 at ss, 27 C), with the ring's mean frequency read 0.65 % lower at tt.
     - At 60 ps the step is about a twentieth of the ring's period near 800 MHz.
     - Not kept. The ripple runs stay at 40 ps.

Injection bench and co-simulation smoke test
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - ``make cosim`` passed 4 of its 9 checks (commit "Name the replica-servo attempts in the
       README's injection section"): sync pulsed again after the first sync, the code did not
       move by 1/4 LSB a period either way or by 1/128 LSB at the fine step, and the trim
       register did not take the bus write.
     - The deck drove 17 inputs into the wrapper's 18, because it had no hit, and ngspice only
       warned of the mismatch. Every input after cnt reached the logic one bit off, so hit read
       low, each missed hit synced the divider again, and the bus saw the wrong address. The
       checks also still expected the first loop's logic, where the present one starts at
       1/16 LSB and shifts by a factor of four after four toggles at each gear.
     - The deck drives hit and cnt, reads every register through rdata, and checks the present
       logic in 15 steps, up to lock after the 256-period window and its loss on a missed hit.
       ``make cosim`` passes, and a build whose first gear is 1/4 LSB (FIRST_GEAR=0) fails five
       of the checks. The wrapper needed no change.
   * - The inject bench's restoring zeros lay 33, 15 and 50 ps ahead of the crossing at tt (the
       mean of -40 and 105 C), ss (105 C) and ff (-40 C), where the loop runs settled with the injection correcting nothing
       38, 67 and 29 ps ahead (inject bench, ``signoff sim signoff/ullic.toml inject --corner C``
       on commit "Name the replica-servo attempts in the README's injection section",
       schematic).
     - The bench drove inj with a 200 ps pulse from a source through an inverter at every
       corner. pulsegen's own pulse is 203 and 219 ps wide at inj at tt (-40 and 105 C), 271
       and 279 ps at ss and 158 and 176 ps at ff, and its edges and delay follow the corner.
     - The bench drives inj from one reference edge through refbuf and pulsegen, with win and
       inj_en high, the trim at mid code and pulsegen's gate on ring_core's gate. The zeros moved
       to 59.0 ps ahead at ss, 105 C and 32.4 ps at ff, -40 C, within 8 and 4 ps of the loop's.
       At tt they are 50.8 and 39.2 ps at -40 and 105 C, against 38 ps in the loop at 27 C
       (same command on commit "Drive the inject bench's switch from refbuf and pulsegen,
       restart its runs from the settled ring, and print the pulse and the restoring zero").
   * - With refbuf and pulsegen in its decks, the inject bench took 4 minutes 52 s for the two
       tt points, against 3 minutes 7 s before (wall time of ``signoff sim signoff/ullic.toml
       inject --corner tt`` with other runs on the machine). Two runs of the tt, -40 C deck with
       and without the two cells took 1797 and 1799 timesteps and 37.8 and 24.5 s of CPU, so
       their 95 transistors cost about 54 % more a step.
     - Every run carried the ring's 12 ns start-up before its pulse.
     - The free ring runs once to 12 ns, and the free and injected runs restart from its node
       voltages. At tt this changed beta and the restoring zero by less than 0.0003 and 0.1 ps,
       the kick by 0.01 ps and the wrong pull by 0.31 ps, and moved the steep points of the
       response at the window's edges by up to 22.6 ps (15 ps step). The corner took 3 minutes
       0 s (development runs).
   * - With pulsegen's pulse, at ss, 1.71 V and 105 C a pulse centred an eighth of a period
       before the falling crossing advanced the ring by 12.21 ps, against at most 10 (row
       injection_wrong_pull). The earlier 200 ps drive gave 0.92 ps there.
     - Not run down. The pulse is 279 ps wide there, so for the same centre it starts about
       40 ps earlier against the crossing than the 200 ps drive did.
     - Open, listed in ``signoff/pending``. The pulse's width at ss or the window's close is to
       be changed in pulsegen or ring_core.
   * - With pulsegen's pulse, at ss, 1.71 V and -40 C the response has no restoring zero: every
       pulse from an eighth of a period ahead of the crossing to a quarter behind it advanced the
       ring, by 6.1 to 146.4 ps. The bench's first form of the zero reported -442 ps, a sign
       change of 0.13 ps at the window's edge.
     - The kick at zero error is 61.8 ps there, against 25.3 ps with the 200 ps drive, and it
       outweighs the restoring part of the response on both sides of the crossing. The first
       form took any falling sign change of the response.
     - The bench looks for the zero within an eighth of a period of the crossing and prints
       none where there is none. The design point stays open with row injection_beta.
   * - After the merge of the slow-side acquisition, ``make cosim`` passed 12 of its 15 checks:
       lock and en never rose after the 256-period window, and the status stayed 0x50.
     - The deck's cnt switched at the instant of ref's falling edge, where the logic now takes
       the first sample of its Gray counters, so each sample raced an edge and the window that
       opened at the 895 ns edge counted 255.
     - cnt's edges now sit 0.3 ns after ref's rising edges, as in the transistor loop. hit is low
       while no pulse is passed, and the missed-hit checks test the retry's seek and its margin.
       ``make cosim`` passes 15 of 15.

Pulse width
-----------

These were met while pulsegen's delay chain (XM7 to XM12) was resized to bring beta into 0.5 to
0.6. Each sizing ran in the inject bench (``signoff sim signoff/ullic.toml inject --corner C``)
at ss first and then at tt and ff, each at -40 and 105 C, on the schematic. The widths are those
of the pulse at inj. The runs were development runs of the sizings described, and the chain before
them had three stages at L 0.23 with a pulse of 158 to 279 ps. The kept sizing also ran in the
model bench (``signoff sim signoff/ullic.toml model --corner ss``), where the deterministic jitter
fell from 43.6 to 23.2 ps and the code margin stayed 0.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - With the three stages at minimum length (L 0.15, widths kept), the pulse was 196 ps wide
       at ss, 142 to 145 ps at tt and 107 to 111 ps at ff, and beta was 0.634 and 0.662 at ss,
       0.670 and 0.627 at tt, and 0.566 and 0.507 at ff (-40 and 105 C). The wrong pull fell
       to at most 0.73 ps and every point had a restoring zero (-30.2 to +3.7 ps), but four
       points stayed over 0.6.
     - The chain's delay follows the MOS corner, so the pulse at ss stayed 1.8 times as wide as
       at ff, where 111 ps already gave beta 0.507 at 105 C.
     - Part of the delay was moved into a poly resistor (next entry).
   * - With the first stage at twice minimum width, a 6 um res_high_po_0p35 (about 6.6 kohm)
       into a second stage of twice minimum width, and a third stage of three times minimum
       width, the pulse was 157 to 177 ps wide at ss, 129 to 137 ps at tt and 109 to 110 ps at
       ff. beta was 0.607 and 0.572 at ss, 0.640 and 0.588 at tt, and 0.574 and 0.499 at ff.
       tt and ss at -40 C stayed over 0.6, and ff at 105 C fell under 0.5.
     - The resistor's share brought the pulse at ss to 1.6 times its width at ff, but at tt
       and ss the pulse was 8 and 20 ps wider at -40 C than at 105 C, and at tt the same width
       gives a higher beta at -40 C.
     - The resistor was shortened to 5 um (next entry).
   * - With the resistor at 5 um (about 5.5 kohm), the pulse was 149 to 169 ps wide at ss, 124
       to 132 ps at tt and 104 to 107 ps at ff. beta was 0.585 and 0.550 at ss, 0.624 and
       0.571 at tt, and 0.561 and 0.483 at ff. The wrong pull is at most 0.49 ps and every
       point has a restoring zero (-16.3 to +4.3 ps). tt at -40 C stays over 0.6 and ff at
       105 C under 0.5.
     - Read from the slopes of these runs, beta at tt, -40 C needs a pulse of about 125 ps and
       beta at ff, 105 C one of about 109 ps, a ratio of about 1.14. The chains at minimum
       length that were run, with or without the resistor, gave 1.19 to 1.33 between those
       two points (these runs and probe runs of refbuf and pulsegen alone, whose decks are not
       kept). The chains at L 0.23 gave about 1.16, but at 190 ps or more at tt.
     - Kept, as the best of the three. tt at -40 C and ff at 105 C stay open with row
       injection_beta.
   * - With each narrower pulse the one-sided fit of the early side fell from 0.35 to 0.51
       (chain at L 0.23) to -0.04 to 0.14 at all six points, although the response still
       delays a leading ring by 8.9 to 19.6 ps at its largest, a sixteenth or a thirty-second
       of a period ahead of the crossing (resistor at 5 um).
     - The kick at zero error fell with the pulse, to 10.9 to 22.7 ps, so the restoring zero
       moved to within 17 ps of the pulse's centre. The response is flat from a sixteenth to
       a thirty-second of a period ahead, and a line through those errors and zero is not a
       measure of the delaying side.
     - Not changed in the cell. The delaying side is read from the printed response and from
       the model's lock, not from the early-side fit.
   * - With the narrower pulse the loop at ss, ratio 8, never set hit: the logic saw a missed hit
       after the pull-in, sought again with injection off, and only 10 pulses reached the ring
       in 72 periods (``signoff sim signoff/ullic.toml loop --corner ss --at ratio=8``,
       development run). At tt, ratio 8, hit held, but the detector said early in 94 % of the
       judged periods.
     - ring_core's gate output was a minimum inverter on injb loaded by about 10 fF of wire and
       pulsegen's flag device. In a gate pulse of about 110 ps it peaked at 1.04 V, and the
       flag device (1 um) did not pull flag_n down against its keeper.
     - The gate inverter is four times minimum (1.68 and 3.36 um) and the flag device 2 um. The
       loop then locked at ratio 8 at tt, ss and ff (trend 4.1, 8.2 and 2.7 ps, early in both
       decisions, spur -54.6, -44.5 and -42.7 dBc, every pulse flagged), and beta at ss moved
       to 0.566 and 0.533 (inject bench). The pending find gate_flag_delay is mended with it.

Drawing and extracting the ring, first attempt
----------------------------------------------

The sections below were met while ring_core was first drawn in Magic Tcl and put back into the
benches, on the branch ``fast`` (commit "Give the dynamic supply sensitivity's pending row its
separating space"). That branch never landed, and it was gone with its machine when the next
session began, so the ring was drawn again (see The ring drawn again, below). A whole
``.ci/run`` of the first attempt on a clean clone with an empty HOME ended SIGNOFF FAIL only
because one pending row's key lacked its separating space, and took 67 minutes on 8 cores and
472 CPU-minutes (28194 s user and 121 s system, from ``/usr/bin/time``), because Magic writes
every finger of a device as a device of its own.

Drawing the ring's leaf cells
-----------------------------

These were met while each leaf of ring_core was drawn by its script under ``layout/``, in
development runs of ``signoff run`` on a scratch configuration that held that leaf alone
(``--only drc,lvs,pex``, tt).

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Devices landed at twice their coordinates (ring_window_load).
     - ``getcell`` and ``box`` read bare numbers in lambda, while ``box values`` reports
       internal units.
     - Every coordinate is passed with a ``um`` suffix.
   * - The first device of a session was missing from the extraction (a probe of ring_cell).
     - Without a layout window, the kit's ``magic::gencell`` put its first device in the wrong
       cell ("Box tool must be present").
     - The stage cells call the kit's draw procedures directly, inside device cells of their
       own.
   * - A rerun in a folder that already held the cell rotated or kept old instances
       (ring_input_load, ring_inject).
     - ``load`` read the old .mag, and ``erase`` left its instances.
     - Each script clears its cell with ``select area``, ``delete`` and ``erase labels`` first.
   * - Metal1 minimum-area errors on unused gate contacts (39 in ring_inject) and notches at
       resistor heads (13 in ring_ota).
     - The generated gate pads and the wires narrower than the heads they joined.
     - Pads enlarged or joined by a bar, and wires drawn at the head's width.
   * - capm.11 errors (222 in ring_bias, 8 in ring_swing, 5 in ring_dummy).
     - Metal3 of a neighbouring cap or a top-plate take-off stood under 1.34 um from a MIM
       plate.
     - Caps and take-offs moved apart.
   * - The MIM caps' top plates extracted as isolated nets in ring_inject, with nw and pw shorted
       to the rails.
     - The via2 landed on the generator's metal4 column of the bottom plate, not on the top
       plate. The kit's MIM cell reaches metal3 only from its bottom plate.
     - The top plate leaves on metal4 to a metal3 island at least 1.34 um from both caps.
   * - The well of a pfet came out as its own net (ring_bias, ring_bandinv).
     - An n-tap with no metal1 over its contacts, and a generated well that reached past the
       drawn one.
     - Metal1 over the tap, and the drawn well moved to cover the generated one.
   * - rpm.2 in the kit's KLayout deck between ring_cell's two poly loads.
     - The loads were drawn at a 2.5 um pitch, which left their implant layers closer than
       the 0.84 um that the rule asks.
     - A 3.3 um pitch, which widened ring_cell to 22.8 um.
   * - Poly resistors 0.35 to 0.39 um from diffusion or a tap (poly.9 in ring_ota, ring_cell).
     - The resistors were placed at the generator's own margin.
     - Moved to 0.48 um or more.
   * - LVS size mismatches on folded resistors (ring_bias XR6 and XR8 to XR11, 10.49 and 5.19
       against 9.4 and 4.1 um).
     - Magic counts the bends of a folded resistor, 1.33 um for a two-fold res_xhigh_po_0p35 and
       about 0.24 um a bend with twelve folds.
     - Each fold length set from an extraction of that fold, within 0.25 % of the schematic's l.
   * - LVS counted more MIM caps in the schematic than in the layout for every leaf.
     - The estimated wire loads were still in the schematic.
     - Taken out on the branch, because the extraction brings the real wires (the branch's
       README lists them).

Top level of the drawn ring
---------------------------

These were met while ``layout/ring_core.tcl`` placed and wired the leaves (``make layout``, then
``signoff run signoff/ring_core.toml --only drc,lvs,pex``, development runs).

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Two halves of a ring output swapped places in a channel, so their drops crossed.
     - A bank's outp pad lined up with the first track of the gap, where the track order put
       outn first.
     - The bank's outp pad lines up with the delay cell's outp track.
   * - capm.11 in Magic and capm.2b_a in the kit's KLayout deck next to the switch's and the
       code trunks' climbs.
     - Unrelated metal3 ran 0.65 to 1.3 um from a MIM plate.
     - The script's own clearance check keeps unrelated metal3 1.34 um off every plate that a
       leaf lists, and stops before saving when it finds one.
   * - m3.2 notches where 0.4 um wires met 0.5 um via landings.
     - The wires were narrower than the landings.
     - Wires as wide as the landings.
   * - The placement never settled ("the bank rows do not fit") once the real ring_bias
       replaced its stand-in.
     - A column's push was compared without a tolerance, so rounding left it 1e-15 um short on
       every pass.
     - Positions are compared with a 1e-6 um tolerance.
   * - Leaves drawn over their own old cells failed DRC in 18 rule groups and LVS (53 pfets
       against 33).
     - The leaf scripts were sourced a second time into a folder that held their .mag files.
     - ``make layout`` draws into an empty folder.

Speed of the extracted ring
---------------------------

The schematic ring carried an estimated wire load of a 3 x 3 um MIM (about 20 fF) on each output.
Each entry ran ``signoff run signoff/ring_core.toml --only spec`` (row ring_top, highest band at
the DAC's full scale, extracted layout, nine points) on the layout described.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The first drawn ring (two rows, channel routing, 186 x 279 um) ran at 443.1 (ss, 105 C)
       to 716.3 MHz (ff, -40 C), 563.7 MHz at tt, 27 C, against 824.7 to 1653.2 and 1165.5 MHz
       on the schematic (0.43 to 0.54 of it).
     - Each output carried 40 to 62 fF of wiring, 23 to 27 fF of it inside the leaves, and 12 to
       19 fF between its two halves, which counts about twice because they swing apart. A fit
       of the two frequencies puts the node's own device capacitance near 37 fF.
     - Attempts 2 and 3 below.
   * - Attempt 2: the ring stacked in one column, each output in a short lane to its loads and
       a spine of at most two slices (162 x 287 um), gave 506.5 to 826.8 MHz, 14 to 15 % more at
       every point.
     - The outputs fell to 35.5 to 52.2 fF with 9.1 to 13.4 fF between halves, but the part
       inside the leaves stays.
     - Kept, with attempt 3.
   * - Attempt 3: the delay cell doubled (m=8 in place of m=4, poly loads at half the replica
       unit's resistance, l=8.79), its input-load copies doubled, and the switch doubled (XM9
       3 um, XM10 32 um, XR11 and XR12 at 2.1 um) to keep beta, on the two-row top level, gave
       705.9 (ss, 105 C) to 1127.8 MHz. The replicas were left as they were, so they are now
       eighth-size copies.
     - The tail current doubles, but the doubled pairs' gates and drains add to the node.
       At 2.5 times (not kept) ss, 105 C reached 793.6 MHz, and the ring's supply current at
       ff, -40 C rose from 2.75 to 5.68 mA (ring bench deck with a current measure), which
       would take the product over its 12 mW at ff.
     - Kept at twice. Poly loads at l=9.35 (half the length) gave 3.3 % less, because the
       heads' resistance does not scale.
   * - Attempts 2 and 3 together gave 780.3 MHz at ss, 105 C, 846.1 at ss, 27 C, 892.2 at ss,
       -40 C, 917.5 to 1045.8 at tt and 1109.1 to 1256.7 at ff.
     - ss, 105 C stays 2.5 % short, and the power row at ff leaves no room for a stronger
       cell (the doubled ring draws 4.71 mA at ff, -40 C against 2.75 before).
     - Open. Row ring_top is listed with this figure.

The product's benches on the extracted ring
-------------------------------------------

These were met when signoff/ullic.toml first ran every bench that holds ring_core on its
extraction (``signoff run signoff/ullic.toml`` and ``signoff sim signoff/ullic.toml inject
--corner tt``, development runs).

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The osc bench could not measure the slower bands ("only 3 rising crossings in the
       window"), and the ripple run at ss, 105 C stopped short of its window.
     - The windows were sized for the schematic ring, which ran about twice as fast.
     - Each band runs 30 ns plus 3.5 ns a band below band 7, the step starts at 20 ps, the
       ripple run goes on 6 ns past its window, and its step is 50 ps.
   * - The inject bench stopped on a missing junction-current vector.
     - It probed the switch by its schematic name, and the extraction renames the devices and
       draws the switch in fingers.
     - The bench finds every nfet_01v8_lvt whose body is the live switch's well in the
       netlist and sums their junction currents.
   * - The osc bench's dynamic supply sensitivity rose to 0.27 to 0.63 %/% from 0.03 to 0.16
       on the schematic ring.
     - Not run down. Each output now runs in a lane with a vdd track between its halves and
       carries 50 to 64 fF of wiring, which the controllers' replicas do not see.
     - Open, with row dynamic_supply_sensitivity.
   * - ss, ratio 8 could not lock, and ff, ratio 6 had no band (f_low 632 MHz at ff, -40 C).
     - The doubled cell lifts every band alike, while the extracted ring still tops out at
       780 MHz at ss, 105 C, so the bank's eight bands no longer cover 600 to 800 MHz at both
       extremes.
     - Open, with rows f_low, f_high, lock, capture and cold_start_lock. The bank was not
       resized.

The ring drawn again
--------------------

The ring was drawn a second time from the records above, with the sizes that the first attempt
ended on (delay cell, its input-load copies and the switch doubled) and the bank scaled with the
cell (2.69 um MIM units, 0.84 um switches). Each leaf was checked alone with ``signoff run
--only drc,lvs,pex`` on a scratch configuration, then ``layout/ring_core.tcl`` placed and wired
them (``make layout extract``, ``signoff run signoff/ring_core.toml``).

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The first drawn ring was lost: the branch that held it was not on the machine when the
       next session began.
     - It never landed on main, because its benches did not fit CI's budget, and a branch left
       on a machine is not kept with it.
     - The ring was drawn again and lands on main with every miss listed in
       ``signoff/pending``. The benches simulate its merged extraction, so they fit the budget.
   * - ring_inject was first drawn 27.4 um tall, against the delay cell's 14.7 um.
     - The bias divider and its two MIM caps were stacked beside the switch.
     - Redrawn 15.0 um tall with the divider turned and the caps stacked over it, op and on at
       the delay cell's output heights, so each row stays as tall as the bank.
   * - The top level, drawn against the first versions of ring_inject and ring_bias, failed LVS
       once their later versions were drawn under it ("the ports vbn and vdd are shorted (that
       net is the substrate's)").
     - Its wiring assumed the earlier leaves' heights and pin positions.
     - The top level reads every leaf's size, pins and MIM plates from ``::leaf_size``,
       ``::leaf_pins`` and ``::leaf_mim``, and was wired again on the final leaves.
   * - The extracted bank puts about 9 fF more on each output than the schematic at the top band
       (14.4 fF against 5.2 fF with every switch off, ngspice at tt and 800 MHz on the bank
       alone).
     - Each switch node carries about 2 fF to ground (the bottom plate's edge fringe and the
       switch's own metal) where the schematic has about 0.7 fF.
     - The kit generator's metal4 take-off of the bottom plate was erased and each switch sits
       under its own plate. The rest stays, because ring_top is met with margin.
   * - The wiring in ring_bias shifts the trim's capacitive divider on ndf by about 2 %.
     - 49 fF from ndf to nd and 19 fF from ndf to vss, next to XC7 (0.85 pF) and XC8 (0.14 pF),
       take the share that follows nd from about 0.86 to 0.84.
     - Not compensated. The static supply rows are read on the extraction.
   * - The controllers' loop-gain deck found an operating point with vlow at -0.87 V in one
       trial with KLU (schematic flattened by hand, tt).
     - KLU's operating point search settled on a false solution of the bias loop.
     - The loop-gain deck uses the default solver, and the bench fails if x or y sits more than
       50 mV from vlow.
   * - ``signoff extract`` refused to extract ring_core while its ``extracted`` file did not
       exist, so the first merged netlist could not be made.
     - The configuration names the merged netlist, which is made from that extraction.
     - ``signoff/ring_core.toml`` takes the path from ``[vars]``, and ``make extract`` clears it
       with ``-D merged=``.
