* Injection pulse generator

.subckt pulsegen ref win inj_en t0 t1 t2 gate pulse refd hit vdd vss

* combine the enables
XM1 enable_n win mid_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x stack, win arrives last and must raise enable before the reference edge
XM2 mid_1 inj_en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as M1
XM3 enable_n win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced against the stack
XM4 enable_n inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as M3
XM5 enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load
XM6 enable enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast rise of enable, so a window that opens late still passes the pulse

* delay ref by one pulse width
* Part of the delay is taken from a poly resistor, whose value does not follow the MOS
* corner, because three plain stages give a pulse at ss too wide for a beta under 0.6
* once ff is narrow enough.
XM7 late_1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum width, so that R5 and not this stage sets the first delay
XM8 late_1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nmos for equal edges
XR5 late_1 slow_1 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 5.5 kohm into M9 and M10, sets the pulse near 125 ps at tt, 150 to 170 ps at ss
XM9 late_2 slow_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ its gate is R5's only load
XM10 late_2 slow_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nmos for equal edges
XM11 late_n late_2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x minimum, drives the 5.5 um of M14 and M17 with a short delay
XM12 late_n late_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2x nmos for equal edges

* cut the pulse
* ref sits at the top of the stack, next to the output, because it is the input that
* starts the pulse and its delay must match the replica below.
XM13 pulse_n ref stack_1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x stack, fast start of the pulse
XM14 stack_1 late_n stack_2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as M13
XM15 stack_2 enable vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as M13
XM16 pulse_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sharp end of the pulse
XM17 pulse_n late_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as M16
XM18 pulse_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as M16

* drive the injection switch
XM19 pulse pulse_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 40 ps edges into the switch gate and wire
XM20 pulse pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x nmos for equal edges
XC1 pulse vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load, 5 fF

* replicate the start of the pulse
XM21 copy_n ref copy_1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of M13
XM22 copy_1 vdd copy_2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of M14
XM23 copy_2 vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of M15
XM24 copy_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of M16
XM25 copy_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ off, copies the drain load of M17
XM26 copy_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ off, copies the drain load of M18
XM27 copy copy_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of M19
XM28 copy copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of M20
XC2 copy vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ copy of the pulse wire load
XM29 vss copy vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ with the driver copy's own input, the switch driver's inputs on inj, about 20 fF

* trim refd
* At mid code (t2 high) the switched capacitors add to the copied pulse load, so
* codes below mid make refd earlier and codes above make it later.
XM30 trim_1 t0 copy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch scaled with its capacitor
XC3 trim_1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.35 $ 1 trim unit
XM31 trim_2 t1 copy vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch scaled with its capacitor
XC4 trim_2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4.85 $ 2 trim units
XM32 trim_4 t2 copy vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch scaled with its capacitor
XC5 trim_4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=9.85 $ 4 trim units

* copy the switch driver
* A quarter-size copy of ring_inject's two driver stages, loaded in proportion, so that
* refd follows the switch's on-time over corners and not the pulse at inj.
XM63 driver_b copy vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter of ring_inject XM1
XM64 driver_b copy driver_stack vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ quarter of ring_inject XM4
XM97 driver_stack vdd vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ quarter of the window device XM6, held on
XC10 driver_b vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ about 26 fF, a quarter of the doubled switch pmos gate and the wire on injb
XM65 driver_n driver_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring_inject XM8 scaled, kit minimum
XM66 driver_n driver_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos, as ring_inject XM7 to XM8

* shift to the ring levels
* Each divider swings from vdd down to vdd/2 with an RC edge like the ring's, so the d2c
* copy sees about the ring's swing and slope, and its delay follows the converter on the
* shadow over corners. The pair is taken from both driver copy stages, which places the
* detector's zero 10 to 50 ps ahead of the pulse's centre, where the phase response of
* the injection is zero with restoring slope.
XR1 driver_n ring_p vss sky130_fd_pr__res_high_po_0p35 l=9.1 $ about 10 kohm
XR2 ring_p vdd vss sky130_fd_pr__res_high_po_0p35 l=9.1 $ equal to R1 for a low level of vdd/2
XR3 driver_b ring_n vss sky130_fd_pr__res_high_po_0p35 l=9.1 $ same as R1
XR4 ring_n vdd vss sky130_fd_pr__res_high_po_0p35 l=9.1 $ same as R2
XC11 ring_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 10 fF, with R1 and R2 a 50 ps edge like the ring's
XC12 ring_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ same as XC11

* copy the d2c gain stage
XM39 copy_x ring_p copy_tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of d2c M1
XM40 copy_y ring_n copy_tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of d2c M2
XM41 copy_tail vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of d2c M3
XM42 copy_x vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of d2c M4
XM43 copy_y vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of d2c M5
XM44 copy_clk copy_x vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of d2c M6
XM45 copy_clk copy_x vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of d2c M7
XM46 copy_clkb copy_y vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of d2c M8
XM47 copy_clkb copy_y vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of d2c M9
XM48 copy_clkb copy_clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of d2c M10
XM49 copy_clkb copy_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of d2c M11
XM50 copy_clk copy_clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of d2c M12
XM51 copy_clk copy_clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of d2c M13
XC6 copy_clk vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ copy of the clk wire load
XM52 clk_load copy_clk vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ dummy, stands in for the div678 clock gates
XM53 clk_load copy_clk vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dummy, with M52

* copy the div678 output flop
* The data input is held at the state that raises div, and the precharge of copy_q
* while copy_clk is low returns refd low once a period.
XM54 copy_q copy_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the div678 precharge
XM55 copy_q vdd copy_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the div678 data device
XM56 copy_3 copy_clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the div678 clock device
XM57 refd copy_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the div678 output pull-up
XM58 refd copy_q copy_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the div678 output stack
XM59 copy_4 vdd copy_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the div678 output stack
XM60 copy_5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the div678 output stack
XC7 refd vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load, 5 fF
XM61 div_load refd vss vss sky130_fd_pr__nfet_01v8 w=2.62 l=0.15 ad=0.76 as=0.76 pd=5.8 ps=5.8 $ dummy, stands in for the div2 and div678 gates on div
XM62 div_load refd vdd vdd sky130_fd_pr__pfet_01v8 w=5.34 l=0.15 ad=1.55 as=1.55 pd=11.36 ps=11.36 $ dummy, with M61

* flag a pulse that reached the switch
* flag_n is set low by the ring's gate copy while ref is high, and precharged while ref
* is low. The precharge follows two inverters after clock, whose fall closes the master
* below, so the flag is held until it has been sampled.
XM87 clear_1 clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delays the precharge
XM88 clear_1 clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for equal edges
XM89 clear clear_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low while ref is low
XM90 clear clear_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for equal edges
XM91 flag_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge, beats the keeper
XM92 flag_n gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x, sets the flag within the shortest gate pulse, about 105 ps at ss
XM93 flag flag_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM94 flag flag_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos
XM95 flag_n flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long so set and precharge win
XM96 flag_n flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long so set and precharge win
XC9 gate vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load from ring_core

* sample the flag at each falling reference edge
* A static master-slave flip-flop, so hit holds through the next rising edge, where the
* logic reads it, and reports the pulse of the period before.
XM67 clock_n ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on ref
XM68 clock_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for equal edges
XM69 clock clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four gates
XM70 clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for equal edges
XM71 master clock flag vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, open while ref is high
XM72 master clock_n flag vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with M71
XM73 master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM74 master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos
XM75 master_back master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long for a light load
XM76 master_back master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long for a light load
XM77 master clock_n master_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the master while ref is low
XM78 master clock master_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with M77
XM79 slave clock_n master_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, open while ref is low
XM80 slave clock master_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with M79
XM81 hit slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic input and its wire
XM82 hit slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nmos for equal edges
XM83 slave_back hit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long for a light load
XM84 slave_back hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long for a light load
XM85 slave clock slave_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the slave while ref is high
XM86 slave clock_n slave_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with M85
XC8 hit vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load, 5 fF

.ends pulsegen
