alcitrim linearity bench: readings from 100 pA to 200 nA, code 31, normal mode
* 0.1, 1, 10, 50, 100, 150 and 200 nA, two frames each, changing at a frame's start; the post
* script (alcitrim.frame_post) reads the second frame of each current out of lin.dat,
* fits the least-squares line and prints the worst residual over the 200 nA reading.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
viset iset 0 PWL(0 0.1 199.99u 0.1 200u 1 399.99u 1 400u 10 599.99u 10 600u 50 799.99u 50
+ 800u 100 999.99u 100 1000u 150 1199.99u 150 1200u 200 1400u 200)
.control
set num_threads=1
save v(out) v(rst)
tran 0.2u 1400u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lin.dat v(out) v(rst)
.endc
.end
