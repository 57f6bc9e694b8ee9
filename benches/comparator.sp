comparator bench: trip point at two common modes, resolution, decision time, current
.include cells/comparator.spice
* Stand-ins: an ideal 2 uA sink on IB (the bias block's output); INP and INN from ideal
* sources; 20 fF on COMP (the level_down input). STROBE at VDD level, 10 ns edges, 1 us wide.
* Each bisection step is one transient: the operating point sets the preamplifier at the step's
* INP - INN (the preamp settles in microseconds, so a new level needs it), then one strobe
* at 0.5 us; COMP is read at 1.45 us, just before STROBE's fall (where the controller reads
* it). The third transient below checks that COMP holds through STROBE's fall and between
* strobes.
VDD VDD 0 {vdd}
VINN INN 0 1.65
VINP INP 0 PWL(0 1.65 1 1.65)
VST ST 0 PULSE(0 {vdd} 0.5u 10n 10n 1u 60u)
IB IBN 0 2u
X1 VDD 0 INP INN ST COMP IBN comparator
CL COMP 0 20f
* second-order gear and trtol = 1 carry the solver through STROBE's edges, where two of 30
* mismatch samples stopped with "timestep too small" under the default settings (numerical)
.option method=gear reltol=1e-4 noinit maxord=2 trtol=1
.control
set num_threads=1
* ---- bisection of INP - INN for COMP's trip at INN = 1.65 V and 2.15 V ----
foreach vn 1.65 2.15
  alter vinn dc = $vn
  set lo = -0.02
  set hi = 0.02
  let k = 0
  while k < 14
    let mid = ($lo + $hi)/2
    let vp = $vn + mid
    alter @vinp[pwl] = [ 0 $&vp 1 $&vp ]
    tran 5n 1.45u
    let c = v(comp)[length(time)-1]
    let h = v(vdd)[0]/2
    let tend = time[length(time)-1]
    if tend < 1.44e-6
      echo "warning: transient stopped early at $&tend"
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
* ---- resolution: smallest overdrive (from the trip at 1.65 V) that decides both ways ----
alter vinn dc = 1.65
set res = 1
foreach od 1e-3 5e-4 2e-4 1e-4 5e-5 2e-5
  let okk = 1
  foreach sg 1 -1
    let vp = 1.65 + $trip1 + $sg * $od
    alter @vinp[pwl] = [ 0 $&vp 1 $&vp ]
    tran 5n 1.45u
    let c = v(comp)[length(time)-1]
    let h = v(vdd)[0]/2
    if $sg > 0
      if c < h
        let okk = 0
      end
    else
      if c > h
        let okk = 0
      end
    end
    destroy all
  end
  if okk > 0.5
    if $res > $od
      set res = $od
    end
  end
end
let resolution_mv = $res * 1000
echo "resolution_mv = $&resolution_mv"
* ---- decision time at 10 mV overdrive, both directions, and the supply current ----
* INP - INN - trip: -10 mV, +10 mV from 1 us, -10 mV from 61 us; strobes at 0.5, 60.5 and
* 120.5 us (the preamp's 35 kHz pole settles to 1e-5 in 60 us).
let vlo = 1.64 + $trip1
let vhi = 1.66 + $trip1
alter @vinp[pwl] = [ 0 $&vlo 1u $&vlo 1.01u $&vhi 61u $&vhi 61.01u $&vlo ]
alter vinn dc = 1.65
tran 5n 122u 0 100n
let h = v(vdd)[0]/2
let h90 = v(vdd)[0]*0.9
let h10 = v(vdd)[0]*0.1
meas tran t_up trig v(st) val=$&h rise=2 targ v(comp) val=$&h90 rise=1 td=50u
meas tran t_dn trig v(st) val=$&h rise=3 targ v(comp) val=$&h10 fall=1 td=110u
meas tran iavg avg i(vdd) from=2u to=122u
meas tran c_hold1 find v(comp) at=60u
meas tran c_hold2 find v(comp) at=120u
meas tran c_end find v(comp) at=122u
if c_hold1 > h or c_hold2 < h90 or c_end > h10
  echo "warning: COMP did not hold its decisions between strobes"
end
let t_decide_ns = t_up * 1e9
if t_dn > t_up
  let t_decide_ns = t_dn * 1e9
end
let i_cmp_ua = -iavg * 1e6
echo "t_decide_ns = $&t_decide_ns"
echo "i_cmp_ua = $&i_cmp_ua"
.endc
.end
