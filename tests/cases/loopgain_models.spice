* Linear stand-ins for kit devices

* pfet: source to drain current gm times source-gate voltage, with a large gate capacitance
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
G1 s d s g {1e-4*w/l}
C1 g s {1e-13*w*l}
.ends sky130_fd_pr__pfet_01v8

* nfet: drain to source current gm times gate-source voltage
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
G1 d s g s {1e-4*w/l}
.ends sky130_fd_pr__nfet_01v8

* capacitor of 1 fF per square micron
.subckt sky130_fd_pr__cap_mim_m3_1 a b w=1 l=1
C1 a b {1e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
