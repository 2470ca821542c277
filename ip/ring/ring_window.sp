* Ring injection window

.subckt ring_window op1 on1 op3 on3 op5 on5 vbn win vdd vss

* hold w low until stage 1 rises
XM1 w on1 ta vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ small, about 2 fF on the ring node
XM2 vdd op1 ta vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches XM1 so both outputs see the same gate
XM3 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring tail length so it tracks, about 140 uA, beats XM9

* pull w low again halfway between stage 3 and the shadow
* Each pair compares one output of the shadow with the opposite output of stage 3. The two
* meet midway between the two stages' crossings, half a stage delay before the shadow's,
* which covers most of the pairs' and buffers' own delay.
XM4 w op5 tb vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XM1
XM5 vdd on3 tb vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XM2
XM6 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring tail length, with XM10 about 2.5x XM9
XM7 w op3 tc vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XM1, loads the other outputs alike
XM8 vdd on5 tc vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XM2
XM10 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XM6

* release w between the two
XM9 w vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than one tail, about 110 uA while w is low

* buffer into the switch driver
* Both inverters are skewed towards the closing edge, which must come early, and the
* opening edge, which has room to spare, is the slower one.
XM11 wb w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, raises the threshold for a falling w
XM12 wb w vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, about 6 fF on w
XM13 win wb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pulls the switch driver's window gates down, about 50 fF
XM14 win wb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weaker than usual, lowers the threshold for a rising wb

* estimated wire load
* w and wb stay inside the cell, a few microns long, so they carry no estimate.
XC1 win vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load to the switch driver

.ends ring_window
