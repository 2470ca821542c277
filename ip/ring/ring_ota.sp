* Ring controller amplifier

.subckt ring_ota inp inn out vdd vss

* tail bias
XR1 vdd nb vss sky130_fd_pr__res_xhigh_po_0p35 l=14 $ about 100 kohm for 10 uA
XM1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for a steady mirror
XM2 pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the reference
XM3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for a steady mirror
XM4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the reference, 20 uA

* pmos input pair
XM5 da inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos because inputs sit near 0.45 V
XM6 out inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM5

* nmos mirror load
XM7 da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vdsat so out reaches 0.15 V
XM8 out da vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM7

.ends ring_ota
