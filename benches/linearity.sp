alcitrim linearity bench: readings from 100 pA to 200 nA, code 31, normal mode
* One frame each of 0.1, 1, 10, 50, 100, 150 and 200 nA.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
* ngspice's default reltol: readings of millivolts (benches/channel.py, READING_OPTIONS)
.option reltol=1e-3
viset iset 0 PWL(0 0.1 99.99u 0.1 100u 1 199.99u 1 200u 10 299.99u 10 300u 50 399.99u 50
+ 400u 100 499.99u 100 500u 150 599.99u 150 600u 200 700u 200)
.control
set num_threads=1
save v(out) v(rst) v(outr) v(ovr) v(vddl)
tran 0.2u 700u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lin.dat v(out) v(rst) v(outr) v(ovr) v(vddl)
.endc
.end
