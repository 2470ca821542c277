* Divide by 6, 7 or 8
.subckt div678 clk r0 r1 sync div win vdd vss

* Decode ratio
* r0 alone selects the ratio 7 tap, so the unused code 11 also divides by 7.
XM1 ratio6 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
XM2 ratio6 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
XM3 ratio6u r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
XM4 ratio6 r0 ratio6u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum

* Feedback gate of stage 0
* x0 = not(q3 + q2*(r0 + q1b*div) + ratio6*q1). The q1b*div term is zero in every
* legal state. It breaks the second Johnson loop at ratio 8 and a three-state loop
* at ratio 6 after power-up.
XM5 x0 clk x0u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked device next to x0 to avoid charge sharing while held
XM6 x0u1 q3 x0u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five-high stack must charge x0 in half a period
XM7 x0u2 q2 x0u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five-high stack must charge x0 in half a period
XM8 x0u2 r0 x0u4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five-high stack must charge x0 in half a period
XM9 x0u4 q1b x0u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five-high stack must charge x0 in half a period
XM10 x0u4 div x0u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five-high stack must charge x0 in half a period
XM11 x0u3 ratio6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five-high stack must charge x0 in half a period
XM12 x0u3 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five-high stack must charge x0 in half a period
XM13 x0 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down has a whole period
XM14 x0 q2 x0d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down has a whole period
XM15 x0d1 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down has a whole period
XM16 x0d1 q1b x0d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down has a whole period
XM17 x0d2 div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down has a whole period
XM18 x0 ratio6 x0d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down has a whole period
XM19 x0d3 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down has a whole period

* Stage 0, held at zero while syncb is low
* Sync shifts zeros through all four stages and parks the count in state 0 with div
* high, so the N-th rising clk edge after the release raises div again.
XM20 y0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ precharge has half a period
XM21 y0 x0 y0d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, fast discharge sets clk to q0
XM22 y0d1 syncb y0d2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, fast discharge sets clk to q0
XM23 y0d2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, fast discharge sets clk to q0
XM24 q0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives stage 1 input
XM25 q0 y0 q0d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small to keep the output glitch shallow
XM26 q0d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small to keep the output glitch shallow

* Stage 1, glitch-free output
* The output stack also waits for x1b, so q1b cannot dip at a rising clk edge while it
* stays high. A dip would reach x0 through the q1 inverter as a pulse and discharge it.
* x1b sits at the top of the output stack: it is low whenever q1b stays high, so the
* stack cannot share charge with q1b while y1 precharges.
XM27 x1u1 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up must charge x1 in half a period
XM28 x1 clk x1u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up must charge x1 in half a period
XM29 x1 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down has a whole period
XM30 x1b x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles before the edge
XM31 x1b x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles before the edge
XM32 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ precharge has half a period
XM33 y1 x1 y1d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge sets clk to q1b
XM34 y1d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge sets clk to q1b
XM35 q1b y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives stage 2, the feedback gate and an inverter
XM36 q1b x1b q1d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three-high stack, falling edge not critical
XM37 q1d1 y1 q1d2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three-high stack, falling edge not critical
XM38 q1d2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three-high stack, falling edge not critical
XM39 q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback gate input
XM40 q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate input

* Stage 2
XM41 x2u1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up must charge x2 in half a period
XM42 x2 clk x2u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up must charge x2 in half a period
XM43 x2 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down has a whole period
XM44 y2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ precharge has half a period
XM45 y2 x2 y2d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge sets clk to q2
XM46 y2d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge sets clk to q2
XM47 q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives stage 3, the feedback gate and the window flop
XM48 q2 y2 q2d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small to keep the output glitch shallow
XM49 q2d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small to keep the output glitch shallow

* Stage 3, glitch-free output drives div
* Built like stage 1. A dip on div would clock div2 and the detector twice.
XM50 x3u1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up must charge x3 in half a period
XM51 x3 clk x3u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up must charge x3 in half a period
XM52 x3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down has a whole period
XM53 x3b x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles before the edge
XM54 x3b x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles before the edge
XM55 y3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge has half a period
XM56 y3 x3 y3d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ div rising edge, fast discharge of y3
XM57 y3d1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ div rising edge, fast discharge of y3
XM58 div y3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ div rising edge into bbpd, div2, feedback and wire
XM59 div x3b divd1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, falling edge not critical
XM60 divd1 y3 divd2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, falling edge not critical
XM61 divd2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack, falling edge not critical
XM62 q3 div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback gate input
XM63 q3 div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate input

* Delay sync by about the reference-to-crossing delay
* The pulse lands a pulse generator and a converter delay (about 0.46 ns at tt) after its
* reference edge, so sync is held back by a matching CMOS delay before it is sampled. The
* accepted range of ring phases is then centred on the crossing that the pulse pulls.
XM92 syncm sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 190 ps a stage at tt
XM93 syncm sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 190 ps a stage at tt
XM94 syncd syncm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second stage restores the sense
XM95 syncd syncm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second stage restores the sense

* Retime sync on the falling clock edge
* The flop samples a falling clk edge delayed by three inverters (about 150 ps at tt).
* This moves the range of reference phases that the load accepts back towards the
* centre, because sync arrives 0.2 ns after its reference edge. The delay plus the
* flop's clock to output must stay under half a clk period.
XM64 syncclkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XM65 syncclkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XM66 syncclk syncclkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XM67 syncclk syncclkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XM68 sampleclk syncclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop clock
XM69 sampleclk syncclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the flop clock
XM70 xsu1 syncd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, minimum
XM71 xs sampleclk xsu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, minimum
XM72 xs syncd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, minimum
XM73 ys sampleclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XM74 ys xs ysd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pair
XM75 ysd1 sampleclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pair
XM76 syncb ys vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the stage 0 stack
XM77 syncb ys syncbd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pair
XM78 syncbd1 sampleclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pair

* Window flag q3 and not q2, retimed on the falling clock edge
* win is pulled up by xwb and a low clk alone. yw is left out of that stack because
* div and q2 settle while clk is high, so xw cannot move while clk is low. The stack
* has two devices and not three, and win still cannot pulse high when it stays low.
XM79 xwu1 div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up has half a period
XM80 xw q2 xwu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up has half a period
XM81 xw clk xwd1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down into two parallel inputs
XM82 xwd1 div vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down has half a period
XM83 xwd1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down has half a period
XM84 xwb xw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles before the edge
XM85 xwb xw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles before the edge
XM86 yw clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ predischarge has half a period
XM87 ywu1 xw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charge of yw sets clk to win falling
XM88 yw clk ywu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charge of yw sets clk to win falling
XM89 winu1 xwb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack drives the window gate
XM90 winr clk winu1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack drives the window gate
XM91 winr yw vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the window gate

* Open the window a period early
* The retimed flag opens half a period before the crossing plus the converter and flop
* delays, so a ring lagging by a quarter period would miss it. The flag of the state before
* div rises (div and q2 both low) is added, which opens the window about one period
* before the wanted crossing. q2 dips at clk edges while it is high, so the flag can glitch
* two or more periods before the crossing, where no pulse falls in lock.
XM96 flagu1 div vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x stack, fast opening of the window
XM97 flag q2 flagu1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x stack, fast opening of the window
XM98 flag div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on div
XM99 flag q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on q2
XM100 winnu1 winr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x stack
XM101 winn flag winnu1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x stack
XM102 winn winr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM103 winn flag vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the window quickly
XM104 win winn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pulse gate and wire, fast rise
XM105 win winn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pulse gate and wire

* Estimated wire loads
XC1 div vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ estimated wire load
XC2 win vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ estimated wire load
XC3 q3 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ estimated wire load, feedback to stage 0
XC4 clk vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ estimated wire load, clock to five flops and the sync delay

.ends div678
