alcitrim sample_kick bench: the converter's sampling capacitor against the reading
* The zero-input and 100 nA readings with the 2 pF sampling capacitor switched onto OUT, against
* the same with it held off OUT.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
* node tolerance well below the microvolts of the reading (20 pA is 48 uV)
.option vntol=1e-9
viset iset 0 PWL(0 0 99.99u 0 100u 100 200u 100)
.control
set num_threads=1
save v(out)
tran 0.1u 200u
linearize v(out)
* samples at 49.5, 99.5, 149.5 and 199.5 us
let zero_on = v(out)[995] - v(out)[495]
let full_on = v(out)[1995] - v(out)[1495]
set plot_on = $curplot
* the sampling capacitor held off OUT: its switch never closes
alter @vsmp[pulse] = [ 0 0 39.5u 1n 1n 9.998u 50u ]
save v(out)
tran 0.1u 200u
linearize v(out)
let zero_off = v(out)[995] - v(out)[495]
let full_off = v(out)[1995] - v(out)[1495]
let sample_kick_uv = ({$plot_on}.zero_on - zero_off) * 1e6
let sample_gain_pct = ({$plot_on}.full_on / full_off - 1) * 100
let reading_off_mv = full_off * 1e3
echo "sample_kick_uv = $&sample_kick_uv"
echo "sample_gain_pct = $&sample_gain_pct"
echo "reading_100n_mv = $&reading_off_mv"
.endc
.end
