alcitrim idd bench: supply current over a whole frame, from a transient
* Normal mode, code 31, 200 nA in (the largest swings of the range). The mean of I(VDD) and
* I(VDDL) together over the second frame, 100..200 us (architecture, section 7); the first
* frame settles the start from the operating point.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
viset iset 0 200
.control
set num_threads=1
save i(vvdd) i(vvddl) v(out)
tran 0.2u 200u
meas tran ivdd avg i(vvdd) from=100u to=200u
meas tran ivddl avg i(vvddl) from=100u to=200u
let idd = -(ivdd + ivddl) * 1e6
let iddl = -ivddl * 1e6
echo "idd_ua = $&idd"
echo "iddl_ua = $&iddl"
.endc
.end
