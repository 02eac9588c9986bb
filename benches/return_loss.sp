* return_loss: trim for a 3 mm bond, then the return loss of the chosen code from DC to 1.25 GHz
.param bond_mm=3
.include ../cells/fp_macrowell.spice
xdut pad vterm ibias outp outn code0 code1 code2 vdd 0 fp_macrowell
.include reflect_sweep.inc
.end
