faintpad_pair common_mode: the alternating pattern with a 100 mV common-mode step on both pads, up and back during the judged bits

.param prbs=0
.param nbits=24
.param njudged=16
.param bond_p_mm=3 bond_n_mm=3
.param load_p=5 load_n=5
.param skew=0
.param common_step=0.1
.include ../cells/fp_pairwell.spice
.include pair_link.inc

.end
