* faintpad_pair: two pad cores mirrored about one receiver that compares pad_p with pad_n
* Each core's N-well is a port, because its junction to the substrate is added in fp_pairwell.

.subckt faintpad_pair pad_p pad_n vterm ibias outp outn code_p0 code_p1 code_p2 code_n0 code_n1 code_n2
+ vdd vss nwell_p nwell_n
xcore_p pad_p vterm code_p0 code_p1 code_p2 vdd vss nwell_p fp_core
xcore_n pad_n vterm code_n0 code_n1 code_n2 vdd vss nwell_n fp_core

* The receiver's tail-bias loop is closed in the top, as in faintpad
xrx pad_p pad_n outp outn ibias vdd vss bias bias fp_rx
.ends faintpad_pair
