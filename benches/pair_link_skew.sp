faintpad_pair link_skew: the alternating pattern with pad_n's source 20 ps after pad_p's

.param prbs=0
.param nbits=24
.param njudged=16
.param bond_p_mm=3 bond_n_mm=3
.param load_p=5 load_n=5
.param skew=20p
.param common_step=0
.include ../cells/fp_pairwell.spice
.include pair_link.inc

.end
