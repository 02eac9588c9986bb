* pad_cap: patterned pad against the solid reference pad and the kit's bondpad at 0.6 V
.include ../cells/fp_padwell.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* Pad with its plate and well floating behind their rhigh
Vpad pad 0 dc 0.6 ac 1
xpad pad vdd 0 fp_padwell

* Same pad with the plate and the well held at AC ground, so the junctions drop out
Vgnd padg 0 dc 0.6 ac 1
xgnd padg vdd vdd 0 0 fp_pad

Vref ref 0 dc 0.6 ac 1
xref ref 0 fp_refpad

Vkit kit 0 dc 0.6 ac 1
xkit kit 0 fp_kitpad

.control
ac lin 1 1.25g 1.25g
let omega = 2*pi*1.25e9
let pad_ff = -imag(i(vpad))/omega*1e15
let pad_grounded_ff = -imag(i(vgnd))/omega*1e15
let ref_ff = -imag(i(vref))/omega*1e15
let kit_pad_ff = -imag(i(vkit))/omega*1e15
let ratio = pad_ff/ref_ff
let pad_kit_ratio = pad_ff/kit_pad_ff
print ratio pad_ff pad_grounded_ff ref_ff kit_pad_ff pad_kit_ratio
.endc
.end
