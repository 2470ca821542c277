"""Deck pieces shared by the ring benches"""

# Each piece is a str.format template: doubled braces stay as ngspice expressions.

CONTROLS = """\
* supply and static controls
Vdd vdd 0 {{supply}}
Vb0 b0 0 {{supply*(band%2)}}
Vb1 b1 0 {{supply*(floor(band/2)%2)}}
Vb2 b2 0 {{supply*(floor(band/4)%2)}}
Vd0 d0 0 {{supply*(code%2)}}
Vd1 d1 0 {{supply*(floor(code/2)%2)}}
Vd2 d2 0 {{supply*(floor(code/4)%2)}}
Vd3 d3 0 {{supply*(floor(code/8)%2)}}
Vd4 d4 0 {{supply*(floor(code/16)%2)}}
Vd5 d5 0 {{supply*(floor(code/32)%2)}}
"""

RING = """\
* ring, fine-tuning DAC and the converters' input loads
* op and on here are the shadow's outputs (ring_core dp dn), stage 4 before injection.
xring inj b0 b1 b2 itune vbn op on cp cn gate vdd 0 ring_core
xidac d0 d1 d2 d3 d4 d5 vbn itune vdd 0 idac
XCp op 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCn on 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCcp cp 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCcn cn 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCgate gate 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

* kick the ring out of its balanced operating point
Ikick 0 cp pulse(0 200u 0.1n 20p 20p 200p 1)

.option method=trap noinit
.control
set num_threads=1
set filetype=binary
{runs}
quit
.endc
.end
"""
