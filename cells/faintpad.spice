* faintpad: the drawn macro, pad core and receiver
* The N-well under the pad is a port, because its junction to the substrate is added in fp_macrowell.

.subckt faintpad pad vterm ibias outp outn code0 code1 code2 vdd vss nwell
xcore pad vterm code0 code1 code2 vdd vss nwell fp_core

* The receiver's tail-bias loop is closed here, on the strap beside its right edge
xrx pad vterm outp outn ibias vdd vss bias bias fp_rx
.ends faintpad
