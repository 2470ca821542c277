* Ring oscillator core

.subckt ring_core inj b0 b1 b2 itune vbn dp dn cp cn gate vdd vss

* controllers and tuning input
xbias vbn vlow vdd vss ring_bias
xswing vbn vtn vlow vpb vdd vss ring_swing
xtune itune vtn vdd vss ring_tune
xbandinv b0 b1 b2 n0 n1 n2 vdd vss ring_bandinv

* four stages, crossed at the return
xstage1 on op s1p s1n vpb vbn vtn vdd vss ring_cell
xstage2 s1p s1n cp cn vpb vbn vtn vdd vss ring_cell
xstage3 cp cn s3p s3n vpb vbn vtn vdd vss ring_cell
xstage4 s3p s3n op on vpb vbn vtn vdd vss ring_cell

* shadow of stage 4
* Driven by stage 3 beside stage 4 and loaded like it, but never shorted by the switch, so
* its crossing is stage 4's crossing before injection. It clocks the divider.
xshadow s3p s3n dp dn vpb vbn vtn vdd vss ring_cell

* band banks
xbank1 s1p s1n n0 n1 n2 vss ring_bank
xbank2 cp cn n0 n1 n2 vss ring_bank
xbank3 s3p s3n n0 n1 n2 vss ring_bank
xbank4 op on n0 n1 n2 vss ring_bank
xbank5 dp dn n0 n1 n2 vss ring_bank

* second delay-cell input on every stage
* Stage 3 drives stage 4 and the shadow, so stages 1, 2 and 4 carry a dummy input, and
* the shadow carries two, as stage 4 drives stage 1 and its own dummy.
xinput1 s1p s1n vdd vss ring_input_load
xinput2 cp cn vdd vss ring_input_load
xinput4 op on vdd vss ring_input_load
xinput5a dp dn vdd vss ring_input_load
xinput5b dp dn vdd vss ring_input_load

* converter loads
* cp/cn and dp/dn drive the output and divider converters outside, the others a dummy.
xdummy1 s1p s1n vss ring_dummy
xdummy3 s3p s3n vss ring_dummy
xdummy4 op on vss ring_dummy

* open the injection window while on is above op
* The comparator adds about a stage delay, so the window opens a little after the falling
* crossing of op and closes an eighth of a period after its rising crossing. A ring that
* lags the pulse by a third of a period is still pulled in, while the falling crossing and
* the peak that follows the rising crossing are out of reach of the switch.
xwindow4 on op vbn q4 vdd vss ring_window

* load the other stages alike
xwindowload1 s1p s1n vbn vdd vss ring_window_load
xwindowload2 cp cn vbn vdd vss ring_window_load
xwindowload3 s3p s3n vbn vdd vss ring_window_load
xwindowload5 dp dn vbn vdd vss ring_window_load

* gate the injection switch
xinject inj q4 op on gate vdd vss ring_inject

* load the shadow with an open copy of the switch
xinject5 vss vss dp dn gate5 vdd vss ring_inject

.ends ring_core
