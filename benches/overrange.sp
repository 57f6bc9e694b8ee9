alcitrim overrange bench: recovery at 250 nA and over-range at 300 nA and 1 uA
* Own rows (design review DR7 and DR10). Code 31, normal mode. Two frames each of 100 nA
* (reference), 250 nA, 300 nA, 1 uA, then 100 nA again, changing at a frame's start.
*   recovery_uv        |OUT 35 us after the reset edge - OUT at the reset sample| at 250 nA
*                      (second 250 nA frame; DR10 asks for <= 0.1 mV)
*   reading_300n_mv    reading of the second 300 nA frame (over range: collapses toward zero)
*   reading_1u_mv      reading of the second 1 uA frame
*   in_exc_300n_mv, in_exc_1u_mv   worst excursion of IN from VCM in those frames
*   next_err_pct       first 100 nA frame after 1 uA against the reference 100 nA reading
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
viset iset 0 PWL(0 100 199.99u 100 200u 250 399.99u 250 400u 300 599.99u 300 600u 1000
+ 799.99u 1000 800u 100 1000u 100)
.control
set num_threads=1
save v(out) v(in)
tran 0.2u 1000u
meas tran ref_a find v(out) at=149.5u
meas tran ref_b find v(out) at=199.5u
meas tran rec35 find v(out) at=335u
meas tran rec_end find v(out) at=349.5u
meas tran o3_a find v(out) at=549.5u
meas tran o3_b find v(out) at=599.5u
meas tran o1_a find v(out) at=749.5u
meas tran o1_b find v(out) at=799.5u
meas tran nx_a find v(out) at=849.5u
meas tran nx_b find v(out) at=899.5u
meas tran in3_max max v(in) from=500u to=600u
meas tran in3_min min v(in) from=500u to=600u
meas tran in1_max max v(in) from=700u to=800u
meas tran in1_min min v(in) from=700u to=800u
let recovery = abs(rec35 - rec_end) * 1e6
let r300 = (o3_b - o3_a) * 1e3
let r1u = (o1_b - o1_a) * 1e3
let exc3 = max(abs(in3_max - 1.65), abs(in3_min - 1.65)) * 1e3
let exc1 = max(abs(in1_max - 1.65), abs(in1_min - 1.65)) * 1e3
let nexterr = ((nx_b - nx_a) / (ref_b - ref_a) - 1) * 100
echo "recovery_uv = $&recovery"
echo "reading_300n_mv = $&r300"
echo "reading_1u_mv = $&r1u"
echo "in_exc_300n_mv = $&exc3"
echo "in_exc_1u_mv = $&exc1"
echo "next_err_pct = $&nexterr"
.endc
.end
