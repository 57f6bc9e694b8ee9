alcitrim offset bench: zero-input offset of the reading, untrimmed, code 31, normal mode
* Zero input for two frames, then 100 nA for one. The post script (alcitrim.frame_post)
* reads off.dat: the offset is the second frame's reading over the gain at 100 nA, the third
* frame's reading over 100 nA, of the same run. The gain only scales the offset, and the
* first frame after the step reads as the second to 1e-7, so one 100 nA frame serves.
* STROBE is held low (design review DR1).
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
* node tolerance well below the microvolts of the reading (20 pA is 48 uV)
.option vntol=1e-9
viset iset 0 PWL(0 0 199.99u 0 200u 100 300u 100)
.control
set num_threads=1
save v(out) v(rst) v(in) v(vcm)
tran 0.2u 300u
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata off.dat v(out) v(rst) v(in) v(vcm)
.endc
.end
