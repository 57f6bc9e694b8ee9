alcitrim strobe_kick bench: the comparator's clock against the integrate sample (DR1)
* 100 nA, two frames with STROBE low, then two with STROBE running as in trim and the latch
* regenerating in every frame.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.86 strobe=0 rstdc=1 ramp=0
* node tolerance well below the 5 uV of the row; the trim decks' integration settings, which
* carry the solver through STROBE's edges
.option vntol=1e-9 maxord=2 trtol=1
viset iset 0 100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(out) v(rst)
tran 0.2u 200u
wrdata quiet.dat v(out) v(rst)
alterparam strobe=1
reset
save v(out) v(rst)
tran 0.2u 200u
wrdata strobed.dat v(out) v(rst)
.endc
.end
