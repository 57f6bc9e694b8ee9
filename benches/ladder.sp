ladder bench: R of the trim ladder inside diff_core over all 64 codes with SEARCH low, and at
* code 31 with SEARCH high (the half unit that SEARCH shorts)
* At DC a probe current into X can only leave through the ladder, so R = d(V(x) - V(out)) / dI
* reads the schematic and the extracted core alike.
.param vcm=1.65
vvdd vdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
cvcm vcm 0 100n
* the integrator's output: a low-impedance source, as int_amp drives V1 in reset
vv1 v1_src 0 dc {vcm}
rv1 v1_src v1 200
* the probe current into X (swept by the dc analysis below)
iprobe 0 xdut.x dc 0
* logic pins at VDD level (after the level shifters), through a gate driver's resistance
vt0 t0_src 0 0
vt1 t1_src 0 0
vt2 t2_src 0 0
vt3 t3_src 0 0
vt4 t4_src 0 0
vt5 t5_src 0 0
vs srch_src 0 0
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
rt4 t4_src t4 1k
rt5 t5_src t5 1k
rs srch_src srch 1k
* the bias block's 2 uA sink, with the output resistance of its NMOS mirror
ib ib 0 2u
rib ib 0 50meg
xdut vdd 0 vcm v1 out t0 t1 t2 t3 t4 t5 srch ib diff_core
* the converter's input
cout out 0 5p
.control
set num_threads=1
op
let vtmp = v(vdd)
set vsup = "$&vtmp"
setplot new
set store = $curplot
let unit = 9524
let r0 = vector(64)
let r1 = vector(64)
let s = 0
while s < 2
  let lv = $vsup * s
  alter vs dc = $&lv
  * SEARCH high: code 31 alone, the only code a row reads with SEARCH high
  let code = 31 * s
  let last = 63 - 32 * s
  while code <= last
    let rem = code
    let k = 0
    while k < 6
      let bit = rem - 2 * floor(rem / 2)
      let rem = floor(rem / 2)
      let lv = $vsup * bit
      alter vt$&k dc = $&lv
      let k = k + 1
    end
    dc iprobe -50n 50n 100n
    let vf = v(xdut.x) - v(out)
    let rtmp = (vf[1] - vf[0]) / 100n
    set dcplot = $curplot
    setplot $store
    if s = 0
      let r0[code] = {$dcplot}.rtmp
    else
      let r1[code] = {$dcplot}.rtmp
    end
    destroy $dcplot
    let code = code + 1
  end
  let s = s + 1
end
let steps = (r0[1,63] - r0[0,62]) / unit
let mean_step = (r0[63] - r0[0]) / 63
let rel = (r0[1,63] - r0[0,62]) / mean_step
let r_min_mohm = vecmin(r0) * 1e-6
let r_max_mohm = vecmax(r0) * 1e-6
let step_min_units = vecmin(steps)
let step_max_units = vecmax(steps)
let half_unit_units = (r0[31] - r1[31]) / unit
let step_min_rel = vecmin(rel)
let step_max_rel = vecmax(rel)
let half_unit_rel = (r0[31] - r1[31]) / mean_step
let mean_step_ohm = mean_step
let r31_mohm = r0[31] * 1e-6
let r31_srch_mohm = r1[31] * 1e-6
echo "r_min_mohm = $&r_min_mohm"
echo "r_max_mohm = $&r_max_mohm"
echo "step_min_units = $&step_min_units"
echo "step_max_units = $&step_max_units"
echo "half_unit_units = $&half_unit_units"
echo "mean_step_ohm = $&mean_step_ohm"
echo "step_min_rel = $&step_min_rel"
echo "step_max_rel = $&step_max_rel"
echo "half_unit_rel = $&half_unit_rel"
echo "r31_mohm = $&r31_mohm"
echo "r31_srch_mohm = $&r31_srch_mohm"
.endc
.end
