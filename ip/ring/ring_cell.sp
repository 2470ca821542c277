* Ring delay cell

.subckt ring_cell inp inn outp outn vpb vbn vtn vdd vss

* resistor loads with pmos current sources
XR1 vdd outp vss sky130_fd_pr__res_high_po_0p69 l=8.79 $ half the replica unit's resistance, heads included; keeps the common mode high
XR2 vdd outn vss sky130_fd_pr__res_high_po_0p69 l=8.79 $ matches XR1
XM1 outp vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ 2x Lmin for flicker, 1 um units as in the replica
XM2 outn vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ matches XM1

* lvt input pair
XM3 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ Lmin for speed, switches fully
XM4 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ matches XM3

* tail, regulated and tuned parts
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 2x Lmin for flicker, eight replica tails, wide for 0.2 V headroom
XM6 tail vtn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ 1:2 with the itune mirror, keeps the DAC's share of the tail

* fixed load
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ about 6 fF, linear load that holds the supply sensitivity, doubled with the cell
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ matches XC1

.ends ring_cell
