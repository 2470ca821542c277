* Ring tuning current input

.subckt ring_tune itune vtn vdd vss

* hold itune at a diode, copy its current
XM1 itune itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ wide lvt so itune stays near 1 V
XM2 vtn itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 1:1 with XM1
XM3 vtn vtn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 1:2 with each tuned tail

.ends ring_tune
