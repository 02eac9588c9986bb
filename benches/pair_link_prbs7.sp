faintpad_pair link_prbs7: 2.5 Gb/s PRBS7 in antiphase through 3 mm bonds, codes loaded by fp_pair_loader

* Eight bits from all ones settle the receiver, then one whole period is judged
.param prbs=7
.param nbits=135
.param njudged=127
.param bond_p_mm=3 bond_n_mm=3
.param load_p=5 load_n=5
.param skew=0
.param common_step=0
.include ../cells/fp_pairwell.spice
.include pair_link.inc

.end
