* model topology of ideal elements with a voltage-dependent shunt capacitor, the reference for the channel model
.param vterm=1.0 rterm=53 lbond=3n rbond=1.178 rshunt=3 t_launch=200p

Vsrc src 0 PWL(0 {vterm-0.2} {t_launch} {vterm-0.2} {t_launch+250p} {vterm+0.2})
Rsrc src in 50
Tline in 0 far 0 Z0=50 TD=1n
Lbond far bond {lbond}
Rbond bond pad {rbond}

* The ramp's corners reach the far end after one delay and return after two. A source of breakpoints
* puts a time point on each, because the peak sits on such a corner and ngspice's own steps round it off.
Vcorner corner 0 PWL(0 0 {t_launch+1n} 0 {t_launch+1.25n} 1 {t_launch+2n} 1 {t_launch+2.25n} 0)
Rcorner corner 0 1k

* pad node
Rterm pad vt {rterm}
Vterm vt 0 {vterm}
Rshunt pad shunt {rshunt}
* charge of the shunt capacitor, from 0 at the first table point (the model's test puts each table's charge here)
.func shunt_charge(v) = {1.2p*v}
Cshunt shunt 0 q='shunt_charge(v(shunt))'

.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 5.3n
linearize v(src) v(in) v(far)
wrdata step.txt v(src) v(in) v(far)
.endc
.end
