* ring_core and idac free-running at band 4, DAC code 32
.include header.spice
.include cells.spice

* supply and static controls
Vdd vdd 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 {vdd}
Vinj inj 0 0

* ring, DAC and the converters' input loads
xring inj b0 b1 b2 itune vbn op on cp cn gate vdd 0 ring_core
xidac d0 d1 d2 d3 d4 d5 vbn itune vdd 0 idac
XCp op 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCn on 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCcp cp 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCcn cn 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

* kick the ring out of its balanced operating point
Ikick 0 cp pulse(0 200u 0.1n 20p 20p 200p 1)

.option method=trap noinit
.control
set num_threads=1
op
print v(vbn) v(itune) i(vdd)
tran 10p 30n 0 12p
let diff = v(op) - v(on)
meas tran first when diff=0 rise=12
meas tran last when diff=0 rise=20
let freq_mhz = 8 / (last - first) / 1e6
print freq_mhz
meas tran supply_ma avg i(vdd) from=15n to=30n
.endc
.end
