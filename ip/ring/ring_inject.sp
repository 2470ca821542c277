* Ring injection switch

.subckt ring_inject inj q4 op on gate vdd vss

* well biases near the crossing
* Use 8 kohm units, not xhigh poly. With 55 kohm units the operating point search at
* tt -40 C settled on nw = 154 V and the ring never started.
XR1 vdd w1 vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ one of ten equal units, about 21 uA in all
XR2 w1 w2 vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ equal unit
XR3 w2 nw vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ equal unit, nw = 0.7 vdd
XR4 nw w4 vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ equal unit
XR5 w4 w5 vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ equal unit
XR6 w5 pw vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ equal unit, pw = 0.4 vdd, within 0.35 V of vlow
XR7 pw w7 vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ equal unit
XR8 w7 w8 vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ equal unit
XR9 w8 w9 vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ equal unit
XR10 w9 vss vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ equal unit
XC1 nw vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds nw against the switch kick
XC2 pw vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds pw against the switch kick

* pass the pulse only inside the window
* The driver is sized for delay rather than load. Its delay moves the switch's on-time
* later than the pulse, most at ss, and a later on-time lowers beta there.
XM1 injb inj vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fast turn-off of the wide pmos switch
XM3 injb q4 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.5x XM1, cuts a pulse as soon as the window closes
XM4 injb inj mid2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ stack of two, wide for a short delay at ss
XM6 mid2 q4 vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 1.5x XM4, as XM3
XM7 injn injb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the small nmos switch gate
XM8 injn injb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x smaller than XM7 for equal edges

* transmission gate across stage 4
* The switch is made wide and the poly in series sets most of its resistance, because
* the pmos overdrive at the crossing is small and moves the strength 3x over corners.
* The poly tracks the stage's own poly loads, so a longer poly lowers beta by about the
* same share at every corner. Keep it near this length. A weaker switch no longer retards
* a ring that leads the pulse, and the loop then slides to the edge of the window.
XR11 op a vss sky130_fd_pr__res_high_po_5p73 l=2.1 $ about 190 ohm at tt, half the series resistance of the doubled switch, sets beta
XM9 a injn b pw sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ deep n-well p-well at pw, cancels the pmos feedthrough
XM10 a injb b nw sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt minimum L, n-well at nw, wide so the poly dominates
XR12 b on vss sky130_fd_pr__res_high_po_5p73 l=2.1 $ matches XR11

* flag the pulses that reach the switch
XM11 gate injb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x minimum, so gate swings fully within the narrow pulse at ss, a small load beside XM10's gate on injb
XM12 gate injb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.06 ps=7.06 $ 2x nmos for equal edges

.ends ring_inject
