* Fine tuning current DAC

.subckt idac d0 d1 d2 d3 d4 d5 vbn itune vdd vss

* copy the regulated tail bias
XM1 bc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail length so it tracks the ring tails
XM35 pb vdd bc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pair device copy, gives XM1 the tail drain voltage
XM2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 $ 64 units, long L for unit matching

* bit 0
XM3 u0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 $ 1 unit
XM4 sum db0 u0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers to the output, small charge
XM5 vss d0 u0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dumps when off, keeps the unit alive
XM6 db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small inverter
XM7 db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small inverter

* bit 1
XM8 u1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 $ 2 units
XM9 sum db1 u1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers to the output, small charge
XM10 vss d1 u1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dumps when off, keeps the unit alive
XM11 db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small inverter
XM12 db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small inverter

* bit 2
XM13 u2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ 4 units
XM14 sum db2 u2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers to the output, small charge
XM15 vss d2 u2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dumps when off, keeps the unit alive
XM16 db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small inverter
XM17 db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small inverter

* bit 3
XM18 u3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 $ 8 units
XM19 sum db3 u3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers to the output, small charge
XM20 vss d3 u3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dumps when off, keeps the unit alive
XM21 db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small inverter
XM22 db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small inverter

* bit 4
XM23 u4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 $ 16 units
XM24 sum db4 u4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers to the output, small charge
XM25 vss d4 u4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dumps when off, keeps the unit alive
XM26 db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small inverter
XM27 db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small inverter

* bit 5
XM28 u5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 $ 32 units
XM29 sum db5 u5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steers to the output, small charge
XM30 vss d5 u5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dumps when off, keeps the unit alive
XM31 db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small inverter
XM32 db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small inverter

* sum, two-pole filter, output mirror
* The diode's 1/gm (about 20 kohm at code 32, 27 kohm at ss) adds to XR1, and XM34's gate is
* most of the second capacitor. Both poles stay at or above 4 MHz at every corner from code 12 up.
* Below it the diode's current is small, so the first pole falls (3.5 MHz at code 8 and 1 MHz at
* code 1, ss).
XM33 sum sum vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, matches the output
XR1 sum m1 vss sky130_fd_pr__res_xhigh_po_0p35 l=4 $ about 29 kohm, near the diode's own 1/gm
XC1 m1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, first pole near 5.7 MHz at tt, 4.5 at ss
XR2 m1 m2 vss sky130_fd_pr__res_xhigh_po_0p35 l=60 $ about 440 kohm, six times the first section, so it loads XC1 little
XC2 m2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF, with XM34's gate the second pole near 13 MHz at tt
XM34 itune m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ gain of 6 to the ring

* estimated wire loads
XC3 pb vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load
XC4 sum vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load
XC5 itune vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load
XC6 m1 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load
XC7 m2 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load

.ends idac
