alcitrim offset bench: zero-input offset of the reading, untrimmed, code 31, normal mode
* A zero frame, then a 100 nA frame for the gain that refers its reading to the input.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
* node tolerance well below the microvolts of the reading (20 pA is 48 uV)
.option vntol=1e-9
viset iset 0 PWL(0 0 99.99u 0 100u 100 200u 100)
.control
set num_threads=1
save v(out) v(rst) v(in) v(vcm)
tran 0.2u 200u
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata off.dat v(out) v(rst) v(in) v(vcm)
.endc
.end
