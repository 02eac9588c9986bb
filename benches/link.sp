faintpad link: 2.5 Gb/s alternating pattern through a 3 mm bond, code loaded by fp_loader

.param prbs=0
.param nbits=40
.param njudged=32
.include ../cells/fp_macrowell.spice
.include link.inc

.end
