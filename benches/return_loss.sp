* return_loss: trim for a 3 mm bond, then the return loss of the chosen code from DC to 1.25 GHz
.param bond_mm=3
.include ../cells/faintpad.spice
.include reflect_sweep.inc
.end
