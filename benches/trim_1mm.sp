* trim_1mm: reflected step through a 1 mm bond at every code
.param bond_mm=1
.include ../cells/faintpad.spice
.include reflect_sweep.inc
.end
