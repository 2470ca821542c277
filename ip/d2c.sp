* Differential to CMOS converter

.subckt d2c op on clk vdd vss

* steer the tail current
XM1 x op tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ under 4 fF per input, same on both sides
XM2 y on tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matched to M1
XM3 tail vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 110 uA through the pair
XM4 x vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak load, x falls most of the way to vss
XM5 y vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to M4

* restore full swing
XM6 clk x vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 30 fF of div678 or spine_buf and wire
XM7 clk x vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x nmos for equal edges
XM8 clkb y vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ mirror of M6 to keep the pair balanced
XM9 clkb y vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror of M7

* latch the two phases
* Cross-coupling forces clk and clkb to switch together, so the duty cycle follows the
* differential crossing and not the single-ended threshold of M6 and M7.
XM10 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ must lose to M6 and M7
XM11 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2x nmos, balanced latch
XM12 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ must lose to M8 and M9
XM13 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2x nmos, balanced latch

* load the clk wire
XC1 clk vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ estimated wire load, 5 fF

.ends d2c
