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
                        +--pulsegen-- pulse --> ring_core.inj
                        |    ^ win ^ inj_en ^ trim[2:0]
                        |    +-- refd -------------------------------> bbpd.refd
 logic -- dac[5:0] -- idac -- itune --> ring_core <-- band[2:0] -- logic
                                        | op/on
                                        d2c -- clk --+-- spine_buf (en from logic) -- clk_out, 200 fF
                                                     +-- div678 -- div --+-- bbpd.div -- early --> logic
                                                          ^ ratio, sync  +-- div2 -- cnt --> logic
```

## Results

Every figure below comes from the schematic with estimated wire loads. No block is drawn yet, so
no figure comes from an extracted layout, and none from a model. The runs were made on
2026-12-20 in the session that built this version: the oscillator rows by
`signoff sim signoff/ullic.toml osc --corner C` at each corner, the loop rows by the loop bench
(`python3 -m ullic.bench_loop loop`) at each corner and ratio, the injection strength by the
injection bench (`python3 -m ullic.bench_inject`). CI reruns the oscillator and loop benches on
every landing through `signoff run`, and its log holds the figures of that landing.

### Closed loop (loop bench, schematic)

| Corner | Ratio | Output (MHz) | locked | Spur (dBc), at most -30 | Power (mW), at most 12 | Detector error, mean (ps) | Correction, worst (ps) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 6 | 600 | 1 | -24.2 (missed) | 4.54 | 1.3 | 12.5 |
| tt, 1.8 V, 27 C | 7 | 700 | 1 | -23.6 (missed) | 4.80 | -0.6 | 20.1 |
| tt, 1.8 V, 27 C | 8 | 800 | 1 | -22.6 (missed) | 4.98 | -6.1 | 17.0 |
| ss, 1.71 V, 105 C | 8 | 800 | 0 (missed) | not measured | not measured | | |
| ff, 1.89 V, -40 C | 8 | 800 | 1 | -26.0 (missed) | 6.29 | -21.0 | 28.9 |

Each run starts with the ring 90 degrees behind the reference and is judged over its last 64
reference periods. The power is that of every analog block with the spine buffer driving 200 fF.
One loop run at tt and ratio 8 took 598 s on one core with five other runs sharing the 8-core
machine, under the 10 minute budget. In the two CI runs of this version, with 13 other runs sharing it,
the same run took 708 s and 631 s, which is over the budget. The figures above are those of the CI run
(`.ci/run` on a clean clone, `signoff run signoff/ullic.toml`, which ended SIGNOFF OPEN); the
earlier runs gave the same figures.

The lock holds, but the spur misses -30 dBc at every point. At tt and ratio 8 the ring's own
crossings give -35.3 dBc, while clk_out gives -22.6 dBc: the first clk_out edge after each pulse
is 115 ps later than the other seven, because the short leaves stage 4 with a small swing and the
converter (d2c) is slow on a small swing. At ss the loop does not lock: no pulse reached the ring.
All of these stand in `signoff/pending`.

### Free-running ring (osc bench, schematic)

| Corner | Temp (C) | f_low (MHz), at most 600 | f_high (MHz), at least 800 | Band overlap (%), at least 3 | Supply sensitivity (%/%), at most 0.15 | Band 4, code 32 (MHz), stretch 560 to 840 |
|---|---|---|---|---|---|---|
| tt | -40 | 397.0 | 1259.9 | 12.29 | 0.095 | 718.3 |
| tt | 27 | 383.9 | 1196.9 | 13.22 | 0.054 | 697.5 |
| tt | 105 | 364.3 | 1107.1 | 13.06 | 0.106 | 662.5 |
| ss, 1.71 V | -40 | 299.9 | 951.5 | 8.60 | 0.133 | 539.3 (missed) |
| ss, 1.71 V | 27 | 289.4 | 906.1 | 10.22 | 0.097 | 525.1 (missed) |
| ss, 1.71 V | 105 | 273.5 | 837.9 | 10.58 | 0.083 | 498.6 (missed) |
| ff, 1.89 V | -40 | 553.2 | 1720.2 | 15.61 | 0.056 | 999.9 (missed) |
| ff, 1.89 V | 27 | 537.4 | 1631.2 | 15.79 | 0.086 | 970.9 (missed) |
| ff, 1.89 V | 105 | 514.7 | 1513.3 | 15.08 | 0.145 | 926.6 (missed) |

The band step is about 18 % and the DAC spans about 33 %, twice the plan's figures, because the
load resistance and the MIM capacitance move together with the process corners. The stretch row
corner_spread is missed at ss and ff for the same reason.

### Injection strength (injection bench, schematic)

beta is the share of a small phase error that one pulse removes, fitted over errors of plus and
minus 1/16 and 1/32 of a period. The kick is the shift at zero error. The wrong pull is the
largest shift within an eighth of a period of the falling crossing, where no lock may form.
Each run holds the band nearest 800 MHz at code 32.

| Corner | Temp (C) | Band, MHz | beta, target 0.5 to 0.6 | Kick (ps) | Wrong pull (ps) |
|---|---|---|---|---|---|
| tt | 27 | 5, 792 | 0.74 (missed) | 6.6 | 3.2 |
| tt | -40 | 5, 819 | 0.77 (missed) | 11.8 | 3.4 |
| tt | 105 | 5, 750 | 0.72 (missed) | 1.6 | 6.1 |
| ss, 1.71 V | -40 | 7, 852 | 0.58 | 1.2 | 0.4 |
| ss, 1.71 V | 105 | 7, 760 | 0.62 (missed) | 4.3 | 0.3 |
| ff, 1.89 V | -40 | 2, 806 | 0.88 (missed) | 22.3 | 101.4 |
| ff, 1.89 V | 105 | 3, 832 | 0.75 (missed) | 6.3 | 63.3 |

The response is one-sided: a crossing that comes after the pulse is pulled in by 0.95 to 1.26 of
its error, one that comes before it by only 0.14 to 0.52. At ff the window closes late enough
that a pulse near the falling crossing still moves the ring by up to 101 ps.

## Running it

You need the tools of this machine kind on PATH: ngspice 45 with its d_cosim Icarus shim, Icarus
Verilog, Python 3.11, and `signoff`, the sign-off command that judges the project. Python
packages are listed in `requirements.txt`. The SKY130 kit must be in `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make loop` | Runs the closed loop at the typical corner at ratios 6, 7 and 8, prints lock, spur and power for each, and draws each lock transient (`lock.png` in each run folder under `build/signoff/ullic.sim.loop/spec/loop/`). |
| `make test` | Runs the pytest tests, then `signoff run` on every configuration in `signoff/`. This is what CI runs. |

On a fresh machine, install the Python packages first with
`python3 -m pip install -r requirements.txt`. `.ci/run` does this and then runs `make test`.

Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items in `signoff/pending`, which also lists every
part of the specification that is not built yet.

Other targets: `make osc CORNER=ss` runs the oscillator bench at one corner, `make beta` measures
the injection strength at tt, ss and ff at -40 and 105 C, `make tuning` redraws the tuning curves,
and `make cosim` runs the logic alone in ngspice.

## How the loop bench works

The loop bench (`python3 -m ullic.bench_loop loop`, bench `loop` in `signoff/ullic.toml`) runs
the analog top `ip/ullic.sp` on transistors, with the logic co-simulated in Icarus through
ngspice's d_cosim. Every run takes its models and cells from the sign-off command, and works as
follows.

1. The free-running ring, its DAC and its converter are calibrated for N x 100 MHz. The band is
   bracketed in three binary steps at code 32, the nearer of the two bracketing bands is kept, and
   the code is set from the slope towards the target and corrected once. This stands in for the
   band search and DAC set, which are not built yet.
2. The delay from the reference edge to the pulse centre is measured, and a free-running run from
   the same start gives the ring's crossings. The reference is then delayed so that the first
   pulse arrives a quarter output period before a rising crossing, so the ring starts 90 degrees
   behind the reference.
3. The logic is compiled with presets: ratio, band and code, tracking from reset at the fine step,
   and the output gate open. Outputs whose reset value is 1 are bridged inverted, so that the DC
   solution already sees the preset codes.
4. The loop runs for 85 reference periods. sync is high in the third, the first pulse comes in
   the fifth, and 80 periods of closed loop follow.
5. The last 64 reference periods are judged. `locked` is 1 only if every divided edge lies within
   a quarter output period of refd, and the per-period correction stays within 3 % of an output
   period (37.5 ps at 800 MHz, 50 ps at 600 MHz). The per-period correction is N times the median
   ring period in that reference period less the reference period, which is the phase that the
   injection must remove.
6. `spur_dbc` comes from the rising edges of clk_out over the judged window (`ullic/spur.py`), and
   `power_mw` from the supply current over the same window, with the spine buffer driving 200 fF.

The injection only acts in the part of the output period around the wanted rising crossing.
Comparators on stages 1 and 4 open the switch's gate drive about a quarter period before the
crossing and close it an eighth after, so the ring can never lock half a period off. The
divider delays sync to centre its count on the crossing that the pulse pulls, and its window
opens a period before that crossing.

Runs that start from preset codes begin at the fine step (1/128 LSB), because the coarse step's
limit cycle lasts several microseconds. Acquisition from a cold start belongs to the model, which
is not built yet.

## Files

| Folder | Contents |
|---|---|
| `ip/`, `ip/ring/` | SPICE subcircuits, one block a file. `ip/ullic.sp` is the analog top. |
| `rtl/` | The logic (`ullic_ctrl.sv`) and its co-simulation wrapper |
| `ullic/` | Python package: rawfile reader, edge and spur measurements, oscillator figures, benches |
| `benches/` | Block testbenches (`blocks/`) and the behavioural stand-ins used to close the loop first (`behavioural/`) |
| `tests/` | pytest tests, `cases/` (inputs written here) |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Design review, design failures and plots |

## Registers

The logic has sixteen 8-bit registers on a synchronous bus. A write takes effect on the
reference edge at which `we` is high, and `rdata` shows the register at `addr` from the edge
after `addr` is set. Addresses 5 to 7, E and F read 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | Control | read/write | 0 enable, 2:1 ratio (00 = 6, 01 = 7, 10 = 8, 11 is stored as 10), 3 restart (reads 0), 4 hold tracking, 5 gate override, 7:6 first gear of acquisition (00 = 1/4, 01 = 1/16, 10 = 1/64, 11 = 1/256 LSB) | 0x45 |
| 1 | Band | read/write | 2:0 band value, 7 override | 0x04 |
| 2 | DAC | read/write | 5:0 code value, 7 override | 0x20 |
| 3 | Trim | read/write | 2:0 detector skew trim | 0x04 |
| 4 | DAC gain | read/write | DAC codes per count of a 256-period window, in units of 1/32 | 48 |
| 8 | Status | read, write 1 to bit 1 to clear lost | 0 lock, 1 lost (sticky), 2 cal_fail, 3 retry, 6:4 state | 0x00 |
| 9 | Band now | read | 2:0 band driven to the ring | 0x04 |
| A | Code now | read | 5:0 integer part of the accumulator | 0x20 |
| B | Fraction | read | 7:0 fraction of the accumulator, in 1/256 LSB | 0x00 |
| C | Count | read | last count of cnt edges in a search, DAC set or lock window (255 at most) | 0x00 |
| D | Tracking | read | 1:0 gear (0 is 1/4 LSB, 3 is 1/256 LSB), 3:2 toggles at this gear, 4 toggled at the fine step | 0x00 |

The sequencer leaves reset enabled and runs on its own. Its states, as the status register shows
them, are 0 reset, 1 controller settling, 2 band search, 3 DAC set, 4 divider sync, 5
acquisition, 6 lock and 7 calibration failed. Writing a new ratio, or a 1 to restart, closes the
output gate at once and starts the sequence again from reset. Clearing enable holds it in reset.
A calibration failure holds the sequencer in state 7 with injection off until a restart.

Acquisition starts at the first gear and moves to the next finer one after four toggles of the
detector, down to 1/256 LSB. The first gear applies from the next divider sync.

With the band override set, the search counts only the band value and keeps it. With the DAC
override set, the code is the DAC value and the integrator holds it. The gate override opens
the output gate without lock. Hold tracking freezes the accumulator, and the sigma-delta goes
on dithering its fraction.
