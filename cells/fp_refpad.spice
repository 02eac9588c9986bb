* fp_refpad: solid full-stack reference pad

* Metal1 to TopMetal2 are solid plates, so only Metal1 faces the substrate.
* The pad holds no device, and its extraction gives the capacitance.
.subckt fp_refpad pad vss
.ends fp_refpad
