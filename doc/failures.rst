Design failures
===============

Each failure below was met in simulation while the loop was built. The run that showed it is
named, with its cause and the fix that was kept. Figures come from the schematic (no layout is
drawn yet) or from behavioural stand-ins where the entry says so.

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
       ring's own crossings give -35.3 dBc in the same run. Not fixed yet.
     - The injection leaves stage 4 with a small swing, and d2c's delay grows on a small swing, so
       the first clk_out edge after each pulse comes 115 ps late.
     - Open. Candidates are a converter whose delay does not depend on swing, or taking clk from a
       crossing that the pulse does not pull, with refd following it.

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
       The idac filter still sets the start-up time, which is longest at ss, -40 C: 1220 ns from
       the supply at 90 % to the ring within 1 % of its final frequency (power-up bench,
       schematic). A switch across the filter resistors while the logic is in reset would
       start the filter at its final level, but it needs a port on idac.
   * - The first power-up run at ff, -40 C gave a start-up time of 1535 ns, although the ring was
       within 1 % by about 600 ns (power-up bench, schematic).
     - At a 100 ps step the frequency averaged over one reference period wanders by about 0.5 %,
       more at 1 GHz, and one late window left the band.
     - The frequency is averaged over four reference periods, where it still wanders by 0.2 %
       rms at 1 GHz, and the two halves of the final window may differ by 0.5 %.
