faintpad_pair link: 2.5 Gb/s alternating pattern in antiphase through 3 mm bonds, codes loaded by fp_pair_loader

.param prbs=0
.param nbits=24
.param njudged=16
.param bond_p_mm=3 bond_n_mm=3
.param load_p=5 load_n=5
.param skew=0
.param common_step=0
.include ../cells/fp_pairwell.spice
.include pair_link.inc

.end
