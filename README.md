Ullic is an 800 MHz injection-locked clock multiplier for SKY130 at 1.8 V. It multiplies a
100 MHz reference by 6, 7 or 8 to clock the fabric of a network-on-chip switch. A narrow pulse on
every reference edge closes a switch across one stage of a four-stage differential ring, and a
digital tracking loop trims the ring's free-running frequency until the injection has almost
nothing left to correct. Replica bias-current and voltage-swing controllers hold Ibias/Vswing
constant in every delay cell, so the free-running frequency stays put as the supply ripples
between two corrections.

## Block diagram

```
ref_in --refbuf-- ref --+------------------------------------------------- logic clock (100 MHz)
                        +--pulsegen-- pulse --> ring_core.inj (switch across stage 4)
                        |    ^ win ^ inj_en ^ trim[2:0] ^ gate (ring_core)
                        |    +-- refd -------------------------------> bbpd.refd
                        |    +-- hit (a pulse reached the switch's gate) --> logic
 logic -- dac[5:0] -- idac -- itune --> ring_core <-- band[2:0] -- logic
                                  dp/dn |   | cp/cn (stage 2, which no pulse shorts)
          (shadow of stage 4, unpulled) |   d2c (output) -- clk -- spine_buf (en from lock) -- clk_out, 200 fF
                          d2c (divider) |
                                  clkd -+
                                        +-- div678 -- div --+-- bbpd.div -- early --> logic
                                            ^ ratio, sync   +-- div2 -- cnt --> logic
```

The divider takes the shadow of stage 4: a fifth delay cell of the same size, bank and bias,
driven by stage 3 beside stage 4 and loaded like it, which the switch never shorts. Its crossing
is the one that stage 4 would make without the pulse, so the detector sees the ring's phase
before injection. The output clock takes stage 2 through its own converter. Every stage carries
a second delay-cell input, a window comparator or its load, and a converter or its dummy, and the
shadow carries an open copy of the switch, so every stage is loaded alike. ring_core's gate output
is a buffered copy of the switch's gate after the ring's window. pulsegen latches it while ref is
high and samples it at the falling edge, so hit tells the logic whether a pulse reached the
switch in the period before.

## Results

ring_core is drawn (layout/, Magic Tcl from the kit's device generators) and every bench that
holds it simulates its extraction with parallel fingers merged. The other blocks are schematics.
The first section below gives the product's figures on the drawn ring. They come from the whole
`signoff run signoff/ullic.toml` and `signoff run signoff/ring_core.toml` on the commit "Land the
drawn ring: merged extraction in every ring bench, the open-via fault, longer time-outs and the
misses it leaves listed" (development runs on this machine, 8 cores; the clean-clone CI run of that
commit, under CI time below, gave the same figures). Model figures come from the
model fed with block figures measured on that extraction. The sections after it keep the figures
of the earlier schematic ring with estimated wire loads (clean-clone CI run of commit "Give beta's
figures with the harder-driven gate flag"), so you can compare the two. CI reruns every bench on
each landing, and its log holds the figures of that landing.

### Drawn ring (extracted layout)

![ring_core layout](doc/ring_core_layout.png)

ring_core is 117.6 x 153.4 um (18041 um2). The five stages are stacked in one column, each row a
delay cell, its band bank, its loads and (in stage 4 and the shadow) the injection switch, over a
row of the two controllers. signoff/ring_core.toml passes DRC (KLayout deck and Magic), LVS and
extraction, and its open-via fault fails LVS as it must. Each ring output carries 25 to 36 fF of
wiring, with 1.3 to 2.5 fF between the halves of a pair, against 47 to 64 fF on the first drawn
attempt. `make layout extract` draws it into build/layout, extracts it with `signoff extract`
and merges its 539 fingers into 195 devices (`layout/merge.py`), and `make layout-plot` draws
the picture above.

Top frequency (row ring_top: band 7, DAC at full scale, ring bench, MHz):

| Point | Extracted, this layout | First drawn attempt (extracted, its branch's development runs, not landed) | Schematic with estimated wire loads (same ring bench deck, development runs) |
|---|---|---|---|
| tt, -40 C | 1576.2 | 1045.8 | 1228.4 |
| tt, 27 C | 1484.0 | 992.0 | 1165.5 |
| tt, 105 C | 1362.3 | 917.5 | 1076.5 |
| ss, -40 C | 1316.6 | 892.2 | 939.4 |
| ss, 27 C | 1240.8 | 846.1 | 893.3 |
| ss, 105 C | 1138.0 | 780.3 | 824.7 |
| ff, -40 C | 1932.7 | 1256.7 | 1653.2 |
| ff, 27 C | 1817.8 | 1193.2 | 1565.8 |
| ff, 105 C | 1673.8 | 1109.1 | 1450.5 |

The delay cell, its input-load copies and the switch were doubled and the bank scaled with the
cell, so the drawn ring is not the circuit of the schematic column. The bare schematic of the
drawn sizes was not run at every point (2411.7 MHz at tt, 27 C on the osc bench).

Rows on the drawn ring (extracted, or model on its block figures):

| Row | Figure | Limit | Schematic with wire loads |
|---|---|---|---|
| f_low | 611.7 MHz at ff, -40 C (missed); 338.8 to 592.7 elsewhere | at most 600 | met |
| f_high | 1137.9 MHz at ss, 105 C | at least 800 | met |
| band_overlap | 4.58 % at ss, -40 C | at least 3 | met |
| supply_sensitivity | 0.171 %/% at ff, 105 C (missed); 0.068 to 0.142 elsewhere | at most 0.15 | met |
| dynamic_supply_sensitivity | 0.227 %/% at ss, 105 C (missed) | at most 0.04 | 0.158 |
| injection_beta | 0.315 to 0.454 (missed at all six points) | 0.5 to 0.6 | 0.467 to 0.609 |
| lock | 1 at tt, 0 at ss and ff (missed) | 1 | met |
| lock_typical | 1 at ratios 6, 7 and 8 | 1 | met |
| reference_spur (waveform, both edges) | -38.96 dBc at tt; not shown at ss and ff, where the loop does not settle (row lock): -39.06 and -38.52 dBc were read from those unsettled runs | at most -30 | -42.7 to -54.6 (rising edges) |
| reference_spur_typical | -44.06, -41.19 and -38.96 dBc at ratios 6, 7 and 8 | at most -30 | |
| power | 8.525 mW at tt, ratio 8 | at most 12 | 6.26 |
| deterministic_jitter (model) | 9.3, 14.8 and 46.4 ps at tt, ss and ff (missed) | at most 12 | 8.6, 19.4, 5.1 |
| cold_start_lock (model) | 14.3 us at tt, 15.4 us at ss, no lock at ff, ratio 6 (missed) | at most 20 | 13.1 to 16.7 |
| capture (model) | 0, 0 and 16 misses at tt, ss and ff (missed) | 0 | 0 |
| code_margin (model) | 3, 15 and 0 at tt, ss and ff (missed) | at least 1 | 2, 0, 13 |
| powerup_time | 100 to 940 ns | at most 1500 | 100 to 500 |

The spur is now read from clk_out's whole waveform (both edges, `ullic/spur.py`), so it is not
the same measurement as the schematic column. At ss and ff the detector stayed on one side
through the judged window, so those loops are not locked (see signoff/pending). Every miss is
listed in signoff/pending with its figure and reason.

### Closed loop (loop bench, schematic with estimated wire loads)

Each run starts a sixteenth of a period behind in the locked preset at the 1/64 LSB gear. In
every run the first pulse passed the ring's window in the first period of injection, hit was high
after every pulse, and en held through the run.

| Corner | Ratio | Locked | Detector early (% of judged periods) | div - refd (ps) | Correction (ps) | Trend (ps), under 1 % of Tout | Spur (dBc), at most -30 | Power (mW), at most 12 |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 6 | 1 | 62 | -0.2 | -4.2 | 15.8 (bound 16.7) | -46.4 | 5.75 |
| tt, 1.8 V, 27 C | 7 | 1 | 69 | -0.8 | 0.1 | 11.2 (bound 14.3) | -49.1 | 6.06 |
| tt, 1.8 V, 27 C | 8 | 1 | 81 | -2.7 | 1.4 | 4.1 (bound 12.5) | -54.6 | 6.26 |
| ss, 1.71 V, 105 C | 8 | 1 | 88 | -3.0 | 8.3 | 8.2 (bound 12.5) | -44.5 | 5.04 |
| ff, 1.89 V, -40 C | 8 | 1 | 88 | -5.2 | 10.1 | 2.7 (bound 12.5) | -42.7 | 8.14 |

div - refd and the correction are means over the 32 judged periods. A run is locked only if the
detector gives each decision in at least an eighth of the judged periods and the correction's
fitted drift over the 32 periods before them is under 1 % of an output period. Every row of the
specification that the loop bench carries (lock, lock_typical, reference_spur,
reference_spur_typical and power) is met in this run. The trend at tt, ratio 6 is within 1 ps of
its bound.

Three changes brought the loop here from the previous clean-clone CI run, where tt at ratio 8
missed on its trend (18.0 ps) and tt at ratio 7 stayed early in every judged period. idac's
filter is several times faster (Fine-tuning DAC below), pulsegen's pulse is narrower (Injection
below), and ring_core's gate flag is driven hard enough for hit to follow the narrower pulse.
With the faster filter alone, ratio 8 locked at every corner but tt ratios 6 and 7 missed on
their trends, and at the 1/256 LSB gear ss and tt ratio 6 stayed one-sided (development runs,
in the design failures under Fine-tuning DAC's filter). The spur at tt fell from -43.5 to -54.6
dBc with the narrower pulse.

The bench prints the loop's path from the first pulse, eight periods a line: the accumulator,
the mean code, the early share and the mean correction.

![Lock transient at ss](doc/lock_transient_ss.png)

![Lock transient at tt](doc/lock_transient.png)

The lock transients above are the ss and tt runs at ratio 8 of the table, as the loop bench
draws them (`lock.png` in each run folder): div - refd, the per-period correction and the DAC
code, with the trend window shaded light and the judged window dark. The power is that of every
analog block, with the spine buffer driving 200 fF.

### Fine-tuning DAC (schematic)

idac's output filter is a ladder of two RC sections between the summing diode XM33 and the output
mirror XM34. The first section is 29 kohm and 0.3 pF, and the diode's own 1/gm adds about 20 kohm
at code 32. The second is 440 kohm into 9 fF and XM34's gate, about six times the first section's
impedance, so it loads the first one little and the two poles stay close. Because the diode's
1/gm grows as its current falls, the first pole drops below 4 MHz under code 12 at ss (3.53 MHz at
code 8, 1.0 MHz at code 1) and under about code 6 at tt (3.72 MHz at code 4).

| Corner | Code | Poles, AC (MHz) | Step fit (MHz) | At 50 MHz (dB) | Earlier filter: poles, AC (MHz) | Earlier: step fit (MHz) | Earlier: at 50 MHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 32 | 5.67, 13.2 | 6.47 | -30.8 | 1.07, 8.15 | 2.24 | -49.3 |
| ss | 16 | 4.19, 8.92 | | -36.7 | 0.76, 6.08 | | -55.0 |
| ss | 32 | 4.54, 9.80 | 4.68 | -35.2 | 0.81, 6.22 | 1.41 | -54.0 |
| ff | 32 | 7.15, 18.4 | 8.78 | -26.2 | 1.44, 10.97 | 1.76, 5.52 | -44.2 |

The AC poles and the attenuation at 50 MHz come from a small-signal run of idac with ring_tune as
its load, vbn held at the ring's operating point and a test current into the summing node, in a
deck that is not kept in the project. The step fit is the model bench's: the ring's frequency
after a code step from 32 to 40, fitted with two poles, which the fit returns as one double pole.
Its figures come from `signoff sim signoff/ullic.toml model --corner C` at tt and ss, and from the
bench's step run alone at ff (band 3). The earlier filter's step fits are those of the clean-clone
CI run.

The faster filter passes more of the sigma-delta's dither, which lies mostly near 50 MHz, and more
of the DAC's own current noise. The current noise at itune from 10 kHz to 50 MHz rose from 71.5 to
88.0 nA at tt, code 32 (a .noise run of the same deck). In exchange the tuned current now follows
vbn through most of the ripple band. The osc bench at tt, 27 C (`signoff sim signoff/ullic.toml
osc --corner tt --at temp=27`) reads the dynamic supply sensitivity as 0.0095, 0.018, 0.0355,
0.033 and 0.0411 %/% at 1, 2, 5, 10 and 15 MHz, against 0.0411, 0.0507, 0.0517, 0.0359 and 0.0201
in the paired run with the earlier filter (next section). The worst frequency moves from 5 to 15
MHz, and the row is still missed by 0.0011 %/%. The static figures did not move (f_low 378.61 MHz,
f_high 1165.5 MHz, overlap 13.45 %, 0.0556 %/%). Over all nine points of the CI run the worst
figure rose from 0.138 to 0.158 %/% (ss, 105 C, at 15 MHz), and that rise was not run down.

### Free-running ring (osc bench, schematic)

| Corner | Temp (C) | f_low (MHz), at most 600 | f_high (MHz), at least 800 | Band overlap (%), at least 3 | Static supply sensitivity (%/%), at most 0.15 | Band 4, code 32 (MHz), stretch 560 to 840 | Dynamic supply sensitivity (%/%), at most 0.04 |
|---|---|---|---|---|---|---|---|
| tt | -40 | 391.9 | 1228.4 | 12.53 | 0.093 | 704.9 | 0.066 (missed) |
| tt | 27 | 378.6 | 1165.5 | 13.45 | 0.056 | 683.6 | 0.041 (missed) |
| tt | 105 | 358.9 | 1076.5 | 13.30 | 0.108 | 648.4 | 0.100 (missed) |
| ss, 1.71 V | -40 | 297.9 | 939.4 | 8.67 | 0.131 | 534.0 (missed) | 0.076 (missed) |
| ss, 1.71 V | 27 | 287.3 | 893.3 | 10.29 | 0.094 | 519.3 (missed) | 0.108 (missed) |
| ss, 1.71 V | 105 | 271.3 | 824.7 | 10.64 | 0.087 | 492.4 (missed) | 0.158 (missed) |
| ff, 1.89 V | -40 | 541.7 | 1653.2 | 15.99 | 0.054 | 970.4 (missed) | 0.071 (missed) |
| ff, 1.89 V | 27 | 525.7 | 1565.8 | 16.16 | 0.086 | 940.9 (missed) | 0.029 |
| ff, 1.89 V | 105 | 502.9 | 1450.5 | 15.46 | 0.147 | 896.6 (missed) | 0.075 (missed) |

The band step is about 18 % and the DAC spans about 33 %, so one DAC LSB is about 0.5 % of
frequency. Each band is stepped at about 1/75 of its fastest period at tt (12 ps in band 7, 12 %
more for each band below). Against a 12 ps step in every band this moved the frequencies by at
most 0.09 %, the overlap by 0.01 points and the static sensitivity by less than 0.0001 %/%
(tt and ss at 27 C, runs below).

The same runs (`signoff sim signoff/ullic.toml osc --corner C`) also measure the dynamic supply
sensitivity, (df/f)/(dV/V) for 10 mV peak to peak of ripple at 1, 2, 5, 10 and 15 MHz, in the band
nearest 800 MHz at code 32. The figure of the row is the worst frequency, against the project's
own bound of 0.04 %/%. It is missed and listed in `signoff/pending`: 0.029 to 0.158 %/% over the
nine points in the table above (CI run with idac's faster filter, against 0.035 to 0.138 %/% with
the earlier filter), read with the method described next.

The five tones are applied together, each 1.3 mV peak, so the summed ripple peaks at 5.0 mV, as
far as the single 10 mV peak-to-peak tone of the row. Each tone has whole periods in a 1 us window
that starts 30 ns after the kick, and each is read by its own Fourier coefficient of the ring's
instantaneous frequency, normalised by that tone's own amplitude. The bench runs this transient
twice, the second time with every tone inverted, and keeps half the difference. The ring drifts by
about 0.13 % over that microsecond (844.4 to 845.5 MHz at tt, 27 C, band 6, while the open bank
units pump up from 25 to 118 mV, and about as much at ss in band 7, where every unit is open), and the pair removes that
drift along with the even-order products of the tones. The earlier bench ran each tone at 5 mV in its own transient over one to
three of its periods, and its 1 MHz figure carried the drift.

The check below compares the paired run with single tones of 5 mV, each less a ripple-free run
from the same start over the same window (same deck, band and code, schematic). At ss the ripple
band is band 7.

| Corner | Ripple (MHz) | Single tone, 5 mV (%/%) | Five tones, paired (%/%) | Ratio | Earlier bench (%/%) |
|---|---|---|---|---|---|
| tt, 27 C | 1 | 0.0394 | 0.0411 | 1.043 | 0.0717 |
| tt, 27 C | 2 | 0.0511 | 0.0507 | 0.993 | 0.0688 |
| tt, 27 C | 5 | 0.0523 | 0.0517 | 0.988 | 0.0626 |
| tt, 27 C | 10 | 0.0361 | 0.0359 | 0.993 | 0.0359 |
| tt, 27 C | 15 | 0.0209 | 0.0201 | 0.960 | 0.0273 |
| ss, 1.71 V, 27 C | 1 | 0.0279 | 0.0249 | 0.892 | 0.0723 |
| ss, 1.71 V, 27 C | 2 | 0.0191 | 0.0176 | 0.922 | 0.0431 |
| ss, 1.71 V, 27 C | 5 | 0.0100 | 0.0108 | 1.085 | 0.0149 |
| ss, 1.71 V, 27 C | 10 | 0.0318 | 0.0326 | 1.025 | 0.0302 |
| ss, 1.71 V, 27 C | 15 | 0.0694 | 0.0700 | 1.008 | 0.0652 |

The paired run agrees with the single tones within 0.003 %/% at every point, which is 4 % of the
figure at tt and up to 11 % at ss, where the figures are smallest. The worst frequency agrees
within 1.1 % at both corners (0.0517 against 0.0523 %/% at tt, 0.0700 against 0.0694 at ss). One
transient with the five tones alone, with the drift taken up by a square term in the fit, read
0.213 %/% at 1 MHz at tt, 27 C, where a ripple-free run through the same fit reads 0.200, so the
single transient was not kept (see Oscillator bench cost in the design failures). The paired runs
come from `signoff sim signoff/ullic.toml osc --corner C --at temp=27` on commit "Read the osc
bench's ripple tones from one transient in each polarity". The single tones and the ripple-free
runs came from decks that are not kept in the project. The earlier bench's figures come from the
same command on commit "Clock the divider from a shadow of stage 4". The paired bench also gave a
worst figure of 0.1298 %/% at ff, 1.89 V, -40 C (5 MHz, band 3) and 0.1261 %/% at ss, 1.71 V,
105 C (15 MHz, band 7). In the latter run f_high was 781.0 MHz, under the row's 800, on this
version of ring_core with its shadow stage. The other five points have not been run with the
paired method.

### Replica controllers (osc bench, flat schematic copy)

Each run of the osc bench also measures the loop gain of the ring's two replica controllers:
the bias loop (ring_bias's amplifier holds x at vlow by driving vbn) and the swing loop (ring_swing's
amplifier holds y at vlow by driving vpb). Sign-off hands the bench a flat ring_core, so the bench
opens both loops in a copy of that netlist text (`ullic/loopgain.py`). It finds the pfet whose gate
is the replica net, xbias_x or xswing_y, moves that gate to a new net, and leaves every other line,
wiring capacitors included, where it was. At the top level a zero-volt probe joins the two nets
again and a current source hangs on the replica side, both at rest. One operating point and four
AC sweeps follow, each driving one probe, and Middlebrook's combination of the voltage and the
current ratio gives the loop gain. A break through a 1 GH inductor, with the test source on the
gate through 1 F, cannot see the input pfet's gate load on the replica net, and read the phase
margin 7.5 degrees (bias) and 7.6 degrees (swing) higher than the double injection at tt, 27 C. The pytest case gives the replica net a gate load of a fifth of its capacitance, where the
double injection matches the formula and the voltage ratio alone does not.

The ring stays at its balanced operating point, with each tail and load at its bias current as on
average in the oscillation, and the controllers reach the ring only through the gates on vbn and
vpb. Holding stage 2's outputs apart with sources (cp at 1.75 V, cn at 0.45 V) instead moved the
crossovers by 7 % (bias) and 1 % (swing) and the margins by at most 1.2 degrees at tt, 27 C.

The bench prints `bias_loop_gain_db`, `bias_crossover_mhz`, `bias_phase_margin_deg` and the three
`swing_` figures, and fails when either replica node sits more than 50 mV from vlow at the
operating point. signoff runs the bench once for each temperature, so each run prints one
temperature's figures. The extracted ring has not been drawn yet, so the figures below come from a
flat copy of the schematic ring_core (a script outside the project, net names as the extraction
gives them, 2 fF of wiring on x and y and 5 fF on vbn), run through the bench's own deck and
functions, band 4, code 32. They are not sign-off figures.

| Corner | Temp (C) | Bias gain (dB) | Bias crossover (MHz) | Bias margin (deg) | Swing gain (dB) | Swing crossover (MHz) | Swing margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 55.7 | 62.4 | 73.9 | 39.1 | 39.7 | 76.4 |
| tt | 27 | 53.1 | 53.9 | 76.5 | 37.5 | 35.2 | 78.7 |
| tt | 105 | 50.4 | 44.5 | 78.7 | 36.4 | 29.8 | 80.6 |
| ss, 1.71 V | -40 | 56.4 | 42.7 | 76.1 | 36.7 | 26.4 | 79.0 |
| ss, 1.71 V | 27 | 53.8 | 40.1 | 78.1 | 35.5 | 25.5 | 80.5 |
| ss, 1.71 V | 105 | 50.9 | 34.2 | 80.0 | 35.3 | 22.5 | 82.0 |
| ff, 1.89 V | -40 | 54.7 | 82.8 | 72.4 | 39.6 | 53.9 | 74.8 |
| ff, 1.89 V | 27 | 52.2 | 68.5 | 75.4 | 37.9 | 45.6 | 77.5 |
| ff, 1.89 V | 105 | 49.5 | 55.6 | 77.8 | 36.4 | 37.6 | 79.8 |

The swing amplifier's finite gain leaves y 6 to 10 mV below vlow. The loop deck uses ngspice's
default solver, because with KLU one trial operating point of the same deck put vlow at -0.87 V.
The loops add 3 to 6 s of one core to each run.

### Injection (inject bench, schematic)

The inject bench drives ring_core's inj through the product's own path. One reference edge,
driven through 50 ohm with 200 ps edges, passes refbuf and pulsegen, with win and inj_en held
high, the trim at mid code and pulsegen's gate input on ring_core's gate, as in the locked loop.
The pulse's width, edges and delay are therefore those of the corner. Each run holds the band
nearest 800 MHz at code 32. The free ring runs once to 12 ns, and every later run restarts from
its node voltages there. A corner's two points then took 2.7 to 3.5 minutes side by side, against
3.1 to 3.3 minutes for the earlier bench (development runs with other runs on the machine).

beta is the share of a small phase error that one pulse removes, fitted over errors of plus and
minus 1/16 and 1/32 of a period, and beta early and late are the fits of each side alone. The
kick is the shift at zero error. The wrong pull is the largest shift within an eighth of a
period of the falling crossing. The restoring zero is the error within an eighth of a period at
which the shift falls through zero, interpolated between the runs. A negative error means that
the shadow's crossing leads the pulse's centre. Each run also prints the phase response at 16
phases and draws it (`prc.png` in its run folder). The figures come from
`signoff sim signoff/ullic.toml inject --corner C` at tt, ss and ff in the clean-clone CI run
(schematic).

| Corner | Temp (C) | Band, MHz | Pulse at inj (ps) | beta, 0.5 to 0.6 | beta early, late | Kick (ps) | Restoring zero (ps) | Wrong pull (ps), at most 10 | Well above the low-level reference (mV), at most 350 | Junction current at 105 C (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 5, 803.0 | 132.2 | 0.609 (missed) | -0.043, 0.986 | 21.9 | -14.9 | 0.19 | 271 |  |
| tt | 105 | 6, 838.4 | 123.8 | 0.554 | 0.023, 0.879 | 12.1 | -0.0 | 0.42 | 271 | 0.000 |
| ss, 1.71 V | -40 | 7, 842.0 | 168.4 | 0.566 | -0.063, 0.898 | 19.4 | -14.0 | 0.28 | 257 |  |
| ss, 1.71 V | 105 | 7, 748.3 | 148.7 | 0.533 | 0.011, 0.841 | 10.7 | +4.3 | 0.23 | 258 | 0.000 |
| ff, 1.89 V | -40 | 2, 788.1 | 106.6 | 0.549 | 0.128, 0.951 | 22.2 | -15.1 | 0.13 | 284 |  |
| ff, 1.89 V | 105 | 3, 809.0 | 104.2 | 0.467 (missed) | 0.109, 0.818 | 10.3 | +5.4 | 0.47 | 285 | 0.000 |

pulsegen's delay chain now runs at minimum length with part of its delay in a poly resistor, so
the pulse is 104 to 168 ps wide instead of 158 to 279 ps, and ss is 1.6 times ff instead of 1.8.
beta lies in 0.5 to 0.6 at four of the six points, the wrong pull at ss, 105 C fell from 12.21
to 0.23 ps, and every point has a restoring zero within 16 ps of the pulse's centre. tt at -40 C
and ff at 105 C stay outside, because they need pulses about 14 % apart in width, which none of
the three chains tried gives (Pulse width, in the design failures). The one-sided fit of the
early side is near zero now, because the response is flat between a sixteenth and a
thirty-second of a period ahead of the crossing. The response still delays a leading ring there,
by 9 to 20 ps at its largest. With the earlier chain (203 to 279 ps), the same bench gave beta
0.705 to 0.828 and a wrong pull of 12.21 ps at ss, 105 C, and with the bench's former 200 ps
source pulse 0.625 to 0.840.

![Phase response](doc/phase_response.png)

`doc/phase_response.png` shows the six responses of the runs in the first table (schematic),
drawn from their logs by `python3 -m ullic.plots`, as `make doc-plots` does.

The switch is still the landed transmission gate, in which a pfet_01v8_lvt carries the
injection. An nfet_01v8_lvt switch with a boosted gate and a well derived from the swing
controller's reference was built and measured (beta 0.04 to 0.73, wrong pull under 0.3 ps, well
198 to 241 mV above the reference), but in the loop it held the ring only loosely at ss, so it
was not taken. `doc/failures.rst` records both. Three later attempts held the nfet's gate level with
a replica servo (a fixed level, an ideal servo and a transistor servo, run on the inject bench's
decks and the inject bench). None gave beta 0.5 to 0.6 at all six points (the transistor servo
gave -0.169 to 0.740), so the transmission gate stays and the open item injection_switch_nfet is
listed (nfet switch with a replica servo, in the design failures).

The gate's driver and series poly have since been resized and its p-well is tapped at 0.4 vdd,
which moved beta from 0.69 to 0.93 down to 0.62 to 0.83 and met the wrong pull and the well
with the bench's earlier drive. A weaker gate
(beta 0.47 to 0.63) no longer retards a ring that leads the pulse, and the loop then did not
lock. The attempts are listed under Injection switch in the design failures.

### Injection window over the restoring range (built and measured, not in this landing)

This landing keeps the window of the second landing: one comparator on stage 4, open for about
half a period. A window over the restoring range was built and measured, and is described below, but
it was not taken, so its cell and the inject bench's window figures are not in the project. In the loop runs at ss and ff, ratio 8
(`signoff sim signoff/ullic.toml loop --corner C --at ratio=8` on the merged tree), it cut the
locked pulse short, the gate flag then rose to only 0.8 to 1.1 V, hit missed, and the logic
cleared lock 92 to 101 ns into the run. The window must close later than the locked pulse's
end, and the gate flag must catch a cut pulse, before it can land. `doc/failures.rst` records
the attempts under Injection window over the restoring range.

The ring passes a pulse to the switch only inside a window round the shadow's crossing, and
the window must lie inside the restoring range, where a pulse moves the ring towards its zero.
A pulse centred more than about a tenth of a period after the crossing cuts stage 4's swing and
advances a ring that already leads, by up to 232 ps with the landed half-period window. The
window that was built takes each edge from the ring's own stages, early enough to
cover the comparator's delay. It opens midway between stage 4's falling crossing and stage 1's
rising one, and it closes a third of a stage delay after stage 3's crossing, through a pair
that weighs stage 3 twice as much as the shadow. Every stage and the shadow carry 1.2 um of
comparator or load gates on each output.

Its inject bench held inj high across one window and times the window at the switch's own
gate. It also repeats the 16-phase sweep with the window net held open by a source and reads
the restoring range from that response, as pulse centres at the switch's gate. Every time
below is against the shadow's crossing, negative before it, from
`signoff sim signoff/ullic.toml inject --corner C` on commit "Halve the window's input pairs,
and record the window's figures at every corner". beta and the wrong pull in this table come
from the same runs, with the window in.

| Corner | Temp (C) | Band, MHz at code 32 | Window opens (ps, period) | Window closes (ps, period) | Restoring from (ps) | Restoring to (ps) | Closing margin (ps) | beta | Wrong pull (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 5, 762.6 | -187.8, -0.143 | 109.5, 0.084 | -481.5 | 178.2 | 68.7 | 0.718 | 0.21 |
| tt | 105 | 6, 792.4 | -139.0, -0.110 | 115.6, 0.092 | -440.5 | 195.8 | 80.1 | 0.654 | 0.58 |
| ss, 1.71 V | -40 | 7, 787.0 | -63.3, -0.050 | 153.3, 0.121 | -437.0 | 203.1 | 49.8 | 0.527 | 0.38 |
| ss, 1.71 V | 105 | 7, 701.5 | -110.6, -0.078 | 142.6, 0.100 | -480.8 | 236.7 | 94.1 | 0.506 | 0.29 |
| ff, 1.89 V | -40 | 3, 836.2 | -210.7, -0.176 | 81.3, 0.068 | -459.3 | 142.6 | 61.3 | 0.830 | 0.21 |
| ff, 1.89 V | 105 | 3, 777.4 | -211.5, -0.164 | 82.3, 0.064 | -477.8 | 168.3 | 85.9 | 0.650 | 0.84 |

The bench prints these as `window_open_ps`, `window_close_ps`, `restoring_from_ps`,
`restoring_to_ps` and their `_t` forms in periods, with `window_open_margin_ps` and
`window_close_margin_ps`. Times at the switch's gate include its driver's delay, 55 to 104 ps
from inj, which delays the pulse and the window alike. The window cuts the pulses that start
before it opens or end after it closes, which lowers beta at every point against the table
above. The window's gates slow the ring by about 0.9 % at code 32 (ss, band 7), and the osc
and loop benches were not rerun with this window.

### Detector and power-up (schematic)

The detector deck (`benches/bbpd_offset.sp`) bisects the skew between div and refd at which
early changes, with both inputs through the divider's and pulse generator's own output stages
and early loaded by an inverter. The offset is -0.77, -0.70 and -0.66 ps at tt, ss and ff, and
at most 10.75 ps in magnitude over 30 mismatch samples at tt, against 15 ps
(`signoff sim signoff/ullic.toml bbpd`).

The power-up bench (`python3 -m ullic.bench_powerup`) ramps the supply from 0 V over 1 us with no
preset node and the logic's reset levels, and times the ring to within 1 % of its final
frequency after the supply reaches 90 %. Its deck holds ring_core, idac and the two converters,
which are all that the ring's start depends on while injection is off, and it runs for 300
reference periods.

| Corner | -40 C (ns) | 105 C (ns) |
|---|---|---|
| tt | 340 | 180 |
| ss, 1.71 V | 500 | 300 |
| ff, 1.89 V | 220 | 100 |

With idac's earlier, slower filter the same bench gave 940 and 740 ns at tt, 1260 and 1020 ns at
ss and 660 and 460 ns at ff (the previous clean-clone CI run).

A supply ramp leaves the low-level reference near half the supply and the supply trim's copy
short of its diode, and both would take about a microsecond to settle. The bias controller
therefore holds them at their dividers' levels until vbn is up. The start then waits on idac's
filter, whose nodes charge from 0 V. With the faster filter that takes at most 500 ns (ss,
-40 C), well inside the 1.5 us settling wait of the sequencer.

With the shadow of stage 4 the bench reads the ring on the shadow's outputs (dp, dn). The run
stays at 300 reference periods, because the ring's frequency still creeps up after the start (at
ss, -40 C from 515.4 MHz at 2.22 us to 520.4 MHz at 2.86 us in a development run). The same run
judged at 240 periods read 1220 ns, and with a looser reltol it read 1260 ns against 1340 ns, so
neither cut was taken. In that development run the ss, -40 C figure was 1340 ns, against 1260 ns
in the CI run above, so the figure at that point moves by about 80 ns between runs.

### Model (model bench, schematic blocks)

`signoff sim signoff/ullic.toml model --corner C` measures the blocks at the corner, fits the
sampled loop model, and runs the logic's RTL around it in Icarus through cocotb for the cold start.
The phase response, ring_core's gate flag, the paths and refd are measured for each ratio in that
ratio's own band and near its own frequency, and the model takes each ratio's figures. Every
figure in this section is from the model fed with block figures measured on the schematic, in the
`make model-tables` run that wrote the committed tables.

The divider's converter reads the shadow of stage 4, so the model's detector decides on the
ring's phase before injection against the referred skew. The bench still times the converter's
edge in every injected run: it moved by at most 1.5 ps at any pulse phase, corner and ratio, so
the model carries no curve for it. The model's window comes from the gate flag. Each injected
run records the flag's peak, and each edge of the window lies where that peak, interpolated
between the two phases around it, crosses half supply, which works for a window of any shape. A
pulse moves the ring through the measured response wherever the divider's win passes it, and hit
follows the flag alone.

The committed tables come from the model bench on the merged tree, run as `signoff sim
signoff/ullic.toml model --corner C` at each corner on commit "Drive ring_core's gate flag and
pulsegen's flag device harder, so that hit follows the narrower pulse at ss" and written by
`python3 -m ullic.tables`, as `make model-tables` does. The clean-clone CI run, whose figures are
below, gave the same figures from the same blocks.

| Corner | Deterministic jitter (ps), at most 12 | Total bounded jitter (ps) | Cold start to lock at ratios 6, 7 and 8 (us), at most 20 | Code margin (codes), at least 1 | Start phases that miss lock, of 48 | Referred skew at ratios 6, 7 and 8 (ps) | DAC step fit (MHz) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 8.64 | 20.0 | 16.55, 14.69, 15.50 | 2 | 0 | +11.6, +7.8, +5.4 | 6.47 |
| ss, 1.71 V, 105 C | 19.4 (missed) | 26.7 | 16.57, 16.66, 13.12 | 0 (missed) | 0 | +6.8, -3.3, -11.5 | 4.68 |
| ff, 1.89 V, -40 C | 5.07 | 23.4 | 14.62, 13.42, 13.52 | 13 | 0 | -5.8, -6.0, -8.5 | 8.79 |

The narrower pulse moved its centre about 63 ps earlier against refd, whose edge starts with the
pulse, so the referred skew fell by about as much. At ss it now lies 7 to 18 ps from the phase
response's restoring zero at the three ratios, against 15 to 34 ps before (development runs of
the model bench, read from its printed responses); tt and ff were not read this way. Before the slow-side acquisition, the faster filter and the narrower pulse, the same bench gave
cold starts of 17.87 and 17.82 us at tt ratios 6 and 7 and none within 30 us at tt ratio 8 and ss
ratios 6 and 8, missed lock from 40 of 48 start phases at ss, and gave 7.44, 43.6 and 11.19 ps of
deterministic jitter at tt, ss and ff (clean-clone CI run of commit "Bring the pending rows, the
loop and model results and the loop bench's description to the merged tree's development runs").
With the faster filter alone the jitter was 8.42 and 37.9 ps at tt and ss, and with the earlier
279 ps pulse the jitter at ss stays near 38 ps (development runs). The code margin is 0 at ss,
ratio 8, where a lock in band 6 at -40 C runs the code to 63 on the way to 105 C (see
`signoff/pending`).

The referred skew is the lead of the shadow's crossing over the pulse's centre at which the
detector turns. The transistor loop agrees with it. In the rawfiles of the earlier clean-clone
CI run named above, with the 203 to 279 ps pulse (loop bench, schematic), a straight fit of div - refd against that lead over each
run's last 40 periods crosses the detector's zero (-1.5 ps) at the leads below, within 3 ps of
the model bench's figure from the same run. The terms agree as well: crossing to div 280 to
287 ps in the loop against 282 to 288 ps in the model bench at tt, and refd 234.5 ps after the
pulse's centre against 236.4 ps.

| Point | Loop, lead at the detector's zero (ps) | Model bench, referred skew (ps) |
|---|---|---|
| tt, ratio 6 | 54.4 | 53.4 |
| tt, ratio 7 | 50.0 | 49.6 |
| tt, ratio 8 | 47.6 | 47.4 |
| ss, ratio 8 | 55.9 | 53.1 |
| ff, ratio 8 | 18.8 | 18.8 |

The earlier cold-start and capture misses therefore came from the phase response, not from the
detector's zero. The injection advances the ring at almost every lag, and its delaying side
reaches only about +8 ps a reference period at tt and +2 ps at ss (ratio 8), so a ring that the
DAC set leaves faster than that slides past the edge of the restoring range within a few
periods. The acquisition now approaches the lock point from the slow side (Logic below), and the
narrower pulse gives the delaying side 9 to 20 ps (Injection above).

![Acquisition in the model](doc/model_acquisition.png)

The plot shows the model's acquisition at tt and ratio 8 from divider sync to lock, with the ring
a quarter period behind and the committed tables (`make doc-plots`). The full cold
start from reset runs the RTL around the model in the model bench. The step comparison with the
transistors (`make agreement`, row model_agreement) gave 22.2 % against 20 at tt, ratio 8, on the
shadow stage before the loop's 1/64 LSB start, and was not rerun after it (see How the loop bench
works).

The bench's cost was cut by leaving the divider and the spine out of the injected runs (the
detector stays as refd's load), ending each injected run six periods after the crossing, timing
only the clk_out path's supply coefficient in a short run, timing each table run by its band's
own frequency, and refitting nothing during the model's temperature ramps. Table runs in the
lower bands now step at a sixtieth of the band's period, as the top band already did. Both
ripple tones in one run were tried and dropped, because they read the 5 MHz sensitivity 6 % low.

| Run (`/usr/bin/time`) | Corners | CPU (s) | Wall (min) | Machine load |
|---|---|---|---|---|
| Landed bench on the shadow, without its cold start | tt | 1091 | 11.2 | about 10 |
| Interim, injected runs reduced | tt | 736 | 7.4 | about 10 |
| `make model-tables`, both tones in one run | tt, ss, ff | 1650 | 16.0 | 3 to 5 |
| `make model-tables` of the committed tables | tt, ss, ff | 1863 | 17.8 | 5 to 7 |

The last clean-clone CI took 44.7 core-minutes for the three corners and 15.6 minutes for its
longest run. The committed tables' run averages 621 s a corner against 1091 s for the landed
bench at tt, about 40 % less, though at a lighter load. Scaled from that CI, the three corners
would take about 26 to 31 core-minutes, short of the aim of well under 30. The time-out stays at
35 minutes, more than twice that CI's longest run.

### Logic (logic bench)

`signoff sim signoff/ullic.toml logic` runs the Icarus testbench `tests/tb_ctrl.sv` (no unknown
output after reset, and the logic's own checks) and the cocotb cases around the model with its
committed tables. Most cases run in the default build. The four cases that begin in lock (a slip
of one output period, a 25 % jump of the ring's frequency, a ratio change from 8 to 6, and the
ring's window held shut) run in a second build with the locked preset at the band, code and
fraction that the model calibrates at tt and ratio 8, and each holds lock for 300 periods before
its own checks. On a ratio change the model takes the new ratio's injection and path figures.

The band search counts cnt over 64 periods per trial, which resolves 1.6 % and picks the nearer of
two bands about 18 % apart. The DAC set counts both edges of cnt, and its values carry a fraction
of an LSB, which the sigma-delta dithers from the DAC set on. Its first value comes from the kept
band's search count and the gain register. A 128-period count at that value gives the slope
against the search count, doubled, which replaces the register's gain when the count has moved by
four or more, because the typical gain is 0.6 to 1.2 times the gain in the tables over the
corners. A last count of 256 periods (one part in 256, 0.39 %) then sets the value, and the
margin of register 5 (a quarter LSB after reset) is taken off it, so that the ring is left slow.

The margin is there because the injection treats the two sides of the lock point unequally. A
slow ring is pulled in over most of the restoring range, but a fast one is held back by only a
few ps a period: at ss, ratio 8, the pulse delays the ring by at most 2 ps a period (at a lag of
-0.074 of a period), and a ring that runs past that point falls into the range ahead of the
crossing, where every pulse advances it further. Acquisition therefore approaches the lock point
from the slow side, as follows.

1. The ring runs with injection off, and the divider is synced every fourth period, so that its
   window follows the slipping ring to the nearest crossing. When the detector turns from early
   to late, the ring's unpulled crossing has just passed the detector's zero from ahead, inside
   the restoring range, and injection starts there.
2. The integrator walks the code up from the first gear, 1/256 LSB after reset. The ring follows
   a code step 12 to 23 periods late through idac's poles, and near the lock point the pulse holds
   a ring only 0.15 to 0.40 LSB faster than there (committed tables), so a coarser step runs the
   ring past what the pulse can hold. The gear scheme stays as planned, four toggles a gear and the
   mean of the last two toggles loaded at each shift, and applies when a coarser first gear is
   written.
3. The lock window opens once the detector has toggled at 1/256 LSB, and lock rises after one
   window with every hit and exactly 256 counted edges.

A missed hit during acquisition means that the pulse has left the ring's window, so the detector
no longer reads the phase. Its decisions are then neither counted as toggles nor used to step the
code. The value steps down by the margin, the gear returns to the first, and the seek starts
again. A seek that finds no turn in 192 periods, which happens when the ring is within about
0.2 LSB of N x fref, steps down in the same way. After eight such steps, a code at a rail or 2048
periods of acquisition, the sequencer searches again. A retry after a loss of lock starts a
margin below the held value.

The count's Gray counters are sampled first on ref's falling edge and then on its rising edge. In
lock, cnt's edges fall 0.2 to 0.4 ns after ref's rising edge in the transistor loop, where a
sample on that edge could take either side of a cnt edge and leave an exact lock count one off.
`tests/tb_ctrl.sv` drives a cnt whose edges fall 0.1 to 0.4 ns either side of ref's rising edge
(fixed seed) and checks that four lock windows each count exactly 256. The logic that sampled on
the rising edge counted 257 in its second window and cleared lock.

The cold-start cases run from reset to lock at every corner and ratio, with the ring a quarter
period behind at reset. The table below gives each step's start after reset, from the logic bench
(`signoff sim signoff/ullic.toml logic --corner tt`) in the clean-clone CI run. Every figure comes
from the model with the committed tables (pulsegen's narrower pulse, idac's faster filter). The DAC set's residual is
given at its count's value and a margin below it, where acquisition starts. Each case checks that
the start lies within half the pull-in, beta/(8N) with the tables' own beta.

| Corner | Ratio | Search (us) | DAC set (us) | Sync (us) | Injection on (us) | Lock (us), at most 20 | Residual at the count (%) | Residual at the start (%) | Half the pull-in (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 1.53 | 5.38 | 10.28 | 10.56 | 16.55 | +0.235 | +0.103 | 0.66 |
| tt | 7 | 1.53 | 5.38 | 10.28 | 10.68 | 14.69 | -0.125 | -0.247 | 0.57 |
| tt | 8 | 1.52 | 5.37 | 10.27 | 12.31 | 15.50 | +0.113 | -0.005 | 0.51 |
| ss | 6 | 1.53 | 5.38 | 10.28 | 12.48 | 16.57 | +0.049 | -0.048 | 0.67 |
| ss | 7 | 1.53 | 5.38 | 10.28 | 13.69 | 16.66 | +0.091 | +0.003 | 0.62 |
| ss | 8 | 1.52 | 4.41 | 9.30 | 10.51 | 13.12 | +0.040 | -0.050 | 0.50 |
| ff | 6 | 1.53 | 5.38 | 10.28 | 10.64 | 14.62 | +0.221 | +0.070 | 0.67 |
| ff | 7 | 1.53 | 5.38 | 10.28 | 10.66 | 13.42 | -0.024 | -0.161 | 0.59 |
| ff | 8 | 1.52 | 5.37 | 10.27 | 10.84 | 13.52 | -0.035 | -0.163 | 0.53 |

Reset and settling take 1.5 us, the search 3.9 us (four trials of 0.3 us settling and 0.64 us
counting), the DAC set 4.9 us and acquisition 2.6 to 6.4 us, of which 2.56 us is the lock window.
At ss, ratio 8, the search ends after three trials at band 7, the top band. Where the margin
leaves the ring fast (tt and ff, ratio 6), the first injection slips and the seek steps the value
down once more. The search took 6.4 us with 128-period counts, and with those counts and seeks
of 256 periods a cold start at tt, ratio 7 locked after 20.38 us (development run on earlier
tables).

The other cases, from the same run:

| Case | Result |
|---|---|
| Ring 2 % fast, 4 % slow and 7 % fast (tt, ratio 8) | lock after 13.97, 18.94 and 14.01 us. The 4 % case seeks three times |
| Target at 0.1, 0.5 and 0.9 of the band 4 to 5 bracket (tt, ratio 8) | lock after 14.06, 15.00 and 16.34 us in the nearer band |
| DAC set over targets from -6 to +6 % (ratio 8, 7 in reach at each corner) | worst residual at the count +0.363, +0.185 and -0.373 % at tt, ss and ff, and -0.333, -0.215 and -0.497 % a margin below |
| Target at code 58.67 of band 7 (ss, ratio 8, ring 6 % slow) | lock after 12.84 us in band 7 |
| Target beyond the top band, and the bottom | cal_fail after 8.95 and 9.92 us, with the end band counted at its clamped value and no injection |
| Slip of one output period in lock | relock from the held band and code 4.23 us after the slip, without a search |
| Ring 25 % faster in lock | the retry gives up, and the logic searches again and relocks in band 3 14.86 us after the jump |
| Ratio 8 to 6 in lock | en falls a period before the ratio moves and reopens at lock, 14.84 us after the write |
| Ring window held shut in lock | lock cleared, lost set and en low at the end of the first period whose pulse is judged |

The DAC set clamps its second value into codes 2 to 60 and judges an end band's reach from the
last count made there, because near the top of a band the slope count moves by only a few counts
and its gain can be 20 % high.

On an earlier version (the tables before pulsegen's narrower pulse and a margin of half an LSB),
90 further cold starts around the RTL (every corner and ratio, the ring 0.3 % and 0.15 % slow,
on target, and 0.15 % and 0.3 % fast, and started on and half a period from the crossing) locked
after 12.31 to 18.32 us, and two of them slipped once (a cocotb script around the harness in a
development run, not kept in the project). These were not repeated on this version. On the
committed tables, the model's capture locks from every start phase at every corner and ratio
(`tests/test_capture.py`, 16 phases), in 273 to 539 periods after the sync over 8 phases in a
development run of `model.capture`. In the model, first gears of 1/4 and 1/16 LSB locked from no
phase at tt, and 1/64 LSB missed every phase at ss, ratio 6, on the earlier tables.

The bench's one listed miss is the case that starts acquisition at the 1/4 LSB gear (tt, ratio 7).
It never locks within 3000 periods, because the code runs several LSB past the lock point after
each turn of the detector, so every injection slips and the logic searches again. With the
planted fault search_sense applied to a copy of the tree, the logic bench failed 23 cases off the
list (`signoff sim signoff/ullic.toml logic --corner tt` on the copy, with the regenerated tables
and the margin of half an LSB).

## CI time

The newest whole `.ci/run` was made twice at once on two clean clones of commit "Show the
reference spur only at tt, where the loop settles", each with an empty HOME and shared/ beside it:
one pinned to two cores (`taskset -c 0,1`), the other to the six others. Both ended SIGNOFF PASS
for ring_core and SIGNOFF OPEN for ullic with exit 0, pytest passed 204 tests, and the two runs'
report.json figures are identical; their worst-case figures equal the table of rows on the drawn
ring above. The run pinned to two cores took 1 hour 24 minutes 4 seconds (9709 s user and 85 s
system, from `/usr/bin/time`), under the 100-minute aim, and its longest run of each bench took
(from each run folder's first and last files): loop 11.1 minutes, model 10.5, osc 4.7, power-up
3.8, inject 2.7, logic 0.4 and bbpd 0.3, so every time-out is at least twice its longest run. The
run on six cores took 30 minutes 0 seconds (9333 s user and 92 s system). The earlier CPU times
below were taken on all eight cores, some with other runs beside them, and overstate what two
cores need: the previous clean-clone run of the same benches used 388
CPU-minutes (23122 s user and 167 s system, 55 minutes 9 seconds on 8 cores), this pinned run 163.

The drawn ring doubled the cost of the benches. The whole `signoff run signoff/ullic.toml` on the
drawn ring's merged extraction took 1 hour 0 minutes 38 seconds on this 8-core machine, with
other runs beside it, and 419 minutes of CPU (25157 s user and 149 s system, from
`/usr/bin/time`), against 125 to 210 CPU-minutes for the whole CI on the schematic. The runs
took, added up and longest (wall minutes under that load): loop 164.3 (38.2), osc 124.9 (16.0),
model 52.0 (17.6), power-up 50.4 (9.8), inject 37.8 (7.2), bbpd 13.6 and logic 0.9. The
closed-loop deck at tt, ratio 8 took 1097 s of CPU on the extraction against 657 s on the earlier
schematic, both run side by side, and dropping every wiring capacitor from the extraction saved
only about 8 % (a 120 ns part of the same deck). By CPU time under that load a 2-core machine
would need about 210 minutes; the run pinned to two cores above took 84. Each time-out is at least
twice the longest run above: osc 33 minutes, loop 80, model 40, power-up 22, inject 16.
signoff/ring_core.toml takes about 2 minutes more.

An earlier whole `.ci/run` on a clean clone with an empty HOME, of commit "Record the ring
layout's design failures and where the drawn ring stands, on the branch that holds it" (the
benches of the run below, unchanged), ended SIGNOFF OPEN with exit 0 and 20 of 29 spec items met,
as the run below did (its other figures were not compared one by one), after
27 minutes 45 seconds on this 8-core machine and 195 minutes of CPU (11642 s user and 71 s system,
from `/usr/bin/time`). That is about 98 minutes on 2 cores, added up from the CPU time and not run
under two cores, so the run is at the edge of the 100-minute aim.

CI runs every bench at every corner through `signoff run`. The latest whole `.ci/run` on a clean
clone with an empty HOME (commit "Record the loop deck's time alone and with each of the last
block changes taken back") ended SIGNOFF OPEN with exit 0 after 17 minutes 46 seconds on this
8-core machine, with nothing else running, and used 125 minutes of CPU (7459 s user and 46 s
system, from `/usr/bin/time`). A 2-core machine therefore needs about 63 minutes, added up from
the CPU time and not run under two cores. Its longest runs took 10.4 (loop), 5.7 (model), 4.0
(osc), 3.2 (power-up) and 2.0 minutes (inject). It gave the same figures as the run below.

The run before it, on commit "Give beta's figures with the harder-driven gate flag", whose
benches and blocks are the same, also ended SIGNOFF OPEN with exit 0, but took 29 minutes 23
seconds and 210 minutes of CPU (12535 s user and 84 s system), which would be about 105 minutes on
2 cores. The CPU time of the same tree has moved by that much between whole runs on this machine
(151 and 186 minutes before), so the time-outs are set from the slower run.

In that slower run the benches took, added up and longest (wall time on the 8-core machine, from
the run folders' first and last files): loop 88.0 minutes (20.9), osc 45.5 (6.5), model 27.1 (9.2), power-up 20.2
(4.6), inject 18.5 (3.4) and logic 0.6. The faults took 38 s. Each bench's time-out is at least
twice its longest run: loop 45 minutes, model 35, osc 18, power-up 16, inject 16, logic 3 and
bbpd 2. The loop runs grew most: the closed loop at tt, ratio 8 took 950 s of ngspice elapsed
time against 606 s in the previous run. The same deck, copied from that run's folder and run
alone afterwards on the otherwise idle machine, took 293 s (578 s of CPU, because the
co-simulated logic runs in a second thread), and three copies run side by side, each with one of
the last three block changes taken back (idac's filter, pulsegen's chain, the gate-flag
inverter), took 353 to 372 s each. None of the three changes explains the rise, and most of it
comes from the load of a whole CI run on this machine, where every loop run also carries the
logic's thread. The CPU time of a fully loaded run therefore overstates what two cores need, and
no run held to two cores was made then. The step comparison (`make agreement`) would
add about 20 core-minutes, so CI leaves it out and row model_agreement stays listed.

The osc bench's cost for one run before and after its rework (`/usr/bin/time` around
`signoff sim signoff/ullic.toml osc --corner C --at temp=27`, with other runs on the machine):

| Bench and corner | Before, CPU (s) | Before, wall (min) | After, CPU (s) | After, wall (min) |
|---|---|---|---|---|
| osc, tt, 27 C | 410 | 7.5 | 329 | 6.0 |
| osc, ss, 1.71 V, 27 C | 381 | 6.5 | 275 | 4.8 |
| power-up, tt, -40 C | 226 | 4.3 | 214 | 4.1 |
| power-up, ss, 1.71 V, -40 C | 160 | 2.9 | 171 | 3.5 |

The power-up deck is the same before and after, apart from the names of the ring's probes, and
its run was not cut (see Detector and power-up benches in the design failures).

## Running it

You need the tools of this machine kind on PATH: ngspice 45 with its d_cosim Icarus shim, Icarus
Verilog, Python 3.11, and `signoff`, the sign-off command that judges the project. Python
packages are listed in `requirements.txt`. The SKY130 kit must be in `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make loop` | Runs the closed loop at the typical corner at ratios 6, 7 and 8, prints lock, spur and power for each, and draws each lock transient (`lock.png` in each run folder under `build/signoff/ullic.sim.loop/spec/loop/`). |
| `make test` | Runs the pytest tests, then `signoff run` on every configuration in `signoff/`. This is what CI runs. |

On a fresh machine, install the Python packages first with
`python3 -m pip install -r requirements.txt`. `.ci/run` installs the Debian packages it can
(make, git, Icarus Verilog, patch), fails with a message if a tool that only this machine kind
provides is missing, installs the Python packages, and then runs `make test`.

Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items in `signoff/pending`, which also lists every
part of the specification that is not built yet.

Other targets: `make osc CORNER=ss` runs the oscillator bench at one corner, `make beta` measures
the injection at tt, ss and ff at -40 and 105 C, `make agreement CORNER=tt` runs the loop with a
0.1 % reference step after its judged window and compares it with the model, `make model-tables`
regenerates the model's committed tables, `make tuning` redraws the tuning curves, and
`make cosim` runs the logic alone in ngspice through d_cosim (Icarus), started in tracking at
band 4, code 32. The deck drives the reference, reset, early, cnt, hit and the bus from sources
and reads every output back through the bridges. It checks the reset presets, one sync period
before inj_en, the accumulator's 1/16 LSB step both ways in the fraction register and the
dithered code, the shifts to 1/256 LSB after four toggles at each gear, a write to the trim
register, lock and en one period after the 256-period window, and a missed hit that closes en
and sets lost and retry, after which the retry seeks with injection off (a sync every fourth
period) from a margin below the held value (a quarter LSB). The smoke test is built at the 1/16 LSB first gear
so that it sees the gears shift, and its cnt edges fall 0.3 ns after ref's rising edges, as in
the transistor loop. It ends `cosim smoke PASS` when all 15 checks pass.

## How the loop bench works

The loop bench (`python3 -m ullic.bench_loop loop`, bench `loop` in `signoff/ullic.toml`) runs
the analog top `ip/ullic.sp` on transistors, with the logic co-simulated in Icarus through
ngspice's d_cosim. Every run takes its models and cells from the sign-off command.

1. The free-running ring, its DAC and both converters are calibrated for N x 100 MHz. The band is
   bracketed in three binary steps at code 32 and the nearer bracketing band is kept. The code is
   set from the slope towards the target, and the fraction is interpolated between the two codes
   around it. idac's filter level is read at both codes too.
2. The delay from the reference edge to the pulse centre is measured, and a free-running run from
   the same start gives the shadow's crossings (dp/dn, the ring's phase before injection),
   interpolated between the two codes. The reference is then delayed so that the first pulse
   arrives a sixteenth of an output period before a rising shadow crossing. The ring therefore
   starts that far behind the reference, inside the range over which the injection restores.
3. The logic is compiled with the locked preset: ratio, band, code and fraction, one divider sync,
   then lock at the 1/64 LSB gear (`LOCKED_GEAR` in `ullic/bench_loop.py`) with inj_en and en
   high. As in acquisition, the gear shifts to 1/256 LSB after four toggles, loading the mean of
   the last two toggle values. The first missed hit, another count or a code at 0 or 63 still
   clears lock and closes en. idac's filter nodes start at the level that the dithered fraction
   holds, and the register bus reads the fraction register throughout the run.
4. sync, inj_en and en reach the analog top through buffers of kit transistors, the codes through
   1 kohm, and early, cnt and hit are loaded by a kit inverter. The drivers have their own supply,
   so the power figure holds only the analog blocks.
5. The loop runs for 72 reference periods: 5 before the first pulse, 3 to pull in, 32 in the
   trend window and 32 judged. `locked` is 1 only if the correction's fitted drift across the
   trend window is under 1 % of an output period, the detector called early in at least an
   eighth and at most seven eighths of the judged periods (`balanced`, so the tracking loop is
   toggling rather than walking), en stayed high from before the judged window to its end,
   every divided edge in the judged window lies within a quarter output period of refd, and
   every per-period correction stays within 3 % of an output period. The per-period correction
   is N times the median ring period in that reference period less the reference period.
6. The bench prints the period of injection in which the first pulse passed the ring's own
   window (`first_pulse_period`, from ring_core's gate flag), and `hit_missed`, the number of
   pulses from that one on after which hit was low at the next reference edge. A missed hit
   also clears lock in the logic, so it shows in `lock_held`.
7. `spur_dbc` is the worse of clk_out's two sidebands at f_out +- f_ref against its carrier, as a
   spectrum analyser on clk_out shows them (`ullic/spur.py`). The rising and falling crossings at
   mid-supply over the judged window, whose ends are reference edges, define a two-level waveform,
   and its Fourier sums at the carrier and both sidebands are taken in closed form. The bench also
   prints `spur_rising_dbc`, the same sideband read from the rising edges alone, which misses a late
   falling edge, and the mean displacement of the rising and of the falling edge at each position
   after the reference edge from an ideal clock fitted to the window. `power_mw` comes from the
   supply current over the same window.
8. The bench then prints the loop's path from the first pulse, eight periods a line: the
   accumulator in LSB at the end of the group (read from the fraction register), the mean of the
   dithered code, the share of early decisions and the mean per-period correction.

With `ULLIC_LOOP_STEP=1` (`make agreement CORNER=tt`) the run goes on for 64 periods after a
0.1 % step of the reference frequency, and gives `model_err_pct` (row model_agreement). CI
leaves the step out, because its 64 periods and the model's block runs add about 20
core-minutes, which the 2-core budget can't take yet, so the row stays listed. The
model bench's block runs (`ullic/bench_model.py`, the same measurements as the model bench at
that corner) start beside the transistor run, and the model is fitted from them. The model
starts from the transistors' state at the first pulse after the step: the accumulator's value,
the shadow's lead on that pulse, and the ring's free-running frequency, which the mean
per-period correction of the four periods before the step gives. The model's ring is detuned
to that frequency, and the bench prints the detune. Both loops then run 64 periods, and two
paths are compared in DAC LSBs: the accumulator's move, and the per-period correction (N ring
periods less the reference period) read as a frequency error. The expected response A is the
step itself in LSBs at the lock code, about 0.2 LSB at tt. `model_err_pct` is 100/A times the
larger of two differences over the 64 periods: the mean absolute difference between the two
accumulators' moves, and the difference between the two mean corrections.

The runs below start T/16 behind at the 1/256 LSB gear, with the step at tt ratio 8
(`signoff sim signoff/ullic.toml loop --corner C --at ratio=N`, schematic, development runs
before the 1/64 LSB start and before the logic's two-edge DAC set). The first tt run at ratio 8 and the ss, ff and tt ratio 6 and 7 runs were
made with a 3 fF converter dummy on stages 1, 3 and 4. The dummy went back to 5 fF afterwards,
because the osc bench gave 0.1503 %/% at ff, 105 C with it, so only the second tt run at ratio 8
is of this version. In every run the first pulse passed the ring's window in the first period of
injection, hit was high after every pulse, and en held through the run.

| Corner | Ratio | Dummy (fF) | Locked | Early (% of judged) | div - refd (ps) | Correction (ps) | Trend (ps) | Spur (dBc) | Power (mW) | model_err_pct | Wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 3 | 1 | 62 | -2.4 | -3.8 | 12.2 | -42.9 | 6.16 | 26.5 | 36.1 |
| tt | 8 | 5 | 0 | 100 | -6.7 | -2.1 | 10.8 | -43.7 | 6.26 | 22.2 | 23.4 |
| ss | 8 | 3 | 0 | 100 | -11.1 | 1.4 | 6.2 | -44.5 | 4.92 | | 14.8 |
| ff | 8 | 3 | 1 | 59 | -1.2 | 7.4 | 3.1 | -46.7 | 8.05 | | 18.0 |
| tt | 6 | 3 | 0 | 0 | 28.1 | -1.6 | 10.4 | -47.9 | 6.03 | | 9.7 |
| tt | 7 | 3 | 0 | 0 | 14.7 | -2.4 | 10.3 | -43.3 | 5.97 | | 14.0 |

div - refd and the correction are means over the judged window. The first run's model_err_pct
came from the comparison's first form, and the present one gives 19.4 % on that run's own
rawfile. Wall times are with three to five runs sharing the 8-core machine.

## Files

| Folder | Contents |
|---|---|
| `ip/`, `ip/ring/` | SPICE subcircuits, one block a file. `ip/ullic.sp` is the analog top. |
| `rtl/` | The logic (`ullic_ctrl.sv`) and its co-simulation wrapper |
| `ullic/` | Python package: the model, measurements (rawfile, edges, spur, jitter, oscillator figures) and the bench scripts |
| `benches/` | The detector deck, block testbenches (`blocks/`) and the behavioural stand-ins used to close the loop first (`behavioural/`) |
| `tests/` | pytest tests, `cases/` (inputs written here), `faults/` (planted faults) |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Design review, design failures and plots |

## Registers

The logic has sixteen 8-bit registers on a synchronous bus. A write takes effect on the
reference edge at which `we` is high, and `rdata` shows the register at `addr` from the edge
after `addr` is set. Addresses 6 and 7 read 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | Control | read/write | 0 enable, 2:1 ratio (00 = 6, 01 = 7, 10 = 8, 11 is stored as 10), 3 restart (reads 0), 4 hold tracking, 5 gate override, 7:6 first gear of acquisition (00 = 1/4, 01 = 1/16, 10 = 1/64, 11 = 1/256 LSB) | 0xC5 |
| 1 | Band | read/write | 2:0 band value, 7 override | 0x04 |
| 2 | DAC | read/write | 5:0 code value, 7 override | 0x20 |
| 3 | Trim | read/write | 2:0 detector skew trim | 0x04 |
| 4 | DAC gain | read/write | DAC codes per count of cnt edges in a 256-period window, in units of 1/64 | 48 |
| 5 | Margin | read/write | how far below its count's value the DAC set leaves the ring, and the step down after each slip or empty seek, in units of 1/64 LSB | 16 |
| 8 | Status | read, write 1 to bit 1 to clear lost | 0 lock, 1 lost (sticky), 2 cal_fail, 3 retry, 6:4 state | 0x00 |
| 9 | Band now | read | 2:0 band driven to the ring | 0x04 |
| A | Code now | read | 5:0 integer part of the accumulator | 0x20 |
| B | Fraction | read | 7:0 fraction of the accumulator, in 1/256 LSB | 0x00 |
| C | Count | read | 7:0 of the last count of cnt edges, rising and falling, in a search, DAC set or lock window | 0x00 |
| D | Tracking | read | 1:0 gear (0 is 1/4 LSB, 3 is 1/256 LSB), 3:2 toggles at this gear, 4 toggled at the fine step, 5 seeking with injection off | 0x00 |
| E | Gain used | read | gain of the last DAC set's two corrections, measured from its slope or taken from register 4, in the same units | 0x00 |
| F | Count high | read | 1:0 bits 9:8 of the last count | 0x00 |

The sequencer leaves reset enabled and runs on its own. Its states, as the status register shows
them, are 0 reset, 1 controller settling, 2 band search, 3 DAC set, 4 divider sync, 5
acquisition, 6 lock and 7 calibration failed. Writing a new ratio, or a 1 to restart, closes the
output gate at once and starts the sequence again from reset. Clearing enable holds it in reset.
A calibration failure holds the sequencer in state 7 with injection off until a restart.

Each injection in acquisition starts at the first gear and moves to the next finer one after four
toggles of the detector, down to 1/256 LSB. A written first gear or margin applies from the next
seek.

With the band override set, the search counts only the band value and keeps it. With the DAC
override set, the code is the DAC value and the integrator holds it. The gate override opens
the output gate without lock. Hold tracking freezes the accumulator, and the sigma-delta goes
on dithering its fraction.
