alcitrim supply rejection bench: a VDD ripple at 1, 10 and 100 kHz, referred to input current
* Integrate phase at zero input, code 31, normal mode, with the noise bench's noiseless DC
* path across C1. Each figure is OUT's response to 1 V of VDD over its response to 1 A into
* IN at the same frequency, printed in pA per mV of ripple.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=0 ramp=0
viset iset 0 dc 0 ac 0
rdcpath in xdut.v1 20g noisy=0
.control
set num_threads=1
save v(out)
op
alter vvdd ac 1
ac dec 10 1k 100k
let h_vdd = mag(v(out))
set vddplot = $curplot
alter vvdd ac 0
alter viset ac 1
ac dec 10 1k 100k
* ISET is 1 V = 1 nA
let h_i = mag(v(out)) * 1e9
let psr = {$vddplot}.h_vdd / h_i * 1e12 * 1e-3
let psr_1k = psr[0]
let psr_10k = psr[10]
let psr_100k = psr[20]
echo "psr_1k_pa_per_mv = $&psr_1k"
echo "psr_10k_pa_per_mv = $&psr_10k"
echo "psr_100k_pa_per_mv = $&psr_100k"
.endc
.end
