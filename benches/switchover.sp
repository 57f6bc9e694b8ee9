alcitrim switchover: the whole channel through the range changes 0->1, 1->0 and 6->7
* One transient of ten frames at code 31; RANGE moves 30 us into a frame and the register
* takes it at the next RST rise (architecture, section 10):
*   0 range 0, 300 nA (from the operating point; over range)   RANGE -> 1
*   1 gear 1, 300 nA: the first reading after 0->1
*   2 gear 1, 300 nA: steady
*   3 gear 1, 150 nA                                             RANGE -> 0
*   4 range 0, 150 nA: the first reading after 1->0
*   5 range 0, 150 nA: steady                                    RANGE -> 6
*   6 gear 6, 284.6 uA (0.9 of its full scale)
*   7 gear 6, 284.6 uA: steady                                   RANGE -> 7
*   8 gear 7, 284.6 uA: the first reading after 6->7
*   9 gear 7, 284.6 uA: steady
* benches/switchover_post.py reads the frames (switch.dat): OUT's reading in range 0, OUTR's
* in the gears, IN's excursion after each change and OVR.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
* ISET: 1 V = 1 nA into IN, steps at the frames' starts with 10 ns edges
viset iset 0 dc 300 PWL(0 300 300u 300 300.01u 150 600u 150 600.01u 284605 1m 284605)
.control
set num_threads=1
let vl = @vvddl[dc]
* RANGE: 0 -> 1 at 30 us, 1 -> 0 at 330 us, 0 -> 6 at 530 us, 6 -> 7 at 730 us
alter @vrg0[pwl] = [ 0 0 30u 0 30.01u $&vl 330u $&vl 330.01u 0 730u 0 730.01u $&vl 1m $&vl ]
alter @vrg1[pwl] = [ 0 0 530u 0 530.01u $&vl 1m $&vl ]
alter @vrg2[pwl] = [ 0 0 530u 0 530.01u $&vl 1m $&vl ]
save v(out) v(outr) v(rst) v(ovr) v(in) v(vcm) v(vddl) v(rg0) v(rg1) v(rg2) v(iset) i(vvdd)
+ i(vvddl)
tran 0.2u 1m
* supply current in gear 1 (frame 2), the signal's 300 nA apart
meas tran ivdd avg i(vvdd) from=200u to=300u
meas tran ivddl avg i(vvddl) from=200u to=300u
let idd = -(ivdd + ivddl) * 1e6
echo "idd_gear_ua = $&idd"
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata switch.dat v(out) v(outr) v(rst) v(ovr) v(in) v(vcm) v(vddl) v(rg0) v(rg1) v(rg2) v(iset)
.endc
.end
