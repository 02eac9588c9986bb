* return_loss: trim for a 3 mm bond, then the return loss of the chosen code from DC to 1.25 GHz, core and receiver placed as separate drawn cells
.param bond_mm=3
.include ../../cells/fp_corewell.spice
xcore pad vterm code0 code1 code2 vdd 0 fp_corewell
xrx pad vterm outp outn ibias vdd 0 bias bias fp_rx
.include ../reflect_sweep.inc
.end
