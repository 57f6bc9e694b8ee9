alcitrim noise bench: input-referred noise, 1 Hz..10 kHz, 100 pF electrode, from .noise
* Integrate phase (RST = 0) at zero input, code 31, normal mode (architecture, section 7).
* C1 has no DC path in integrate: a noiseless 20 GOhm bench resistor across it gives the
* operating point, a pole at 0.8 Hz, below the band. The input is the sensor's ISET source,
* 1 V = 1 nA, so inoise (V) x 1000 is pA. The post script groups the contributors, compares
* R's share with 4kTR and prints the figure for 10 nV/rtHz on VCM (design review DR5, DR6).
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=0 ramp=0
viset iset 0 dc 0 ac 1
rdcpath in xdut.v1 20g noisy=0
.control
set num_threads=1
op
noise v(out) viset dec 20 1 10k 1
setplot noise2
print all > noise_totals.txt
* transfer of ISET and of VCM to OUT, for the VCM-noise figure
ac dec 20 1 10k
set acplot = $curplot
let h_i = v(out)
alter vvcm ac 1
alter viset ac 0
ac dec 20 1 10k
let hv = v(out)
let ratio2 = (mag(hv) / mag({$acplot}.h_i))^2
let vcm_dens2 = (10n)^2 * ratio2
let vcm_int = integ(vcm_dens2)
let in_vcm10 = sqrt(vcm_int[length(vcm_int) - 1]) * 1e3
echo "in_vcm10_pa = $&in_vcm10"
let g1k = mag({$acplot}.h_i[60]) * 1e9 / 1e6
echo "gain_1k_mohm = $&g1k"
.endc
.end
