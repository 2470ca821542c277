* Behavioural pulse generator

* hit samples win here, not the ring's gate flag.
* refd's delay stands for the pulse centre plus the behavioural d2c and divider delays.
.subckt pulsegen ref win inj_en t0 t1 t2 gate pulse refd hit vdd vss
.param width=200p refd_delay=455p
ain [ref win inj_en] [dref dwin den] slicer
adelay dref dref_late late
ainv dref_late dref_late_n inverter
aand [dref dref_late_n dwin den] dpulse and4
aout [dpulse] [pulse] driver
arefd dref drefd refd_line
aout2 [drefd] [refd] driver
ahit dwin dref null null dhit null hit_flop
aout3 [dhit] [hit] driver
.model slicer adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model late d_buffer(rise_delay={width} fall_delay={width})
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and4 d_and(rise_delay=10p fall_delay=10p)
.model refd_line d_buffer(rise_delay={refd_delay} fall_delay={refd_delay})
.model hit_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends pulsegen
