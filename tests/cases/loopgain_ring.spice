* ring_core, extracted by the project
.subckt ring_core vbn vref vdd vss
X3 xbias_xamp_da xbias_x vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
R0 xbias_xamp_da vss 12.5k
X7 vbn xbias_xamp_da vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
R1 vdd vbn 100k
X9 vbn vss sky130_fd_pr__cap_mim_m3_1 w=120 l=120
X2 xbias_x vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=1
R2 vdd xbias_x 10k
X5 xbias_other vref vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
R3 xbias_other vss 10k
Cw0 xbias_x vss 5e-13
Cw1 xbias_x vdd 3e-13
Cw2 vbn xbias_other 1e-15
.ends ring_core
