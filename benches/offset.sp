alcitrim offset bench: zero-input offset of the reading, untrimmed, code 31, normal mode
* Zero input for one frame, then 100 nA for one. The post script (benches.frame_post)
* reads off.dat: the offset is the first frame's reading over the gain at 100 nA, the second
* frame's reading over 100 nA, of the same run. A frame's reading does not depend on the frame
* before it (the reset phase clears C1): in the sign-off run of 2026-12-20 a second zero frame
* read the first's offset within 0.014 pA in every sample tried, so no frame more is run.
* STROBE is held low (design review DR1).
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
