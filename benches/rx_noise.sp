faintpad rx_noise: noise of the whole macro as received, referred to the pad

.include ../cells/fp_macrowell.spice
.option reltol=1e-4

* The solver stays ngspice's default (Sparse), because KLU breaks .noise.
* The kit's rppd and rhigh do make noise here: alone in .noise, a 1 x 4 um rppd read 4.2655 nV/sqrt(Hz)
* at 1 GHz, the same as an ideal resistor of its 1097.7 ohm, and a 0.5 x 34 um rhigh read sqrt(4kTR)
* of its 110.4 kohm. So the termination and the receiver's loads count in full.

* Source at vterm and a 3 mm bond
* The board line is left out, because a line matched at the source only delays. The source and bond
* resistors are noiseless, so the figures hold the macro's own noise and that of its next stage.
Vsrc src 0 dc {vterm} ac 1
Rsrc src line 50 noisy=0
Lbond line bond 3n
Rbond bond pad 1.178 noisy=0

* Macro
Vdd vdd 0 {vdd}
Vterm vterm 0 {vterm}
Ibias 0 ibias {ibias}
xdut pad vterm ibias outp outn code0 code1 code2 vdd 0 fp_macrowell

* Code 101 through 1 kohm
Vcode0 bit0 0 {vdd}
Vcode1 bit1 0 0
Vcode2 bit2 0 {vdd}
Rcode0 bit0 code0 1k
Rcode1 bit1 code1 1k
Rcode2 bit2 code2 1k

* Next stage on its own supply and bias, plus wiring
Vdd_load vdd_load 0 {vdd}
Ibias_load 0 ibias_load {ibias}
xload outp outn loadp loadn ibias_load vdd_load 0 bias_load bias_load fp_rx
Xwirep outp 0 cparasitic c=10f
Xwiren outn 0 cparasitic c=10f

.control
* Band
* From 1 MHz, because slower noise only wanders the output's offset over many bits, up to 2.5 GHz,
* the bit rate and first null of the NRZ spectrum, which bounds what a 2.5 Gb/s slicer sees.
let f_low = 1e6
let f_high = 2.5e9

* Spectrum at the output and the pad-to-output gain at the same points
noise v(outp,outn) vsrc dec 50 $&f_low $&f_high
set band_totals = $curplot
setplot previous
set band_spectrum = $curplot
ac dec 50 $&f_low $&f_high
set band_ac = $curplot

* Spot figures at 1.25 GHz, the middle of three points
* A single-point noise run makes no integrated plot, which would leave the spectrum as the current plot.
noise v(outp,outn) vsrc lin 3 1.2g 1.3g
setplot previous
set spot_spectrum = $curplot
ac lin 3 1.2g 1.3g
set spot_ac = $curplot

* Results in the const plot, each analysis's plot read by name
setplot const
let frequency_hz = real({$band_spectrum}.frequency)
let out_density = {$band_spectrum}.onoise_spectrum
let gain = mag({$band_ac}.v(outp) - {$band_ac}.v(outn))/mag({$band_ac}.v(pad))
let n = length(frequency_hz)
if length(gain) ne n
  echo ERROR: the noise and AC sweeps differ in length
end
let output_power = out_density^2
let input_power = (out_density/gain)^2

* Trapezoids over the log-spaced points
let df = frequency_hz[1,n-1] - frequency_hz[0,n-2]
let out_area = mean((output_power[1,n-1] + output_power[0,n-2])/2*df)*(n-1)
let in_area = mean((input_power[1,n-1] + input_power[0,n-2])/2*df)*(n-1)

* Figures
let spot_gain = mag({$spot_ac}.v(outp) - {$spot_ac}.v(outn))/mag({$spot_ac}.v(pad))
let spot_density = {$spot_spectrum}.onoise_spectrum
let pad_gain_1g25 = spot_gain[1]
let out_density_nv = 1e9*spot_density[1]
let noise_density_nv = out_density_nv/pad_gain_1g25
let noise_in_uv_rms = 1e6*sqrt(in_area)
let noise_out_uv_rms = 1e6*sqrt(out_area)
* ngspice's own integral of the output, a check on the trapezoids
let ngspice_out_uv_rms = 1e6*{$band_totals}.onoise_total
print pad_gain_1g25 out_density_nv noise_density_nv
print noise_in_uv_rms noise_out_uv_rms ngspice_out_uv_rms
.endc

.end
