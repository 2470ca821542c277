Ullic control logic in d_cosim, smoke test

* cosim_smoke.sh compiles rtl/ullic_ctrl_cosim.sv with START_TRACKING=1 and
* FIRST_GEAR=1 into ullic_ctrl_cosim.vvp in the folder that ngspice runs in.

.param vdd=1.8

* Supply for the tie-offs
Vdd vdd 0 {vdd}

* Reference, 100 MHz, rising edges at 5 ns + k x 10 ns
Vref ref 0 PULSE(0 {vdd} 4.9n 200p 200p 4.8n 10n)

* Reset, released at 20 ns
Vrst rst_n 0 PWL(0 0 20n 0 20.2n {vdd})

* Divided ring clock, one edge in every reference period
* Put cnt's edges 0.3 ns after ref's rising edges, where the transistor loop has them.
* The logic samples its count on ref's falling edge, and an edge placed on that edge
* races the sample and leaves the lock count one off.
Vcnt cnt 0 PULSE(0 {vdd} 5.2n 200p 200p 9.8n 20n)

* Window flag, high after each period that injects
* Low before the first pulse and through the retry's seek, when no pulse is passed,
* with the edge at 3605 ns as the missed hit in lock
Vhit hit 0 PWL(0 0 70n 0 70.1n {vdd} 3600n {vdd} 3600.1n 0 3720n 0 3720.1n {vdd})

* Detector output, changed between reference edges
* High to 500 ns, low to 800 ns, toggling each period to 1000 ns, high to 3690 ns,
* then low, so that the retry's seek finds its turn from early to late
Vearly early 0 PWL(
+ 0n 1.8  500n 1.8  500.1n 0  800n 0  800.1n 1.8  810n 1.8
+ 810.1n 0  820n 0  820.1n 1.8  830n 1.8  830.1n 0  840n 0
+ 840.1n 1.8  850n 1.8  850.1n 0  860n 0  860.1n 1.8  870n 1.8
+ 870.1n 0  880n 0  880.1n 1.8  890n 1.8  890.1n 0  900n 0
+ 900.1n 1.8  910n 1.8  910.1n 0  920n 0  920.1n 1.8  930n 1.8
+ 930.1n 0  940n 0  940.1n 1.8  950n 1.8  950.1n 0  960n 0
+ 960.1n 1.8  970n 1.8  970.1n 0  980n 0  980.1n 1.8  990n 1.8
+ 990.1n 0  1000n 0  1000.1n 1.8  3690n 1.8  3690.1n 0 )

* Register address
* Fraction (B) to 1040 ns, tracking (D) to 1080 ns, fraction to 1200 ns,
* trim (3) to 1300 ns, status (8) to 3560 ns, fraction to 3720 ns, then status
Va3 a3 0 PWL(0 {vdd} 1200n {vdd} 1200.1n 0 1300n 0 1300.1n {vdd})
Va2 a2 0 PWL(0 0 1040n 0 1040.1n {vdd} 1080n {vdd} 1080.1n 0)
Va1 a1 0 PWL(0 {vdd} 1040n {vdd} 1040.1n 0 1080n 0 1080.1n {vdd} 1300n {vdd} 1300.1n 0
+ 3560n 0 3560.1n {vdd} 3720n {vdd} 3720.1n 0)
Va0 a0 0 PWL(0 {vdd} 1300n {vdd} 1300.1n 0 3560n 0 3560.1n {vdd} 3720n {vdd} 3720.1n 0)

* Bus write of 3'b011 to the trim register at the 1245 ns edge
Vwe we 0 PWL(0 0 1240n 0 1240.1n {vdd} 1250n {vdd} 1250.1n 0)

* Bring the inputs into the logic
* A single threshold keeps the bridges from passing an unknown state, which
* Icarus would take as an extra clock edge.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Ain [ref rst_n early cnt hit we a3 a2 a1 a0]
+ [clk_logic rst_n_logic early_logic cnt_logic hit_logic we_logic
+  a3_logic a2_logic a1_logic a0_logic] to_logic
Awdata [0 0 0 0 0 0 vdd vdd]
+ [w7_logic w6_logic w5_logic w4_logic w3_logic w2_logic w1_logic w0_logic] to_logic

* Run the logic
* The wrapper takes one vector each way, and its first node is the most significant bit.
.model control d_cosim simulation="ivlng" sim_args=["ullic_ctrl_cosim.vvp"] delay=100p
Acontrol
+ [clk_logic rst_n_logic early_logic cnt_logic hit_logic we_logic
+  a3_logic a2_logic a1_logic a0_logic
+  w7_logic w6_logic w5_logic w4_logic w3_logic w2_logic w1_logic w0_logic]
+ [inj_en_logic sync_logic r1_logic r0_logic b2_logic b1_logic b0_logic
+  d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic
+  en_logic t2_logic t1_logic t0_logic
+  rd7_logic rd6_logic rd5_logic rd4_logic rd3_logic rd2_logic rd1_logic rd0_logic]
+ control

* Bring the outputs back to analog nodes
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Aout
+ [inj_en_logic sync_logic r1_logic r0_logic b2_logic b1_logic b0_logic
+  d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic
+  en_logic t2_logic t1_logic t0_logic
+  rd7_logic rd6_logic rd5_logic rd4_logic rd3_logic rd2_logic rd1_logic rd0_logic]
+ [inj_en sync r1 r0 b2 b1 b0 d5 d4 d3 d2 d1 d0 en t2 t1 t0
+  rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0] to_analog

* Code and read data as numbers, for the measurements only
Bcode code 0 V = (32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / {vdd}
Brdata rdata 0 V = (128*v(rd7) + 64*v(rd6) + 32*v(rd5) + 16*v(rd4)
+ + 8*v(rd3) + 4*v(rd2) + 2*v(rd1) + v(rd0)) / {vdd}

.control
set num_threads=1
let passes = 0

echo "smoke: running the transient to 3.8 us"
tran 10p 3.8u 0 50p

* Preset every measure, because a failed measure keeps its old value
let sync_rise = -1
let sync_fall = -1
let sync_second = -1
let inj_rise = -1
let en_rise = -1
let en_fall = -1
let inj_fall = -1
let sync_third = -1
let inj_found = -1
let sync_quiet = 1.8
let inj_seek = 1.8
let sync_after = 1.8

* Count passes rather than failures, so a missing vector cannot pass
echo "smoke: checking presets in reset"
meas tran reset_b2 find v(b2) at=10n
meas tran reset_b0 find v(b0) at=10n
meas tran reset_d5 find v(d5) at=10n
meas tran reset_d0 find v(d0) at=10n
meas tran reset_t2 find v(t2) at=10n
meas tran reset_r1 find v(r1) at=10n
meas tran reset_r0 find v(r0) at=10n
meas tran reset_en find v(en) at=10n
meas tran reset_inj find v(inj_en) at=10n
if reset_b2 gt 1.7 and reset_b0 lt 0.1 and reset_d5 gt 1.7 and reset_d0 lt 0.1
  let passes = passes + 1
else
  echo "smoke FAIL: band or code is not at its preset in reset"
end
if reset_t2 gt 1.7 and reset_r1 gt 1.7 and reset_r0 lt 0.1 and reset_en lt 0.1 and reset_inj lt 0.1
  let passes = passes + 1
else
  echo "smoke FAIL: trim, ratio, en or inj_en is not at its reset value"
end

echo "smoke: checking the sync pulse and inj_en"
meas tran sync_rise when v(sync)=0.9 rise=1
meas tran sync_fall when v(sync)=0.9 fall=1
meas tran inj_rise when v(inj_en)=0.9 rise=1
let sync_width = sync_fall - sync_rise
let inj_lag = inj_rise - sync_fall
print sync_rise sync_width inj_lag
if sync_rise gt 40n and sync_rise lt 50n and abs(sync_width - 10n) lt 0.2n
  let passes = passes + 1
else
  echo "smoke FAIL: sync is not high for exactly one period after reset"
end
if inj_rise gt 0 and abs(inj_lag) lt 0.2n
  let passes = passes + 1
else
  echo "smoke FAIL: inj_en does not rise as sync falls"
end

* The fraction register moves by 16 a period at the 1/16 LSB gear
echo "smoke: checking the integrator at the first gear"
meas tran fraction_a find v(rdata) at=150n
meas tran fraction_b find v(rdata) at=250n
meas tran fraction_c find v(rdata) at=600n
meas tran fraction_d find v(rdata) at=700n
let fall_first = fraction_a - fraction_b
if fall_first lt 0
  let fall_first = fall_first + 256
end
let rise_first = fraction_d - fraction_c
if rise_first lt 0
  let rise_first = rise_first + 256
end
print fraction_a fraction_b fall_first fraction_c fraction_d rise_first
if abs(fall_first - 160) lt 0.5
  let passes = passes + 1
else
  echo "smoke FAIL: the accumulator does not fall by 1/16 LSB a period while early is high"
end
if abs(rise_first - 160) lt 0.5
  let passes = passes + 1
else
  echo "smoke FAIL: the accumulator does not rise by 1/16 LSB a period while early is low"
end

* Average the dithered code over windows of 15 and 14 periods
* The sigma-delta's end terms leave each average within 2/15 LSB of the ramp's.
echo "smoke: checking that the code outputs follow early"
meas tran code_a avg v(code) from=100n to=250n
meas tran code_b avg v(code) from=350n to=500n
meas tran code_c avg v(code) from=520n to=660n
meas tran code_d avg v(code) from=660n to=800n
let code_fall = code_b - code_a
let code_rise = code_d - code_c
print code_a code_b code_fall code_c code_d code_rise
if abs(code_fall + 1.5625) lt 0.3
  let passes = passes + 1
else
  echo "smoke FAIL: the code does not fall by 1/16 LSB a period while early is high"
end
if abs(code_rise - 0.875) lt 0.3
  let passes = passes + 1
else
  echo "smoke FAIL: the code does not rise by 1/16 LSB a period while early is low"
end

* Four toggles at each gear reach 1/256 LSB, and one more marks the fine toggle
echo "smoke: checking the gear shifts"
meas tran tracking find v(rdata) at=1070n
meas tran fraction_e find v(rdata) at=1090n
meas tran fraction_f find v(rdata) at=1190n
let fall_fine = fraction_e - fraction_f
if fall_fine lt 0
  let fall_fine = fall_fine + 256
end
print tracking fraction_e fraction_f fall_fine
if abs(tracking - 19) lt 0.5
  let passes = passes + 1
else
  echo "smoke FAIL: the tracking register does not read gear 3 with the fine toggle"
end
if abs(fall_fine - 10) lt 0.5
  let passes = passes + 1
else
  echo "smoke FAIL: the accumulator does not fall by 1/256 LSB a period at the fine gear"
end

echo "smoke: checking a bus write"
meas tran trim_t2 find v(t2) at=1280n
meas tran trim_t1 find v(t1) at=1280n
meas tran trim_t0 find v(t0) at=1280n
meas tran trim_read find v(rdata) at=1280n
print trim_read
if trim_t2 lt 0.1 and trim_t1 gt 1.7 and trim_t0 gt 1.7 and abs(trim_read - 3) lt 0.5
  let passes = passes + 1
else
  echo "smoke FAIL: the trim register did not take the bus write"
end

* The lock window opens at the 895 ns edge and passes 256 periods later
echo "smoke: checking lock and the output gate"
meas tran status_acquire find v(rdata) at=1400n
meas tran en_early max v(en) from=20n to=3400n
meas tran en_rise when v(en)=0.9 rise=1
meas tran status_lock find v(rdata) at=3550n
print status_acquire en_early en_rise status_lock
if abs(status_acquire - 80) lt 0.5 and en_early lt 0.1
  let passes = passes + 1
else
  echo "smoke FAIL: the logic is not in acquisition with en low before its lock window ends"
end
if en_rise gt 3460n and en_rise lt 3470n and abs(status_lock - 97) lt 0.5
  let passes = passes + 1
else
  echo "smoke FAIL: lock and en do not rise one period after the 256-period window"
end

* A missed hit clears lock at once and retries from the held codes
* The retry seeks with injection off, syncing at once and every fourth period, and
* injects again one period after it samples the detector's turn to late.
echo "smoke: checking a missed hit"
meas tran en_fall when v(en)=0.9 fall=1
meas tran inj_fall when v(inj_en)=0.9 fall=1
meas tran sync_second when v(sync)=0.9 rise=2
meas tran sync_third when v(sync)=0.9 rise=3
meas tran sync_quiet max v(sync) from=3650n to=3670n
meas tran inj_seek max v(inj_en) from=3630n to=3700n
meas tran inj_found when v(inj_en)=0.9 rise=2
meas tran sync_after max v(sync) from=3690n to=3800n
print en_fall inj_fall sync_second sync_third sync_quiet inj_seek inj_found sync_after
let gate_closed = en_fall gt 3610n and en_fall lt 3620n and inj_fall gt 3620n and inj_fall lt 3630n
let seek_synced = sync_second gt 3620n and sync_second lt 3630n and sync_third gt 3670n and sync_third lt 3680n and sync_quiet lt 0.1 and sync_after lt 0.1
let seek_injected = inj_seek lt 0.1 and inj_found gt 3700n and inj_found lt 3710n
if gate_closed and seek_synced and seek_injected
  let passes = passes + 1
else
  echo "smoke FAIL: en does not close, or the retry does not seek with inj_en low and sync every fourth period until the turn"
end

* The value falls by 1/256 LSB a period in lock, so the retry holds it the margin
* (64, a quarter LSB) and two steps below the one read at 3600 ns.
meas tran fraction_lock find v(rdata) at=3600n
meas tran fraction_seek find v(rdata) at=3650n
meas tran fraction_held find v(rdata) at=3700n
meas tran status_lost find v(rdata) at=3750n
let retreat = fraction_lock - fraction_seek
if retreat lt 0
  let retreat = retreat + 256
end
print fraction_lock fraction_seek fraction_held retreat status_lost
if abs(status_lost - 90) lt 0.5 and abs(retreat - 66) lt 0.5 and abs(fraction_held - fraction_seek) lt 0.5
  let passes = passes + 1
else
  echo "smoke FAIL: the status does not read lost, retry and acquisition, or the retry does not hold the value a margin below"
end

print passes
if passes eq 15
  echo "cosim smoke PASS"
  quit 0
end
echo "cosim smoke FAIL"
quit 1
.endc

.end
