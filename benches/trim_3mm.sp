* trim_3mm: reflected step through a 3 mm bond at every code
.param bond_mm=3
.include ../cells/fp_macrowell.spice
xdut pad vterm ibias outp outn code0 code1 code2 vdd 0 fp_macrowell
.include reflect_sweep.inc
.end
