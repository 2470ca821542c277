* Ullic analog top

.subckt ullic ref_in ref early cnt hit clk_out b0 b1 b2 d0 d1 d2 d3 d4 d5 r0 r1 sync inj_en en t0 t1 t2 vdd vss

* reference path
xrefbuf ref_in ref vdd vss refbuf
xpulsegen ref win inj_en t0 t1 t2 gate pulse refd hit vdd vss pulsegen

* oscillator and fine tuning
xring pulse b0 b1 b2 itune vbn dp dn cp cn gate vdd vss ring_core
xidac d0 d1 d2 d3 d4 d5 vbn itune vdd vss idac

* output clock, from a stage that the switch does not short
xd2cout cp cn clk vdd vss d2c
xspine clk en clk_out vdd vss spine_buf

* feedback divider and detector, from the ring's phase before injection
xd2cdiv dp dn clkd vdd vss d2c
xdiv clkd r0 r1 sync div win vdd vss div678
xdiv2 div cnt vdd vss div2
xbbpd div refd early vdd vss bbpd

.ends ullic
