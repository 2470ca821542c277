* Detector offset
.param skew=0 before=-300p

* The first pair of rising edges leaves the detector holding the decision set by before,
* and the pair at 3 ns is the one judged. div is shifted by skew against refd. The odd
* start time keeps the source's corners off round times, where a corner 25 ps from
* another stopped the run with a time step too small.

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* sources through 50 ohm, 100 ps edges
vdivsource divsource vss pwl(0 0 {0.5n+before} 0 {0.6n+before} {vdd} 2n {vdd} 2.1n 0
+ {3.0137n+skew} 0 {3.1137n+skew} {vdd} 6n {vdd})
vrefsource refsource vss pwl(0 0 0.5n 0 0.6n {vdd} 2n {vdd} 2.1n 0 3.0137n 0 3.1137n {vdd} 6n {vdd})
rdivsource divsource divin 50
rrefsource refsource refin 50

* stand-in for the divider's last dynamic node, precharge and two-high discharge
XMDA divgate divin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as div678 M55, the precharge of y3
XMDB divgate divin divgate1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as div678 M56
XMDC divgate1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as div678 M57, gate held on
XMRA refgate refin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDA
XMRB refgate refin refgate1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMDB
XMRC refgate1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMDC

* output stage of div678, copied by pulsegen for refd
XMDD div divgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ div678 M58, pulsegen M57
XMDE div divgate div1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div678 M60, pulsegen M58
XMDF div1 vdd div2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div678 M59, gate held on
XMDG div2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div678 M61, gate held on
XMRD refd refgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMDD
XMRE refd refgate refd1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDE
XMRF refd1 vdd refd2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDF
XMRG refd2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDG

* other gates and wire on div and refd, as pulsegen's dummy stands for them
XMDH divload div vss vss sky130_fd_pr__nfet_01v8 w=2.62 l=0.15 ad=0.76 as=0.76 pd=5.8 ps=5.8 $ pulsegen M61
XMDI divload div vdd vdd sky130_fd_pr__pfet_01v8 w=5.34 l=0.15 ad=1.55 as=1.55 pd=11.36 ps=11.36 $ pulsegen M62
XMRH refload refd vss vss sky130_fd_pr__nfet_01v8 w=2.62 l=0.15 ad=0.76 as=0.76 pd=5.8 ps=5.8 $ as XMDH
XMRI refload refd vdd vdd sky130_fd_pr__pfet_01v8 w=5.34 l=0.15 ad=1.55 as=1.55 pd=11.36 ps=11.36 $ as XMDI
XCD div vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ div678 wire load on div
XCR refd vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ pulsegen wire load on refd

* detector, loaded by a logic input of the size of the library's inv_1
Xdut div refd early vdd vss bbpd
XMLA earlyload early vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82 $ inv_1 nmos
XMLB earlyload early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52 $ inv_1 pmos

.option method=trap reltol=1e-4
.tran 1p 6n 0 5p

.control
set num_threads=1
set noaskquit

* Each run makes a new plot, so the search keeps its state in the constant plot and
* every run's plot is destroyed once its decision is read.
let range = 200e-12
let steps = 12
let inside = 1
let side = 0
while side < 2
  let low = -range
  let high = range
  let before = -300e-12 + 600e-12*side
  let step = 0

  * Bisect the flip point after an early, then after a late decision
  while step < steps
    let middle = (low + high)/2
    alterparam skew = $&middle
    alterparam before = $&before
    reset
    run
    let final = v(early)[length(v(early))-1]/v(vdd)[0]
    let half = v(vdd)[0]/2
    meas tran tdiv when v(div)=$&half rise=2
    meas tran tref when v(refd)=$&half rise=2
    let pins = tdiv - tref - middle
    set final = $&final
    set pins = $&pins
    destroy all
    if $final > 0.5
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end

  * Refer the flip point to the skew at the pins
  let flip = (low + high)/2 + $pins
  if abs(middle) > range*0.99
    let inside = 0
  end
  if side = 0
    let flip_early = flip
    echo "after an early decision, early flips at a skew of $&flip s"
  else
    let flip_late = flip
    echo "after a late decision, early flips at a skew of $&flip s"
  end
  let side = side + 1
end

* Report the mean flip point
if inside
  let offset = (flip_early + flip_late)/2*1e12
  let hysteresis = abs(flip_early - flip_late)*1e12
  let magnitude = abs(offset)
  echo "signed offset $&offset ps, hysteresis $&hysteresis ps"
  echo "offset_ps = $&magnitude"
else
  echo "no flip within the search range, so no offset is reported"
end
.endc
.end
