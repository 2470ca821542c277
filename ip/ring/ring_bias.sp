* Ring bias-current controller

.subckt ring_bias vbn vlow vdd vss

* low-level reference, a quarter of vdd
XR1 vdd r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=167 $ one of four equal units, about 1.1 Mohm
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l=167 $ equal unit
XR3 r2 vlow vss sky130_fd_pr__res_xhigh_po_0p35 l=167 $ equal unit
XR4 vlow vss vss sky130_fd_pr__res_xhigh_po_0p35 l=167 $ equal unit, vlow = vdd/4

* let vlow follow half the ripple above about 200 kHz
* With vlow at a fixed quarter of vdd, the tails must follow the supply to hold Ibias/Vswing,
* and the DAC copies vbn through its 4 MHz filter, so its share of the current stops following
* between 1 and 15 MHz. A steadier swing keeps vbn still there. vlow then settles with a time
* constant near 1 us after a supply step, which the start-up hold below covers at power-up.
XC5 vlow vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.6 pF, sets the share with XC6
XC6 vlow vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.6 pF

* replica of one conducting half cell with a resistor load
XR5 vdd x vss sky130_fd_pr__res_high_po_0p69 l=40.7 $ sets Ibias/Vswing, low tempco poly
XM1 x vdd s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of the cell pair device
XM2 s vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eighth of the cell tail

* supply trim
* The sink takes a current that grows faster than vdd out of the replica, so the tails
* grow a little slower than the swing. It cancels the ring's own rise of frequency with vdd.
XR6 vdd nd vss sky130_fd_pr__res_xhigh_po_0p35 l=9.4 $ about 57 kohm, falls when hot to strengthen the trim
XM3 nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 $ narrow, runs near its zero-tempco point
XM4 x ndf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 $ copies the reference, about a fifth of the replica current

* pass most of the trim's supply ripple to the copy
* Above 200 kHz the trim only has to cancel what the steadier swing leaves, about 19/22 of
* its full effect, which the capacitive divider on ndf sets.
XR7 nd ndf vss sky130_fd_pr__res_xhigh_po_0p35 l=167 $ about 1.1 Mohm, no current flows
XC7 ndf nd sky130_fd_pr__cap_mim_m3_1 w=19 l=22 $ about 0.85 pF, share that follows nd
XC8 ndf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=22 $ about 0.14 pF, share held still

* hold vlow and ndf at their dividers' levels until vbn is up
* A supply ramp leaves vlow near vdd/2 and ndf short of nd, and both settle with a time
* constant near 1 us. At 1.71 V and cold that leaves the amplifiers no headroom, so a fast
* copy of the divider holds vlow and a switch shorts XR7 while start is high. start rides
* the supply on XC9 and falls a few hundred ns after vbn rises. XM12 then holds it at 0 V,
* because through XM5 alone it followed the supply ripple above about 4 MHz, and that raised
* the dynamic supply sensitivity by 3 %.
XC9 start vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, 20 times the switch gates, so start follows the ramp
XM5 start vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak and long, so start falls 0.4 to 0.8 us after vbn rises
XM6 startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter, drives two small gates
XM7 startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XM12 start startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, latches start low so it carries no ripple
XR8 vdd f1 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.1 $ about 25 kohm, holds vlow's 1.2 pF to within 25 ns
XR9 f1 f2 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.1 $ equal unit
XR10 f2 ftap vss sky130_fd_pr__res_xhigh_po_0p35 l=4.1 $ equal unit
XR11 ftap fb vss sky130_fd_pr__res_xhigh_po_0p35 l=4.1 $ equal unit, ftap = vdd/4
XM8 fb start vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, its 0.4 kohm sets ftap 2 mV high; no current once start is low
XM9 vlow start ftap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and wide to pass vdd/4 at 1.71 V and cold
XM10 ndf start nd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nd sits near 0.93 V when cold, so lvt
XM11 ndf startb nd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries XR7's short where XM10 runs out of gate drive, minimum lvt length

* hold x at vlow
Xamp x vlow vbn vdd vss ring_ota
XC1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, dominant pole of the loop

.ends ring_bias
