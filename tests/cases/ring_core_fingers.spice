* ring_core, extracted by Magic
.subckt ring_core inj b0 b1 b2 itune vbn dp dn cp cn gate vdd vss
X0 dp cp dn vss sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.33 as=0.31 ps=2.62 w=1 l=0.15
X1 cn cp dp vdd sky130_fd_pr__pfet_01v8 ad=0.31 pd=2.62 as=0.165 ps=1.33 w=1 l=0.15
X2 dp cp dn vss sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.33 as=0.165 ps=1.33 w=1 l=0.15
X3 dp cp cn vdd sky130_fd_pr__pfet_01v8 ad=0.165 pd=1.33 as=0.31 ps=2.62 w=1 l=0.15
X4 dn cp dp vss sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.33 as=0.165 ps=1.33 w=1 l=0.15
X5 dn cp dp vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.165 ps=1.33 w=1 l=0.15
X6 dp cp dn vss sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.33 as=0.31 ps=2.62 w=1 l=0.3
X7 dp cn dn vss sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.33 as=0.31 ps=2.62 w=1 l=0.15
X8 xinject_a gate xinject_b xinject_pw sky130_fd_pr__nfet_01v8_lvt ad=0.2175 pd=1.87 as=0.435 ps=3.74 w=1.5 l=0.15
X9 xinject_b gate xinject_a xinject_pw sky130_fd_pr__nfet_01v8_lvt ad=0.2175 pd=1.87 as=0.435 ps=3.74 w=1.5 l=0.15
X10 xinject5_a gate5 xinject5_b xinject5_pw sky130_fd_pr__nfet_01v8_lvt ad=0.2175 pd=1.87 as=0.435 ps=3.74 w=1.5 l=0.15
Cw0 dp cp 4.865e-16
Cw1 dp dn 8.9764e-16
Cw2 dp cn 4.2254e-16
Cw3 xinject_pw vss 1.2e-15
Cw4 dn vss 3.6941e-16
.ends ring_core
