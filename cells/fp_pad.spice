* fp_pad: low-capacitance bond pad, patterned metals over P+ in N-well

.subckt fp_pad pad nwell vdd vss plate

* P+ plate under the pad
XDplate plate nwell dpantenna w=64.2u l=64.2u

* Plate and well bias
* Both stay above 100 kohm at res bcs, so the plate and the well float at
* signal frequencies and their junctions add in series with the metal.
XRplate plate vss vss rhigh w=0.5u l=50u
XRwell nwell vdd vss rhigh w=0.5u l=50u

.ends fp_pad
