* trim_1mm: reflected step through a 1 mm bond at every code
.param bond_mm=1
.include ../cells/fp_macrowell.spice
xdut pad vterm ibias outp outn code0 code1 code2 vdd 0 fp_macrowell
.include reflect_sweep.inc
.end
