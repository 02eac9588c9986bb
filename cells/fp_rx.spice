* fp_rx: CML receiver, pad against vterm

.subckt fp_rx inp inn outp outn ibias vdd vss bias_drive bias_gate

* Secondary protection
* 50 ohm and a grounded-gate NMOS in front of each gate. inn gets the same, because without power
* the vterm net follows the pad through the 50 ohm termination. The kit's models have no snapback,
* so no HBM or CDM rating follows from simulation.
XRinp inp gatep vss rppd w=4u l=0.5u
XMinp gatep vss vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XRinn inn gaten vss rppd w=4u l=0.5u
XMinn gaten vss vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* Loads
* 1.07 kohm drops 0.27 V at balance, so the next stage's tail keeps its headroom at the slow corner
XRp vdd outp vss rppd w=1u l=4u
XRn vdd outn vss rppd w=1u l=4u

* Input pair
XM1 outn gatep tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
XM2 outp gaten tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* Input common mode
* 100 kohm each, so the pad sees little of the replica below
XRcmp gatep cm vss rhigh w=0.5u l=34u
XRcmn gaten cm vss rhigh w=0.5u l=34u

* Tail reference
* Mref carries ibias below a copy of the pair at the same current density, so its drain sits at
* the tail's voltage over corners and over the pad swing. The PMOS closes the mirror one Vsg above
* that drain, which keeps the copy saturated at the fast corner, where the tail sits above the
* mirror's gate. Its current, a tenth of ibias, returns through the one-finger bleed diode, so the
* ratio is 50 tail fingers to the 10 fingers that carry ibias. The PMOS has its own well at ibias.
XMrep ibias cm ref vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
XMref ref bias_gate vss vss sg13_lv_nmos w=57.6u l=0.5u ng=9 ad=11.9p as=11.9p pd=67.72u ps=67.72u
XMshift bias_drive ref ibias ibias sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMbleed bias_drive bias_drive vss vss sg13_lv_nmos w=6.4u l=0.5u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u

* Loop compensation
* The mirror closes through two nodes, ibias and bias. 1 pF between them keeps the overshoot of an
* ibias step under 15 % at every corner with 2 pF of bias line on the pin, and under 5 % with 0.5 pF.
XCc ibias bias_drive cap_cmim w=26u l=26u

* Bias decoupling
* The pad moves the tail node, which reaches bias through the tail's drain overlap. 200 um^2 of
* gate holds bias still at the bit rate and saves about 1 fF of input capacitance.
XMcap vss bias_gate vss vss sg13_lv_nmos w=20u l=10u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* Tail, 5 x 100 uA
XMt1 tail bias_gate vss vss sg13_lv_nmos w=64u l=0.5u ng=10 ad=12.16p as=14.08p pd=67.8u ps=81.2u
XMt2 tail bias_gate vss vss sg13_lv_nmos w=64u l=0.5u ng=10 ad=12.16p as=14.08p pd=67.8u ps=81.2u
XMt3 tail bias_gate vss vss sg13_lv_nmos w=64u l=0.5u ng=10 ad=12.16p as=14.08p pd=67.8u ps=81.2u
XMt4 tail bias_gate vss vss sg13_lv_nmos w=64u l=0.5u ng=10 ad=12.16p as=14.08p pd=67.8u ps=81.2u
XMt5 tail bias_gate vss vss sg13_lv_nmos w=64u l=0.5u ng=10 ad=12.16p as=14.08p pd=67.8u ps=81.2u

.ends fp_rx
