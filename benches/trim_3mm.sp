* trim_3mm: reflected step through a 3 mm bond at every code
.param bond_mm=3
.include ../cells/faintpad.spice
.include reflect_sweep.inc
.end
