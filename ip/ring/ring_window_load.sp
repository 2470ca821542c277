* Ring window comparator input load

.subckt ring_window_load inp inn vbn vdd vss

* same input pair as the comparator
XM1 vdd inp tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the comparator pair
XM2 vdd inn tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the comparator pair

* keep the pair conducting
* A trickle of tail current holds the pair in inversion like the comparator's, so its
* gate capacitance matches without the comparator's current.
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, about 2 uA

.ends ring_window_load
