* reflected steps and differential reflection of two resistor pads whose best codes differ, for the measurement's own tests
* pad_p reads 55 ohm at code 2 and pad_n 52 ohm at code 6, each 8 ohm more for every code away.
.param vterm=1.0 rload_p=50 rload_n=50 swept=0
.param low_p={swept == 2 ? vterm : vterm-0.2} high_p={swept == 2 ? vterm : vterm+0.2}
.param low_n={swept == 2 ? vterm : vterm+0.2} high_n={swept == 2 ? vterm : vterm-0.2}
Vsrc_p src_p 0 PWL(0 {low_p} 200p {low_p} 450p {high_p}) ac 1
Vsrc_n src_n 0 PWL(0 {low_n} 200p {low_n} 450p {high_n}) ac 1 180
Rsrc_p src_p in_p 50
Rsrc_n src_n in_n 50
Tline_p in_p 0 far_p 0 Z0=50 TD=1n
Tline_n in_n 0 far_n 0 Z0=50 TD=1n
Rload_p far_p vt {rload_p}
Rload_n far_n vt {rload_n}
Vterm vt 0 {vterm}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
let code = 0
while code < 8
  let ohms = 55 + 8*abs(code - 2)
  alterparam rload_p = $&ohms
  let ohms = 52 + 8*abs(code - 6)
  alterparam rload_n = $&ohms
  reset
  tran 1p 5.3n
  linearize v(src_p) v(in_p) v(far_p) v(src_n) v(in_n) v(far_n)
  wrdata step_p_code{$&code}.txt v(src_p) v(in_p) v(far_p)
  wrdata step_n_code{$&code}.txt v(src_n) v(in_n) v(far_n)
  let code = code + 1
end
alterparam swept = 2
setplot const
let code = 0
let other = 0
while code < 8
  let ohms = 55 + 8*abs(code - 2)
  alterparam rload_p = $&ohms
  let other = 0
  while other < 8
    let ohms = 52 + 8*abs(other - 6)
    alterparam rload_n = $&ohms
    reset
    ac lin 126 0 1.25g
    let gamma = mag(2*(v(in_p) - v(in_n))/(v(src_p) - v(src_n)) - 1)
    wrdata gamma_p{$&code}_n{$&other}.txt gamma
    let other = other + 1
  end
  let code = code + 1
end
.endc
.end
