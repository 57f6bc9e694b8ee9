comparator bench: trip at two common modes, resolution and hold in one run, decision time
* The comparator between its neighbours in the top cell: STROBE from a VDDL driver through
* level_up, COMP through level_down into a sg13g2_inv_1, INP and INN as the frame drives
* OUT and VREFC. Figures:
*   trip_vcm_mv, trip_vcm05_mv   INP - INN at COMP's trip, INN at 1.65 V and 2.15 V: each a
*                                bisection, one short run a step from the operating point
*   trip_shift_mv                the second less the first (design review DR3)
*   resolution_mv                one run of alternating overdrives about the first trip, each
*                                decided at a strobe after 38 us of settling: the smallest
*                                overdrive decided right, with every larger one (DR12); 100
*                                when even 10 mV is decided wrong
*   comp_hold                    1 when COMP keeps each decision of the first six strobes
*                                (10, 1 and 0.5 mV) at its logic level through STROBE's fall
*                                and until the next strobe; else 0 (DR12)
*   t_decide_ns                  STROBE pin at VDDL/2 to COMP pin at 90 % (rise) or 10 % (fall)
*                                of VDDL, 10 mV overdrive, the worse of the two
*   i_cmp_ua                     mean I(VDD) over the overdrive run
.include cells/comparator.spice
.include cells/level_up.spice
.include cells/level_down.spice
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
* IB: the bias block's NMOS output, a high-impedance 2 uA sink, at the end of the 550 um
* route of the top cell
IB ibn 0 2u
CIB ibn 0 100f
* INN: VREFC from the tester as in the frame, 50 Ohm and 100 pF
VINN inn_drive 0 1.65
RINN inn_drive inn 50
CINN inn 0 100p
* INP: OUT, diff_amp's output behind 1 kOhm (estimate), the converter's 5 pF and the route;
* its source sits on INN's, so that the PWL holds INP - INN at full precision
VINP inp_drive inn_drive PWL(0 0 1 0)
RINP inp_drive inp 1k
CINP inp 0 5.05p
* STROBE pin: a sg13g2_buf_2 at VDDL (2 kOhm), 10 ns edges; one strobe at 0.5 us
VST st_drive 0 PULSE(0 {vddl} 0.5u 10n 10n 0.98u 60u)
RST st_drive st 2k
XLS vddl vdd 0 st st_h st_hb level_up
* 300 um route to the comparator, as in the top cell
CST st_h 0 55f
X1 vdd 0 inp inn st_h comp_h ibn comparator
* 300 um route to level_down
CCH comp_h 0 55f
XLD vddl 0 comp_h comp level_down
* into the controller: sg13g2_inv_1 (the kit's netlist) and 100 um of Metal2
XCN comp_load comp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u
+ ps=2.16u
XCP comp_load comp vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p
+ pd=2.92u ps=2.92u
CCL comp 0 17f
* second-order gear and trtol = 1 carry the solver through STROBE's edges, where two of 30
* mismatch samples stopped with "timestep too small" under the default settings (numerical)
.option method=gear reltol=1e-4 noinit maxord=2 trtol=1
* starting guesses for each operating point at each corner (generated; benches/nodesets.py):
* the direct solve converges on them, where from zero it fails over to gmin stepping
.include nodesets_comparator.spice
.control
set num_threads=1
* ---- bisection of INP - INN for COMP's trip at INN = 1.65 V and 2.15 V; COMP read at
* 1.45 us, before STROBE's fall, where the controller reads it
* (the second over the first trip +- 1 mV, which holds far more than the 0.3 mV row);
* 11 steps over +-20 mV and 7 over +-1 mV end within 20 and 16 uV of each trip
foreach vn 1.65 2.15
  alter vinn dc = $vn
  if $vn = 1.65
    set lo = -0.02
    set hi = 0.02
    let steps = 11
  else
    let lo1 = $trip1 - 1e-3
    let hi1 = $trip1 + 1e-3
    set lo = "$&lo1"
    set hi = "$&hi1"
    let steps = 7
  end
  let k = 0
  while k < steps
    let mid = ($lo + $hi)/2
    alter @vinp[pwl] = [ 0 $&mid 1 $&mid ]
    save v(comp) v(vddl)
    tran 20n 1.45u
    let c = v(comp)[length(time)-1]
    let h = v(vddl)[0]/2
    let vlevel = v(vddl)[0]
    set vddl_level = "$&vlevel"
    let tend = time[length(time)-1]
    if tend < 1.44e-6
      echo "error: transient stopped early at $&tend"
    end
    if c > h
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
    let k = k + 1
  end
  let trip = ($lo + $hi)/2
  if $vn = 1.65
    set trip1 = "$&trip"
  else
    set trip2 = "$&trip"
  end
end
let trip_vcm_mv = $trip1 * 1000
let trip_vcm05_mv = $trip2 * 1000
let trip_shift_mv = trip_vcm05_mv - trip_vcm_mv
echo "trip_vcm_mv = $&trip_vcm_mv"
echo "trip_vcm05_mv = $&trip_vcm05_mv"
echo "trip_shift_mv = $&trip_shift_mv"
* ---- one run of alternating overdrives about the trip at 1.65 V: a clearing level of
* -10 mV (the operating point may leave the SR latch either way), then +od and -od for each
* od below; a level every 40 us, a strobe 38 us into each level (the preamp's 35 kHz pole
* settles 8 time constants), COMP read 0.9 us into the strobe, after its fall (39.5 us) and
* before the next strobe (77.9 us)
alter vinn dc = 1.65
compose ods values 10e-3 1e-3 0.5e-3 0.25e-3 0.1e-3
let nod = length(ods)
let nlev = 2 * nod + 1
let lprev = $trip1 - 10e-3
set pw = ( 0 $&lprev )
let k = 1
while k < nlev
  let m = k - 1
  let sg = 1 - 2 * (m - 2 * floor(m / 2))
  let jj = floor(m / 2)
  let lv = $trip1 + sg * ods[jj]
  let t0 = k * 40u
  let t1 = t0 + 10n
  set pw = ( $pw $&t0 $&lprev $&t1 $&lv )
  let lprev = lv
  let k = k + 1
end
alter @vinp[pwl] = [ $pw ]
let tstop = nlev * 40u
alter @vst[pulse] = [ 0 $vddl_level 38u 10n 10n 0.98u 40u ]
save v(comp) v(st) i(vdd)
* output on a 0.1 us grid, steps up to 0.5 us between strobes (2 us stopped at fast)
tran 0.1u $&tstop 0 0.5u
let vl = $vddl_level
let hi90 = 0.9 * vl
let lo10 = 0.1 * vl
let half = 0.5 * vl
* decision time: the +10 mV strobe (the second, 78 us) raises COMP, the -10 mV one (118 us)
* lowers it
meas tran t_up trig v(st) val=$&half rise=2 targ v(comp) val=$&hi90 rise=1 td=77u
meas tran t_dn trig v(st) val=$&half rise=3 targ v(comp) val=$&lo10 fall=1 td=117u
let t_decide_ns = t_up * 1e9
if t_dn > t_up
  let t_decide_ns = t_dn * 1e9
end
meas tran iavg avg i(vdd) from=1u to=$&tstop
let i_cmp_ua = -iavg * 1e6
set t_decide = "$&t_decide_ns"
set i_cmp = "$&i_cmp_ua"
linearize v(comp)
let hi90 = 0.9 * $vddl_level
let lo10 = 0.1 * $vddl_level
* decision at each strobe after the clearing one, and its hold
let right = 0 * vector(nlev)
let held = 0 * vector(nlev)
let k = 1
while k < nlev
  let m = k - 1
  let sg = 1 - 2 * (m - 2 * floor(m / 2))
  let ia = k * 400 + 389
  let ib = k * 400 + 395
  let ic = k * 400 + 779
  if k = nlev - 1
    let ic = nlev * 400 - 1
  end
  let ca = v(comp)[ia]
  let cb = v(comp)[ib]
  let cc = v(comp)[ic]
  if sg > 0 and ca > hi90
    let right[k] = 1
  end
  if sg < 0 and ca < lo10
    let right[k] = 1
  end
  if ca > hi90 and cb > hi90 and cc > hi90
    let held[k] = 1
  end
  if ca < lo10 and cb < lo10 and cc < lo10
    let held[k] = 1
  end
  let k = k + 1
end
let resolution_mv = 100
let ok = 1
let j = 0
while j < nod
  if right[2 * j + 1] < 0.5 or right[2 * j + 2] < 0.5
    let ok = 0
  end
  if ok > 0.5
    let resolution_mv = ods[j] * 1000
  end
  let j = j + 1
end
* hold over the six strobes of 10, 1 and 0.5 mV
let comp_hold = 1
let k = 1
while k < 7
  if held[k] < 0.5
    let comp_hold = 0
  end
  let k = k + 1
end
echo "resolution_mv = $&resolution_mv"
echo "comp_hold = $&comp_hold"
echo "t_decide_ns = $t_decide"
echo "i_cmp_ua = $i_cmp"
.endc
.end
