alcitrim overrange bench: recovery at 250 nA and over-range at 300 nA and 1 uA
* Two frames each of 100, 250, 300 nA, 1 uA and 100 nA again (design review DR7, DR10).
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
* the configuration's reltol (1e-4): ngspice's default stopped this run at tt and one other
* corner ('timestep too small', 2026-12-21), and with the pins' route caps still at tt
* node tolerance well below the 0.1 mV of the recovery row
.option vntol=1e-9
* two frames each at 100 nA, 250 nA, 300 nA and 1 uA, then the frame that reads the recovery
viset iset 0 PWL(0 100 199.99u 100 200u 250 399.99u 250 400u 300 599.99u 300 600u 1000
+ 799.99u 1000 800u 100 900u 100)
.control
set num_threads=1
save v(out) v(rst) v(in) v(outr) v(ovr) v(vddl)
tran 0.2u 900u
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata over.dat v(out) v(rst) v(in) v(outr) v(ovr) v(vddl)
.endc
.end
