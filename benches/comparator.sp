comparator bench: trip at two common modes, resolution and hold in one run, decision time
* The comparator between its neighbours in the top cell; each trip is a bracket of at most
* 10 uV whose ends COMP decided 0 and 1, each decision one short run from the operating point.
* Run by benches/comparator_bench.py, which sets the truncation-error bounds below.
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
* STROBE pin: a sg13g2_buf_2 at VDDL (2 kOhm), 10 ns edges; one strobe at 50 ns
VST st_drive 0 PWL(0 0 50n 0 60n {vddl} 1.04u {vddl} 1.05u 0)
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
* ICLR: a bench element, not in the IP. Off in the trip search; in the resolution run it
* pulls Q1 low through the operating point and the first 0.1 us, clearing COMP to 0
ICLR x1.q1 0 PWL(0 0 1 0)
* second-order gear through STROBE's edges; trtol is set for each run below
.option method=gear reltol=1e-4 noinit maxord=2
* starting guesses for each operating point at each corner (generated; benches/nodesets.py):
* the direct solve converges on them, where from zero it fails over to gmin stepping
.include nodesets_comparator.spice
.control
set num_threads=1
set polydegree = 1
* set before this section by benches/comparator_bench.py: trip_trtol and res_trtol, the
* truncation-error bounds of the trip runs and of the resolution run, and trip_mv, the trip
* at VCM from an earlier run, when only the resolution run is run again
* ---- VDDL and the preamplifier's balance (OP = OM) at INN = 1.65 and 2.15 V, from two
* operating points each: the preamp is linear over +-1 mV
let bal = 0 * vector(2)
let gain = 0 * vector(2)
let trips = 0 * vector(2)
let j = 0
foreach vn 1.65 2.15
  alter vinn dc = $vn
  alter @vinp[pwl] = [ 0 0 1 0 ]
  op
  let op_d = v(x1.op) - v(x1.om)
  let op_vl = v(vddl)
  set tp = "$curplot"
  alter @vinp[pwl] = [ 0 1e-3 1 1e-3 ]
  op
  let op_d = v(x1.op) - v(x1.om)
  set tq = "$curplot"
  setplot const
  let gain[j] = ({$tq}.op_d - {$tp}.op_d) / 1e-3
  let bal[j] = -{$tp}.op_d / gain[j]
  let vl = {$tp}.op_vl
  destroy $tp
  destroy $tq
  let j = j + 1
end
set vddl_level = "$&vl"
if $?trip_mv
  * the resolution run alone: the trip from the earlier run
  let trips[0] = $trip_mv * 1e-3
else
  * ---- trip search at each common mode: each decision one run from the operating point,
  * COMP read 0.1 us after STROBE's rise, before its fall, where the controller reads it. The
  * preamp's balance leaves out the latch's own offset (2.7 mV apart from the trip at the
  * input in one of 30 fast samples), so the next INP - INN comes from the runs' X - Y: early
  * in the regeneration it is linear in INP - INN, and the straight line through two runs'
  * X - Y at the latest time where both lie within 0.5 V crosses zero within a few uV of the
  * trip when both runs lie near it. The search ends when two decisions at most 10 uV apart
  * bracket the trip, which is then their middle. At 2.15 V it starts 5 uV below and above
  * the first trip moved as the preamp's balance and gain move.
  * X - Y on a grid from STROBE's rise + 2 ns to + 32 ns, 20 ps apart, one vector a run
  setplot new
  set gp = "$curplot"
  let tg = 52n + 20p * vector(1501)
  setscale tg
  setplot const
  option trtol=$trip_trtol
  let wb = 10e-6
  let nmax = 24
  let pv = 0 * vector(nmax)
  let pc = 0 * vector(nmax)
  let j = 0
  foreach vn 1.65 2.15
    alter vinn dc = $vn
    * the search range, +-20 mV
    let lo = -0.02
    let hi = 0.02
    let n = 0
    if j = 0
      let p = bal[0]
    else
      let p = bal[1] + (trips[0] - bal[0]) * gain[0] / gain[1] - wb / 2
    end
    while hi - lo > 1.001 * wb and n < nmax
      alter @vinp[pwl] = [ 0 $&p 1 $&p ]
      save v(comp) v(x1.x) v(x1.y)
      tran 1n 0.15u 0 20n
      set tp = "$curplot"
      let tr_end = time[length(time) - 1]
      let tr_c = v(comp)[length(time) - 1]
      let tr_d = v(x1.x) - v(x1.y)
      if tr_end < 0.1499e-6
        echo "error: transient stopped early at $&tr_end"
      end
      setplot $gp
      set ns = "$&n"
      let g$ns = interpolate({$tp}.tr_d)
      setplot const
      let pv[n] = p
      let pc[n] = 0
      let c_now = {$tp}.tr_c
      if c_now > vl / 2
        let pc[n] = 1
        if p < hi
          let hi = p
        end
      else
        if p > lo
          let lo = p
        end
      end
      destroy $tp
      let n = n + 1
      * next INP - INN
      if n = 1
        * the first step: 1 mV towards the trip at 1.65 V, 10 uV across it at 2.15 V
        let step = 1e-3
        if j = 1
          let step = wb
        end
        if pc[0] > 0.5
          let p = p - step
        else
          let p = p + step
        end
      else
        * the line through the last run and the earlier run nearest to it; from the tenth run
        * on, the middle of the bracket
        let ia = n - 1
        let ib = n - 2
        let m = 0
        while m < n - 1
          if abs(pv[m] - pv[ia]) < abs(pv[ib] - pv[ia])
            let ib = m
          end
          let m = m + 1
        end
        setplot $gp
        set sa = "$&ia"
        set sb = "$&ib"
        let g_a = g$sa
        let g_b = g$sb
        let lin = (abs(g_a) le 0.5) * (abs(g_b) le 0.5) * vector(length(tg))
        let k_lin = vecmax(lin)
        let d_a = g_a[k_lin]
        let d_b = g_b[k_lin]
        setplot const
        let d_a = {$gp}.d_a
        let d_b = {$gp}.d_b
        let est = (lo + hi) / 2
        if abs(d_b - d_a) > 1e-6 and n < 10
          let est = pv[ia] - d_a * (pv[ib] - pv[ia]) / (d_b - d_a)
        end
        * the next decision: 10 uV inside the end of the bracket nearer the estimate, when
        * that lands 2 uV or more on the estimate's other side, and closes the bracket; else 5
        * uV past the estimate, away from the nearer end, to make an end near the trip
        let near_hi = est - (hi - wb)
        let near_lo = lo + wb - est
        if est <= lo
          let p = lo + wb / 2
        else
          if est >= hi
            let p = hi - wb / 2
          else
            if near_hi >= wb / 5 and near_hi >= near_lo
              let p = hi - wb
            else
              if near_lo >= wb / 5
                let p = lo + wb
              else
                if est - lo <= hi - est
                  let p = est + wb / 2
                else
                  let p = est - wb / 2
                end
              end
            end
          end
        end
        if p <= lo or p >= hi
          let p = (lo + hi) / 2
        end
      end
    end
    let trips[j] = (lo + hi) / 2
    if hi - lo > 1.001 * wb
      echo "error: trip search at INN = $vn V left a bracket of $&hi - $&lo"
    else
      if j = 0
        let trip_vcm_mv = trips[0] * 1000
        echo "trip_vcm_mv = $&trip_vcm_mv"
      else
        let trip_vcm05_mv = trips[1] * 1000
        echo "trip_vcm05_mv = $&trip_vcm05_mv"
        let trip_shift_mv = (trips[1] - trips[0]) * 1000
        echo "trip_shift_mv = $&trip_shift_mv"
      end
    end
    let j = j + 1
  end
  setplot const
  destroy $gp
end
* ---- one run of alternating overdrives about the trip at 1.65 V: the operating point at
* -10 mV with ICLR clearing the SR latch (it may come up either way), then +od and -od for
* each od below. Each level settles for as many of the preamp's time constants (5.5 us, the
* slow corner's 29 kHz pole) as bring the step from the last level within 2 % of the new
* overdrive; its strobe follows, COMP is read 0.9 us into it (before its fall), 1.5 us into
* it (after its fall) and 0.1 us before the next strobe, and the level changes 2 us after
* STROBE's rise. The first level change comes 0.5 us after the start, once ICLR is off.
* 10 mV gives the decision time, 1 mV and 0.5 mV (the resolution row's bound) are the hold
* row's small overdrives and 0.1 mV the smallest step
alter vinn dc = 1.65
compose ods values 10e-3 1e-3 0.5e-3 0.1e-3
let nod = length(ods)
let nlev = 2 * nod + 1
let lev = 0 * vector(nlev)
let ts = 0 * vector(nlev)
let lev[0] = -10e-3
* the clearing level's strobe time, were there one: its timing sets the first level change
let ts[0] = -1.5u
let k = 1
while k < nlev
  let m = k - 1
  let sg = 1 - 2 * (m - 2 * floor(m / 2))
  let jj = floor(m / 2)
  let lev[k] = sg * ods[jj]
  let settle = 5.5u * ln(abs(lev[k] - lev[k - 1]) / (0.02 * abs(lev[k])))
  * on a 0.1 us grid, so that the PWL's six digits keep every edge where it is computed
  let ts[k] = 0.1u * floor((ts[k - 1] + 2u + settle) / 0.1u + 1)
  let k = k + 1
end
let lprev = trips[0] + lev[0]
set pw = ( 0 $&lprev )
set sw = ( 0 0 )
let k = 1
while k < nlev
  let t0 = ts[k - 1] + 2u
  let t1 = t0 + 10n
  let lv = trips[0] + lev[k]
  set pw = ( $pw $&t0 $&lprev $&t1 $&lv )
  let lprev = lv
  let s0 = ts[k]
  let s1 = s0 + 10n
  let s2 = s0 + 0.99u
  let s3 = s0 + 1u
  set sw = ( $sw $&s0 0 $&s1 $vddl_level $&s2 $vddl_level $&s3 0 )
  let k = k + 1
end
alter @vinp[pwl] = [ $pw ]
alter @vst[pwl] = [ $sw ]
alter @iclr[pwl] = [ 0 1m 0.1u 1m 0.2u 0 ]
let half = 0.5 * vl
let hi90 = 0.9 * vl
let lo10 = 0.1 * vl
* the run ends 0.95 us into the last strobe, once its decision is read
let tstop = ts[nlev - 1] + 0.95u
save v(comp) v(st) i(vdd)
option trtol=$res_trtol
* steps up to 0.5 us between strobes (2 us stopped at fast)
tran 0.1u $&tstop 0 0.5u
* decision time: the +10 mV strobe (the first) raises COMP, the -10 mV one (the second)
* lowers it
let td_up = ts[1] - 1u
let td_dn = ts[2] - 1u
meas tran t_up trig v(st) val=$&half rise=1 targ v(comp) val=$&hi90 rise=1 td=$&td_up
meas tran t_dn trig v(st) val=$&half rise=2 targ v(comp) val=$&lo10 fall=1 td=$&td_dn
let t_decide_ns = t_up * 1e9
if t_dn > t_up
  let t_decide_ns = t_dn * 1e9
end
meas tran iavg avg i(vdd) from=1u to=$&tstop
let i_cmp_ua = -iavg * 1e6
set t_decide = "$&t_decide_ns"
set i_cmp = "$&i_cmp_ua"
let comp_w = v(comp)
set tp = "$curplot"
* COMP at the three reads of each strobe
setplot new
set rp = "$curplot"
* the clearing level has no strobe: three reads before the first level change, unused
let tread = 0.1u * vector(3 * nlev) + 0.1u
let k = 1
while k < nlev
  let tread[3 * k] = ts[k] + 0.9u
  let tread[3 * k + 1] = ts[k] + 1.5u
  let tread[3 * k + 2] = ts[k] + 40u
  if k < nlev - 1
    let tread[3 * k + 2] = ts[k + 1] - 0.1u
  end
  let k = k + 1
end
* the last strobe's later reads fall after the run's end: its decision alone is used
let tread[3 * nlev - 2] = tstop - 20n
let tread[3 * nlev - 1] = tstop - 10n
setscale tread
let cread = interpolate({$tp}.comp_w)
setplot const
* decision at each strobe, and its hold
let right = 0 * vector(nlev)
let held = 0 * vector(nlev)
let k = 1
while k < nlev
  let m = k - 1
  let sg = 1 - 2 * (m - 2 * floor(m / 2))
  let cr = {$rp}.cread
  let ca = cr[3 * k]
  let cb = cr[3 * k + 1]
  let cc = cr[3 * k + 2]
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
