* Ring window comparator input load

.subckt ring_window_load inp inn vbn vdd vss

* same input pair as the window
XM1 vdd inp tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the window's pairs
XM2 vdd inn tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the window's pairs

* keep the pair conducting
* A trickle of tail current holds the pair in inversion like the window's, so its
* gate capacitance matches without the window's current.
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, about 2 uA

.ends ring_window_load
