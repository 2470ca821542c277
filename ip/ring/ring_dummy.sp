* Ring dummy output load

.subckt ring_dummy outp outn vss

* match the converters on stage 2 and the shadow
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ about 5 fF, converter input
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ about 5 fF, converter input

.ends ring_dummy
