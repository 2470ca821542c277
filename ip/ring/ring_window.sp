* Ring injection window comparator

.subckt ring_window inp inn vbn q vdd vss

* compare the stage outputs
XM1 x inn tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ switches within 0.3 V, about 1 fF on the ring node
XM2 y inp tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches XM1
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ring tail length so it tracks, about 170 uA at tt for one stage delay

* mirror load
XM4 x x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, keeps the mirror pole well above the ring
XM5 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM4

* restore full swing
XM6 q y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one gate input and its wire
XM7 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x nmos for equal edges

.ends ring_window
