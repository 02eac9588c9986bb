* fp_kitpad: the kit's bondpad PCell at its defaults, with the same 60 um opening as fp_pad

* Metal3 to TopMetal2 as the PCell draws them. It holds no device, and its extraction gives the capacitance.
.subckt fp_kitpad pad vss
.ends fp_kitpad
