* Ring band bank

.subckt ring_bank outp outn n0 n1 n2 vss

* units on outp
XC1 outp x1 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ one unit, twice the area so the band step holds with the doubled cell
XM1 x1 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum with the unit, its off capacitance is nonlinear
XC2 outp x2 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM2 x2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC3 outp x3 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM3 x3 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC4 outp x4 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM4 x4 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC5 outp x5 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM5 x5 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC6 outp x6 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM6 x6 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC7 outp x7 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM7 x7 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1

* units on outn
XC8 outn x8 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM8 x8 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC9 outn x9 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM9 x9 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC10 outn x10 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM10 x10 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC11 outn x11 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM11 x11 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC12 outn x12 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM12 x12 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC13 outn x13 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM13 x13 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1
XC14 outn x14 sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ repeated unit so the bits track
XM14 x14 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XM1

.ends ring_bank
