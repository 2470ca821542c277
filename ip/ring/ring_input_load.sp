* Ring delay cell input load

.subckt ring_input_load inp inn vdd vss

* same input pair as the delay cell
XM1 vdd inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ as ring_cell XM3
XM2 vdd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ as ring_cell XM4

* keep the pair conducting
* A trickle of tail current lets the tail follow the inputs as in the delay cell, so the
* gate capacitance matches without the cell's current.
XM3 tail tail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow diode, a few uA

.ends ring_input_load
