faintpad_pair link_unequal: the alternating pattern through 1 mm on pad_p and 3 mm on pad_n, each pad at its own code

* Codes 000 and 101 are those the trim picks at tt for 1 and 3 mm, as the single link holds 101 for 3 mm
.param prbs=0
.param nbits=24
.param njudged=16
.param bond_p_mm=1 bond_n_mm=3
.param load_p=0 load_n=5
.param skew=0
.param common_step=0
.include ../cells/fp_pairwell.spice
.include pair_link.inc

.end
