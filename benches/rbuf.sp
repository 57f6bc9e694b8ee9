rbuf bench: reading, settling, supply current and the powered-down state
* Five frames with ACT = 1 and G(k) at 0, 0.1, 0.5, 0.85 and 1.0 V below VCM (the end of the
* input range), one with ACT = 0 (architecture, section 10), and one with ACT = 1 again and
* G(k) 0.5 V below VCM: the first reading after rbuf powers up. Reading = OUT(99.5 us) -
* OUT(49.5 us) of each frame, against V(S) - V(GS) at the same instants. Then two operating
* points with ACT = 0 (RST low, RST high) give the leakage into S; the fast corner runs at 70 C
* (or -t 70 at another).
.include cells/rbuf.spice
.param vcm=1.65
VVDD vdd 0 {vdd}
* ---- S: IN, held at VCM by the tia's loop (its output through Rf and the force switch,
* a few hundred ohms at the loop's crossover, estimate); C_IN of RANGE > 0
VS s_d 0 {vcm}
RS s_d s 300
CS s 0 127p
* ---- G(k): the tia's output through the force switch (300 Ohm, estimate), reaching GS
* through the sense switch (w 1u NMOS, about 10 kOhm); each level set after the integrate
* sample of the frame before
VG g_d 0 PWL(0 {vcm} 99.7u {vcm} 100.7u {vcm-0.1} 199.7u {vcm-0.1} 200.7u {vcm-0.5}
+ 299.7u {vcm-0.5} 300.7u {vcm-0.85} 399.7u {vcm-0.85} 400.7u {vcm-1.0} 499.7u {vcm-1.0}
+ 500.7u {vcm} 600u {vcm} 600.7u {vcm-0.5})
RG g_d g 300
RSENSE g gs 10k
* GS line: seven sense switches' junctions, ovr's input switch and 300 um of Metal2
CGS gs 0 100f
* ---- IB: the bias's NMOS output, a 2 uA sink, off with ACT = 0; 550 um route
IIB ib 0 dc 0 PWL(0 2u 500.02u 2u 500.03u 0 600.02u 0 600.03u 2u)
CIB ib 0 100f
* ---- RST, RSTB at VDD: the level_up outputs (about 4 kOhm, estimate), 10 ns edges, 300 um
VRST rst_d 0 dc 0 PULSE({vdd} 0 50u 10n 10n 49.98u 100u)
VRSTB rstb_d 0 dc {vdd} PULSE(0 {vdd} 50u 10n 10n 49.98u 100u)
RRST rst_d rst 4k
RRSTB rstb_d rstb 4k
CRST rst 0 55f
CRSTB rstb 0 55f
* ---- ACT, ACTB: the range register's drivers (4 kOhm, estimate); RANGE taken as 0 at 500 us
* and as > 0 again at 600 us
VACT act_d 0 dc 0 PWL(0 {vdd} 500.02u {vdd} 500.03u 0 600.02u 0 600.03u {vdd})
VACTB actb_d 0 dc {vdd} PWL(0 0 500.02u 0 500.03u {vdd} 600.02u {vdd} 600.03u 0)
RACT act_d act 4k
RACTB actb_d actb 4k
CACT act 0 30f
CACTB actb 0 30f
* ammeter at the S pin: the current into rbuf alone
VSP s s_pin 0
XDUT vdd 0 s_pin gs out rst rstb act actb ib rbuf
* ---- OUTR into the converter: 5 pF input, and the 2 pF sampling capacitor on OUTR for the
* 10 us before each sample (39.5..49.5, 89.5..99.5 us), discharged to VSS between windows
COUT out 0 5p
VSMP smp 0 PULSE(0 1 39.5u 1n 1n 9.998u 50u)
SSMP out smp_cap smp 0 smpswitch
SDUMP smp_cap 0 0 smp dumpswitch
CSMP smp_cap 0 2p
.model smpswitch sw vt=0.5 vh=0 ron=500 roff=1e12
.model dumpswitch sw vt=-0.5 vh=0 ron=500 roff=1e12
.control
set num_threads=1
save v(out) v(s) v(gs) v(vdd) i(vvdd) i(vsp)
tran 0.05u 700u 0 0.2u
* a run stopped at an edge ('timestep too small') goes once more at trtol = 1
let tend = time[length(time) - 1]
set retried = 0
if tend lt 699.9u
  set retried = 1
  option trtol=1
  tran 0.05u 700u 0 0.2u
end
let tend = time[length(time) - 1]
let ok = tend ge 699.9u
echo "tran_retry = $retried"
echo "tran_complete = $&ok"
* reading of frame k: OUT(99.5 us) - OUT(49.5 us), against V(S) - V(GS) at those instants;
* read on a 50 ns grid (meas keeps only seven digits)
set tranplot = $curplot
linearize v(out) v(s) v(gs)
let lv = vector(7)
let err = vector(7)
let settle = 0
let k = 0
while k < 7
  let i0 = k * 2000
  let vor = v(out)[i0 + 990]
  let voi = v(out)[i0 + 1990]
  let vgr = v(gs)[i0 + 990]
  let vsi = v(s)[i0 + 1990]
  let lv[k] = vsi - vgr
  let err[k] = (voi - vor) - (vsi - vgr)
  * OUT 0.1 us before each window opened (39.4 and 89.4 us)
  let d1 = abs(vor - v(out)[i0 + 788])
  let d2 = abs(voi - v(out)[i0 + 1788])
  if (d1 gt settle) & (k ne 5)
    let settle = d1
  end
  if (d2 gt settle) & (k ne 5)
    let settle = d2
  end
  let k = k + 1
end
* settling time: the last instant of frame 3's integrate window (89.5..99.5 us, OUT near
* VCM, the largest kick) at which OUT was 100 uV (0.01 % of 1 V) or more off its sample
let ts = 0
let j = 6000 + 1790
while j < 6000 + 1990
  if abs(v(out)[j] - v(out)[6000 + 1990]) ge 100u
    let ts = (j - 6000 - 1790 + 1) * 50n
  end
  let j = j + 1
end
let tsu = ts * 1e6
let e0 = err[0] * 1e6
let e1 = err[1] * 1e6
let e2 = err[2] * 1e6
let e3 = err[3] * 1e6
let e4 = err[4] * 1e6
let e6 = err[6] * 1e6
* nonlinearity: the 0.5 V error off the straight line through the 0.1 and 0.85 V errors
let nl = (err[2] - err[1] - (err[3] - err[1]) * (lv[2] - lv[1]) / (lv[3] - lv[1])) * 1e6
let gerr = (err[3] - err[1]) / (lv[3] - lv[1]) * 100
let st = settle * 1e6
echo "reading_err_uv_0 = $&e0"
echo "reading_err_uv_100m = $&e1"
echo "reading_err_uv_500m = $&e2"
echo "reading_err_uv_850m = $&e3"
echo "reading_err_uv_1000m = $&e4"
echo "reading_err_uv_500m_after_on = $&e6"
echo "reading_nl_uv = $&nl"
echo "gain_err_pct = $&gerr"
* settling: OUT at each sample against OUT 0.1 us before its window opened
echo "settle_uv = $&st"
echo "t_settle_us = $&tsu"
setplot $tranplot
meas tran ivdd avg i(vvdd) from=300u to=400u
let iq = -ivdd * 1e6
echo "iq_ua = $&iq"
* ---- ACT = 0 from 500 us to 600 us
meas tran ioff avg i(vvdd) from=510u to=600u
let iqoff = -ioff * 1e6
echo "iq_off_ua = $&iqoff"
meas tran voff find v(out) at=599u
echo "out_off_v = $&voff"
* charge into S over 90 us with ACT = 0, across RST's fall at 550 us
meas tran qs integ i(vsp) from=510u to=600u
let qsf = qs * 1e15
echo "q_s_off_fc = $&qsf"
* ---- leakage into S with ACT = 0: operating points with RST low and with RST high
op
let lk0 = i(vsp) * 1e15
echo "leak_s_rst0_fa = $&lk0"
let vv = v(vdd)
alter vrst dc = $&vv
alter vrstb dc = 0
op
let lk1 = i(vsp) * 1e15
echo "leak_s_rst1_fa = $&lk1"
.endc
.end
