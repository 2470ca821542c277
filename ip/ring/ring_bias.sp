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
* constant near 1 us after a supply step.
XC5 vlow vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.6 pF, sets the share with XC6
XC6 vlow vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.6 pF

* replica of one conducting half cell with a resistor load
XR5 vdd x vss sky130_fd_pr__res_high_po_0p69 l=40.7 $ sets Ibias/Vswing, low tempco poly
XM1 x vdd s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the cell pair device
XM2 s vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the cell tail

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

* hold x at vlow
Xamp x vlow vbn vdd vss ring_ota
XC1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, dominant pole of the loop

* estimated wire loads
XC2 x vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load
XC3 s vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load
XC4 vlow vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load

.ends ring_bias
