* Ring injection window

.subckt ring_window op1 on1 op3 on3 op4 on4 op5 on5 vbn win vdd vss

* pull wa low midway between the falling crossing of stage 4 and the rising one of stage 1
* The pair's two gates on each side add the two stages' outputs with equal weight, so it
* switches where their sum crosses, half a stage delay before stage 1's crossing.
XM1 wa on4 ta vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, about 1 fF on the ring node
XM2 wa op1 ta vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ equal to XM1, equal weight
XM3 vdd op4 ta vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches XM1 so both outputs see the same gate
XM4 vdd on1 ta vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches XM2
XM5 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ring tail length so it tracks, beats XM6 twice over
XM6 wa vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, but wa must be high again before wc rises

* pull wc low two thirds of the way from the shadow's crossing back to stage 3's
* Stage 3 has twice the shadow's weight, so the pair switches a third of a stage delay
* after stage 3's crossing, which covers most of the comparator's own delay.
XM7 wc op5 tb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XM1
XM8 wc op3 tb vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice XM7, two thirds of the weight
XM9 vdd on5 tb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches XM7
XM10 vdd on3 tb vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches XM8
XM11 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ring tail length, larger for the edge that counts
XM12 wc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ well under the tail, raises wc within a third of a period

* open once wa falls
XM13 open wa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, raises the threshold for a falling wa
XM14 open wa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, switches early as wa falls

* pass the window while open is high and wc has not fallen
XM15 winb open mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two
XM16 mid wc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ narrow, so XM18 wins as soon as wc starts to fall
XM17 winb open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its edge falls after the window, no hurry
XM18 winb wc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong, ends the window as soon as wc falls

* drive the switch driver
XM19 win winb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the switch driver's window gates, about 50 fF
XM20 win winb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weaker than XM19, lowers the threshold for a rising winb

* estimated wire load
* wa, wc, open, mid and winb stay inside the cell, a few microns long, so they carry no estimate.
XC1 win vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load to the switch driver

.ends ring_window
