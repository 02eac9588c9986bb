* faintpad: pad core and CML receiver
* fp_rx is included here because it is not drawn, so a configuration of drawn cells does not list it.
.include fp_corewell.spice
.include fp_rx.spice

.subckt faintpad pad vterm ibias outp outn code0 code1 code2 vdd vss
xcore pad vterm code0 code1 code2 vdd vss fp_corewell
xrx pad vterm outp outn ibias vdd vss rx_bias rx_bias fp_rx
.ends faintpad
