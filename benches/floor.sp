alcitrim floor bench: the reading at 220 nA against 100 nA, code 31, normal mode
* Run at VCM = 1.60 V, where V1's ramp comes closest to the integrator's floor (DR15).
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
* ngspice's default reltol: readings of millivolts (benches/channel.py, READING_OPTIONS)
.option reltol=1e-3
viset iset 0 PWL(0 100 99.99u 100 100u 220 200u 220)
.control
set num_threads=1
save v(out) v(rst) v(outr) v(ovr) v(vddl)
tran 0.2u 200u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata floor.dat v(out) v(rst) v(outr) v(ovr) v(vddl)
.endc
.end
