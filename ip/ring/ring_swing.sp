* Ring voltage-swing controller

.subckt ring_swing vbn vtn vlow vpb vdd vss

* replica of one conducting half cell
XR1 vdd r1 vss sky130_fd_pr__res_high_po_0p69 l=18.7 $ four units in series, eight times the cell load
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=18.7 $ same unit
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=18.7 $ same unit
XR4 r3 y vss sky130_fd_pr__res_high_po_0p69 l=18.7 $ same unit
XM1 y vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of the cell load
XM2 y vdd s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of the cell pair device
XM3 s vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eighth of the cell tail
XM4 s vtn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of the tuned tail

* hold y at vlow
Xamp y vlow vpb vdd vss ring_ota
XC1 vpb vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 0.4 pF to vdd so the loads ride the supply, 50 MHz loop

.ends ring_swing
