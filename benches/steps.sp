alcitrim steps: the whole channel in RANGE = 0 stepped to 10 uA and to 1 mA, and the rule's gear 7
* Two runs of three frames at code 31, each from the operating point at zero input: the
* current steps at the start of frame 0; the switching rule, reading frame 0's OVR, sets
* RANGE = 7 30 us into frame 1, and the register takes it at frame 2's start, where gear 7
* reads the current (architecture, section 10: on OVR from any range, gear 7 first). OVR's
* latch starts cleared, as an RST rise would leave it. benches/steps_post.py reads the frames
* (steps_10u.dat, steps_1m.dat): IN's excursion in range 0 and the frames to the right gear.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
viset iset 0 dc 0 PWL(0 0 1 0)
.ic v(xdut.ovr_h)=0 v(xdut.xovr.qb)={vdd}
.control
set num_threads=1
let vl = @vvddl[dc]
foreach step 10000 1000000
  * ISET: 1 V = 1 nA
  alter @viset[pwl] = [ 0 0 10n $step 1 $step ]
  alter @vrg0[pwl] = [ 0 0 130u 0 130.01u $&vl 1 $&vl ]
  alter @vrg1[pwl] = [ 0 0 130u 0 130.01u $&vl 1 $&vl ]
  alter @vrg2[pwl] = [ 0 0 130u 0 130.01u $&vl 1 $&vl ]
  save v(out) v(outr) v(rst) v(ovr) v(in) v(vcm) v(vddl) v(rg0) v(rg1) v(rg2) v(iset)
  tran 0.2u 300u
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  if $step = 10000
    wrdata steps_10u.dat v(out) v(outr) v(rst) v(ovr) v(in) v(vcm) v(vddl) v(rg0) v(rg1) v(rg2) v(iset)
  else
    wrdata steps_1m.dat v(out) v(outr) v(rst) v(ovr) v(in) v(vcm) v(vddl) v(rg0) v(rg1) v(rg2) v(iset)
  end
  destroy all
end
.endc
.end
