* Pulse generator and refd replica testbench
.include header.spice
.include cells.spice

.option method=trap
.csparam vh={vdd/2}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}

* power refbuf and pulsegen from their own sources
vsupply vdd 0 {vdd}
vblock vdd_block 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* drive the reference through 50 ohm with 200 ps edges
vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
rref ref_src ref_in 50
xrefbuf ref_in ref vdd_buffer 0 refbuf
xclock_load ref 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* drive the logic controls through 1 kohm with 50 ps edges
* win straddles the edges at 1, 11, 21 and 41 ns and is low at 31 ns. inj_en drops before 41 ns.
vwin win_src 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.9n {vdd} 1.95n 0
+ 10.6n 0 10.65n {vdd} 11.9n {vdd} 11.95n 0 20.6n 0 20.65n {vdd} 21.9n {vdd} 21.95n 0
+ 40.6n 0 40.65n {vdd} 41.9n {vdd} 41.95n 0)
rwin win_src win 1k
vinj inj_src 0 pwl(0 {vdd} 38n {vdd} 38.05n 0)
rinj inj_src inj_en 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 vdd 1k

* load pulse with a copy of the injection switch and refd with bbpd
xpulsegen ref win inj_en t0 t1 t2 0 pulse refd hit vdd_block 0 pulsegen
xswitch pulse_sd pulse pulse_sd 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
vswitch_sd pulse_sd 0 0
xbbpd div refd early vdd 0 bbpd

* sweep the trim on its own reference copy
vref_trim ref_trim_src 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
rref_trim ref_trim_src ref_trim_in 50
xrefbuf_trim ref_trim_in ref_trim vdd 0 refbuf
xtrim0 ref_trim vdd vdd 0 0 0 0 p0 refd0 hit0 vdd 0 pulsegen
xtrim1 ref_trim vdd vdd vdd 0 0 0 p1 refd1 hit1 vdd 0 pulsegen
xtrim2 ref_trim vdd vdd 0 vdd 0 0 p2 refd2 hit2 vdd 0 pulsegen
xtrim3 ref_trim vdd vdd vdd vdd 0 0 p3 refd3 hit3 vdd 0 pulsegen
xtrim4 ref_trim vdd vdd 0 0 vdd 0 p4 refd4 hit4 vdd 0 pulsegen
xtrim5 ref_trim vdd vdd vdd 0 vdd 0 p5 refd5 hit5 vdd 0 pulsegen
xtrim6 ref_trim vdd vdd 0 vdd vdd 0 p6 refd6 hit6 vdd 0 pulsegen
xtrim7 ref_trim vdd vdd vdd vdd vdd 0 p7 refd7 hit7 vdd 0 pulsegen

* make ring-like outputs for the d2c and div678 terms
vring_p ring_p_src 0 sin({(vdd+0.45)/2} {(vdd-0.45)/2} 800meg 0)
vring_n ring_n_src 0 sin({(vdd+0.45)/2} {-(vdd-0.45)/2} 800meg 0)
rring_p ring_p_src op 200
rring_n ring_n_src on 200
xring_wire_p op 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xring_wire_n on 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
ediff ring_diff 0 op on 1
xd2c op on clk vdd 0 d2c
xspine clk vdd clk_out vdd 0 spine_buf
xspine_load clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xdiv clk 0 vdd 0 div win_div vdd 0 div678
xdiv2 div cnt vdd 0 div2

.tran 1p 45n 0 2p

.control
echo "pulsegen_tb: transient to 45 ns"
run

* measure ref and pulse at the windowed edge near 21 ns
meas tran t_ref when v(ref)=vh rise=1 td=20n
meas tran t_pulse_rise when v(pulse)=vh rise=1 td=20n
meas tran t_pulse_fall when v(pulse)=vh fall=1 td=20n
meas tran t_refd when v(refd)=vh rise=1 td=20n
meas tran pulse_rise_time trig v(pulse) val=vlo rise=1 td=20n targ v(pulse) val=vhi rise=1 td=20n
meas tran pulse_fall_time trig v(pulse) val=vhi fall=1 td=20n targ v(pulse) val=vlo fall=1 td=20n
meas tran pulse_peak max v(pulse) from=20n to=23n
meas tran blocked_win max v(pulse) from=30n to=33n
meas tran blocked_inj max v(pulse) from=40n to=43n

* measure the d2c delay from the crossing at 20 ns to the next clk rise
meas tran t_cross when v(ring_diff)=0 rise=1 td=19.9n
meas tran t_clk when v(clk)=vh rise=1 td=20n

* measure the div678 delay back to the clk rise that made it
meas tran t_div when v(div)=vh rise=1 td=20n
let t_look = t_div - 0.8n
meas tran t_div_clk when v(clk)=vh rise=1 td=$&t_look

* measure the trim sweep at the edge near 21 ns
meas tran t_trim_ref when v(ref_trim)=vh rise=1 td=20n
meas tran t_code0 when v(refd0)=vh rise=1 td=20n
meas tran t_code1 when v(refd1)=vh rise=1 td=20n
meas tran t_code2 when v(refd2)=vh rise=1 td=20n
meas tran t_code3 when v(refd3)=vh rise=1 td=20n
meas tran t_code4 when v(refd4)=vh rise=1 td=20n
meas tran t_code5 when v(refd5)=vh rise=1 td=20n
meas tran t_code6 when v(refd6)=vh rise=1 td=20n
meas tran t_code7 when v(refd7)=vh rise=1 td=20n

* measure refbuf edges and delay at the same edge
meas tran t_ref_in when v(ref_in)=vh rise=1 td=20n
meas tran ref_rise_time trig v(ref) val=vlo rise=1 td=20n targ v(ref) val=vhi rise=1 td=20n
meas tran ref_fall_time trig v(ref) val=vhi fall=1 td=25n targ v(ref) val=vlo fall=1 td=25n

* average the power over two pulsed periods
meas tran i_block avg i(vblock) from=10n to=30n
meas tran i_buffer avg i(vbuffer) from=10n to=30n
meas tran v_block avg v(vdd_block) from=10n to=30n

* report in ps, mW and V
let ps = 1e12
let pulse_width_ps = (t_pulse_fall - t_pulse_rise) * ps
let pulse_centre_ps = ((t_pulse_rise + t_pulse_fall) / 2 - t_ref) * ps
let pulse_rise_ps = pulse_rise_time * ps
let pulse_fall_ps = pulse_fall_time * ps
let d2c_delay_ps = (t_clk - t_cross) * ps
let div_delay_ps = (t_div - t_div_clk) * ps
let refd_delay_ps = (t_refd - t_ref) * ps
let refd_target_ps = pulse_centre_ps + d2c_delay_ps + div_delay_ps
let refd_error_ps = refd_delay_ps - refd_target_ps
let steps = vector(7)
let steps[0] = t_code1 - t_code0
let steps[1] = t_code2 - t_code1
let steps[2] = t_code3 - t_code2
let steps[3] = t_code4 - t_code3
let steps[4] = t_code5 - t_code4
let steps[5] = t_code6 - t_code5
let steps[6] = t_code7 - t_code6
let trim_step_ps = (t_code7 - t_code0) / 7 * ps
let trim_step_min_ps = vecmin(steps) * ps
let trim_step_max_ps = vecmax(steps) * ps
let trim_mid_ps = (t_code4 - t_trim_ref) * ps
let refbuf_delay_ps = (t_ref - t_ref_in) * ps
let ref_rise_ps = ref_rise_time * ps
let ref_fall_ps = ref_fall_time * ps
let pulsegen_power_mw = -i_block * v_block * 1e3
let refbuf_power_mw = -i_buffer * v_block * 1e3
let pulse_peak_v = pulse_peak
let blocked_win_v = blocked_win
let blocked_inj_v = blocked_inj
print pulse_width_ps pulse_centre_ps pulse_rise_ps pulse_fall_ps pulse_peak_v blocked_win_v blocked_inj_v
print d2c_delay_ps div_delay_ps refd_delay_ps refd_target_ps refd_error_ps
print trim_step_ps trim_step_min_ps trim_step_max_ps trim_mid_ps
print refbuf_delay_ps ref_rise_ps ref_fall_ps refbuf_power_mw pulsegen_power_mw
.endc
.end
