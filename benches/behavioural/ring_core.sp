* Behavioural ring core

* Each stage is a limiting transconductor into R||C, in differential voltage. The injection
* switch is a conductance across stage 4 while inj is high, so beta follows gsw.
.subckt ring_core inj b0 b1 b2 itune vbn dp dn cp cn gate vdd vss
.param cunit=0.1 cfix=0.130p rload=1.35k inom=1m ifull=60u span=0.17 gsw=1.5m

* band code and tail current
bband band vss v = {'(v(b0,vss) > 0.9 ? 1 : 0) + (v(b1,vss) > 0.9 ? 2 : 0) + (v(b2,vss) > 0.9 ? 4 : 0)'}
vhold hold vss 1.0
vsense hold itune 0
btail tail vss v = {'1 - span/2 + span*i(vsense)/ifull'}

* four stages, stage 1 crossed; a band unit scales the stage current and load together
bscale scale vss v = {'1 + cunit*(7 - v(band))'}
b1 vss x1 i = {'inom*v(tail)/v(scale)*tanh(v(x4)/0.5)'}
b2 vss x2 i = {'-inom*v(tail)/v(scale)*tanh(v(x1)/0.5)'}
b3 vss x3 i = {'-inom*v(tail)/v(scale)*tanh(v(x2)/0.5)'}
b4 vss x4 i = {'-inom*v(tail)/v(scale)*tanh(v(x3)/0.5)'}
bl1 x1 vss i = {'v(x1)*v(tail)/(rload*v(scale))'}
bl2 x2 vss i = {'v(x2)*v(tail)/(rload*v(scale))'}
bl3 x3 vss i = {'v(x3)*v(tail)/(rload*v(scale))'}
bl4 x4 vss i = {'v(x4)*v(tail)/(rload*v(scale))'}
c1 x1 vss {cfix}
c2 x2 vss {cfix}
c3 x3 vss {cfix}
c4 x4 vss {cfix}

* start-up kick, held through the DC solution so that no stage sits at its balance point
ikick vss x1 pwl(0 1m 10p 0)

* injection switch across stage 4, passed only in the half period that stage 2 marks
* A plain short pulls both crossings alike, so the ring could lock half a period off.
binj x4 vss i = {'gsw*v(x4)*(v(inj,vss) > 0.9 ? 1 : 0)*(v(x2) > 0 ? 1 : 0)'}

* outputs about the crossing, low level 0.45 V
* The stand-in has no shadow stage, so dp and dn carry stage 4 after injection.
bgate gate vss v = {'v(inj,vss)*(v(x2) > 0 ? 1 : 0)'}
bop dp vss v = {'(v(vdd,vss) + 0.45)/2 + v(x4)/2'}
bon dn vss v = {'(v(vdd,vss) + 0.45)/2 - v(x4)/2'}
bcp cp vss v = {'(v(vdd,vss) + 0.45)/2 + v(x2)/2'}
bcn cn vss v = {'(v(vdd,vss) + 0.45)/2 - v(x2)/2'}
bvbn vbn vss v = 0.6
.ends ring_core
