alcitrim strobe_kick bench: the comparator's clock against the integrate sample (DR1)
* 100 nA, code 31, two frames in normal mode (STROBE low), then the same two frames with
* STROBE running as in trim (88..89 us) with VREFC 30 mV under OUT's level, so the comparator
* decides, and its latch regenerates, in every frame. The second frames' readings are compared:
*   strobe_kick_uv  |reading with STROBE - reading without|; design review DR1 asks <= 5 uV
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param code=31 srch=0 vrefc=1.86 strobe=0 rstdc=1 ramp=0
viset iset 0 100
.control
set num_threads=1
save v(out)
tran 0.2u 200u
meas tran q_a find v(out) at=149.5u
meas tran q_b find v(out) at=199.5u
let quiet = q_b - q_a
alterparam strobe=1
reset
save v(out)
tran 0.2u 200u
meas tran s_a find v(out) at=149.5u
meas tran s_b find v(out) at=199.5u
let kick = abs((s_b - s_a) - tran1.quiet) * 1e6
echo "strobe_kick_uv = $&kick"
.endc
.end
