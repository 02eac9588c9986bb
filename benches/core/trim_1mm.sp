* trim_1mm: reflected step through a 1 mm bond at every code, core and receiver placed as separate drawn cells
.param bond_mm=1
.include ../../cells/fp_corewell.spice
xcore pad vterm code0 code1 code2 vdd 0 fp_corewell
xrx pad vterm outp outn ibias vdd 0 bias bias fp_rx
.include ../reflect_sweep.inc
.end
