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
* 1.08 kohm drops 0.27 V at balance. More would buy gain with the next stage's tail headroom at
* the slow corner and the headroom of its pair at ff with wcs passives, 1.08 V and 85 C.
XRp vdd outp vss rppd w=1u l=4.05u
XRn vdd outn vss rppd w=1u l=4.05u

* Input pair
XM1 outn gatep tail vss sg13_lv_nmos w=14.4u l=0.13u ng=8 ad=2.736p as=3.276p pd=17.44u ps=21.64u
XM2 outp gaten tail vss sg13_lv_nmos w=14.4u l=0.13u ng=8 ad=2.736p as=3.276p pd=17.44u ps=21.64u

* Input common mode
* 100 kohm each, so the pad sees little of the replica below. The kit's rhigh sets no vmax, so
* r3_cmc's default of 9.9e9 V bounds V(i2,c), the cm end against the body. Only ngspice's first
* direct Newton attempt at an operating point passes that bound on cm, whose only DC path is these
* two resistors, and that attempt fails and gives way to gmin stepping, so the warning is harmless.
XRcmp gatep cm vss rhigh w=0.5u l=34u
XRcmn gaten cm vss rhigh w=0.5u l=34u

* Tail reference
* Mref carries ibias below a copy of the pair at the same current density, so its drain sits at
* the tail's voltage over corners and over the pad swing. The PMOS closes the mirror one Vsg above
* that drain, which keeps the copy saturated at the fast corner, where the tail sits above the
* mirror's gate. Its current, a tenth of ibias, returns through the one-finger bleed diode, so the
* ratio is 50 tail fingers to the 10 fingers that carry ibias. The PMOS has its own well at ibias.
XMrep ibias cm ref vss sg13_lv_nmos w=5.4u l=0.13u ng=3 ad=1.296p as=1.296p pd=8.64u ps=8.64u
XMref ref bias_gate vss vss sg13_lv_nmos w=86.4u l=0.3u ng=9 ad=17.86p as=17.86p pd=99.72u ps=99.72u
XMshift bias_drive ref ibias ibias sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMbleed bias_drive bias_drive vss vss sg13_lv_nmos w=9.6u l=0.3u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u

* Loop compensation
* The mirror's loop closes through ibias and the bias node. It is broken between bias_drive and
* bias_gate, which every parent joins, so rx_loop can inject there on an extraction too. 1 pF from
* ibias to bias_drive gives 83 to 84 degrees of phase margin with 2 pF of bias line on the pin.
XCc ibias bias_drive cap_cmim w=30u l=22.55u

* Bias decoupling
* The pad moves the tail node, which reaches bias through the tail's drain overlap. 200 um^2 of
* gate holds bias still at the bit rate and saves about 1 fF of input capacitance.
XMcap vss bias_gate vss vss sg13_lv_nmos w=20u l=10u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* Tail, 5 x 100 uA
* Short, wide fingers keep the tail's Vdsat low at the slow corner with less drain area on the
* tail node than long ones, so the pad's Cgs stays bootstrapped.
XMt1 tail bias_gate vss vss sg13_lv_nmos w=96u l=0.3u ng=10 ad=18.24p as=21.12p pd=99.8u ps=119.6u
XMt2 tail bias_gate vss vss sg13_lv_nmos w=96u l=0.3u ng=10 ad=18.24p as=21.12p pd=99.8u ps=119.6u
XMt3 tail bias_gate vss vss sg13_lv_nmos w=96u l=0.3u ng=10 ad=18.24p as=21.12p pd=99.8u ps=119.6u
XMt4 tail bias_gate vss vss sg13_lv_nmos w=96u l=0.3u ng=10 ad=18.24p as=21.12p pd=99.8u ps=119.6u
XMt5 tail bias_gate vss vss sg13_lv_nmos w=96u l=0.3u ng=10 ad=18.24p as=21.12p pd=99.8u ps=119.6u

.ends fp_rx
