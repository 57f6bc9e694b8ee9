alcitrim noise bench: input-referred noise, 1 Hz..10 kHz, 100 pF electrode, from .noise
* Integrate phase at zero input; C1 has no DC path there, so a noiseless 20 GOhm bench
* resistor across it sets the operating point (a pole at 0.8 Hz, below the band).
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=0 ramp=0
viset iset 0 dc 0 ac 1
rdcpath in xdut.v1 20g noisy=0
* KLU, which the configuration selects for speed, breaks .noise: this deck keeps Sparse
.option sparse
.control
set num_threads=1
op
noise v(out) viset dec 20 1 10k 1
* ISET's transfer to OUT is the output noise over the input-referred noise at each point of
* the same sweep, so no AC run of its own is needed for it
setplot noise1
let h_i = onoise_spectrum / inoise_spectrum
let f_i = frequency
set nplot = $curplot
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.dat inoise_spectrum
setplot noise2
print all > noise_totals.txt
* transfer of VCM to OUT, for the VCM-noise figure, on the same frequency points
alter vvcm ac 1
alter viset ac 0
ac dec 20 1 10k
let hv = v(out)
let fmis = vecmax(abs(real(frequency) / {$nplot}.f_i - 1))
if fmis > 1e-9
  echo "error: the AC and noise sweeps have different frequency points"
end
let ratio2 = (mag(hv) / {$nplot}.h_i)^2
let vcm_dens2 = (10n)^2 * ratio2
let vcm_int = integ(vcm_dens2)
let in_vcm10 = sqrt(vcm_int[length(vcm_int) - 1]) * 1e3
echo "in_vcm10_pa = $&in_vcm10"
let g1k = {$nplot}.h_i[60] * 1e9 / 1e6
echo "gain_1k_mohm = $&g1k"
set gainplot = $curplot
* One reading (design review DR17): OUT's noise over 1 Hz..100 MHz in each phase, each a
* .noise at that phase's own operating point (RST = 0, then RST = 1). ngspice has no periodic
* noise analysis, so both are estimates. The two samples are added in power as if
* uncorrelated, and referred to the input by the 1 kHz gain above. Ten points a decade keep
* these two wideband runs short; the 10 kHz row above keeps twenty.
alter vvcm ac 0
alter viset ac 1
noise v(out) viset dec 10 1 100meg
set intplot = $curplot
let out_int_uv = onoise_total * 1e6
echo "out_int_uv = $&out_int_uv"
alterparam rstdc=1
reset
noise v(out) viset dec 10 1 100meg
let out_rst_uv = onoise_total * 1e6
echo "out_rst_uv = $&out_rst_uv"
let reading_pa = sqrt({$intplot}.out_int_uv^2 + out_rst_uv^2) / {$gainplot}.g1k
echo "reading_pa = $&reading_pa"
.endc
.end
