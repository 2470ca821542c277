* Ring delay cell

.subckt ring_cell inp inn outp outn vpb vbn vtn vdd vss

* resistor loads with pmos current sources
XR1 vdd outp vss sky130_fd_pr__res_high_po_0p69 l=18.7 $ linear part of the load, keeps the common mode high
XR2 vdd outn vss sky130_fd_pr__res_high_po_0p69 l=18.7 $ matches XR1
XM1 outp vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 2x Lmin for flicker, 1 um units as in the replica
XM2 outn vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ matches XM1

* lvt input pair
XM3 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ Lmin for speed, switches fully
XM4 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ matches XM3

* tail, regulated and tuned parts
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 2x Lmin for flicker, wide for 0.2 V headroom
XM6 tail vtn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 1:1 with the itune mirror

* fixed load
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 3 fF, linear load that holds the supply sensitivity
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ matches XC1

* estimated wire loads
XC3 outp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ estimated wire load, ring output
XC4 outn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ estimated wire load, ring output
XC5 tail vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load

.ends ring_cell
