* fp_clamps: ESD clamps at the pad

.subckt fp_clamps pad vdd vss

* Four 4 um fingers each, drains on the two inner strips (0.38 um between gates)
* The NMOS sits in a closed P+ ring to vss and the PMOS in a closed N+ ring in N-well to vdd.
* No drain ballast: the kit's models have no snapback, so a ballast would add about 45 fF
* per clamp at the pad for a robustness we could not show. 16 um stays a secondary-size clamp.
XMn pad vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p pd=17.52u as=4.24p ps=26.12u
XMp pad vdd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p pd=17.52u as=4.24p ps=26.12u

.ends fp_clamps
