alcitrim idd bench: supply current over a whole frame, from a transient after power-up
* Code 31, 200 nA in; the supplies ramp from zero (uic), so the SR latch holds the state it
* powers up in and no figure leans on the starting guesses (design review DR31).
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=1
viset iset 0 200
* ngspice's default reltol: a mean of microamps over a frame
.option reltol=1e-3
.control
set num_threads=1
save i(vvdd) i(vvddl) v(out)
tran 0.2u 200u uic
meas tran ivdd avg i(vvdd) from=100u to=200u
meas tran ivddl avg i(vvddl) from=100u to=200u
let idd = -(ivdd + ivddl) * 1e6
let iddl = -ivddl * 1e6
echo "idd_ua = $&idd"
echo "iddl_ua = $&iddl"
.endc
.end
