alcitrim offset bench: zero-input offset of the reading, untrimmed, code 31, normal mode
* A zero frame, then a 100 nA frame for the gain that refers its reading to the input.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
* node tolerance well below the microvolts of the reading (20 pA is 48 uV), at the
* configuration's reltol (1e-4): ngspice's default stopped 4 of 90 mismatch runs ('timestep too
* small', 2026-12-21), and with the pins' route caps still 1 of 30 at fast
.option vntol=1e-9
viset iset 0 dc 0
.control
set num_threads=1
save v(out) v(rst) v(in) v(vcm) v(outr)
set wr_singlescale
set wr_vecnames
option numdgt=15
* the zero frame, from the reset phase's operating point; 0.2 us steps settle its reading
* to about 0.1 pA (0.1 us moved it by 0.08 pA, tt sample 1, 2026-12-21)
tran 0.2u 100u
wrdata off.dat v(out) v(rst) v(in) v(vcm) v(outr)
* the gain frame, a run of its own from the same operating point at 100 nA: the gain only
* scales the offset, so 1 us steps and ngspice's default reltol serve (2.41257 against
* 2.41205 MOhm at 0.2 us, tt sample 1, 2026-12-21: 0.02 %, 0.0003 pA of offset)
alter viset dc = 100
option reltol=1e-3
tran 1u 100u
wrdata gain.dat v(out) v(rst)
.endc
.end
