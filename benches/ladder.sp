ladder bench: trim_ladder R(A,B) over all 64 codes, SRCH = 0 and 1
.include cells/trim_ladder.spice

* A at 1.65 V (the differentiator's virtual ground), B at 1.9 V (OUT 250 mV above VCM), then
* B at 1.65 V: R = 0.25 V / (I(A) at 1.9 V - I(A) at 1.65 V), so that the switches' leakage
* (47 pA into A at code 31, 70 C, ff, from .op) drops out. Logic pins at 0 or {vdd}.
VDD vdd 0 {vdd}
VA a 0 1.65
VB b 0 1.9
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0
VS srch 0 0
XL vdd 0 a b t0 t1 t2 t3 t4 t5 srch trim_ladder

.control
set num_threads=1
op
let vtmp = v(vdd)
set vsup = "$&vtmp"
* results live in their own plot: each op makes a new current plot
setplot new
set store = $curplot
let unit = 9524
let r0 = vector(64)
let r1 = vector(64)
let s = 0
while s < 2
  let lv = $vsup * s
  alter vs dc = $&lv
  let code = 0
  while code < 64
    let rem = code
    let k = 0
    while k < 6
      let bit = rem - 2 * floor(rem / 2)
      let rem = floor(rem / 2)
      let lv = $vsup * bit
      alter vt$&k dc = $&lv
      let k = k + 1
    end
    op
    let itmp = i(va)
    set opplot = $curplot
    setplot $store
    let ihi = {$opplot}.itmp
    destroy $opplot
    alter vb dc = 1.65
    op
    let itmp = i(va)
    set opplot = $curplot
    setplot $store
    let ilo = {$opplot}.itmp
    destroy $opplot
    alter vb dc = 1.9
    let rv = 0.25 / (ihi - ilo)
    if s = 0
      let r0[code] = rv
    else
      let r1[code] = rv
    end
    let code = code + 1
  end
  let s = s + 1
end
let steps = (r0[1,63] - r0[0,62]) / unit
let r_min_mohm = vecmin(r0) * 1e-6
let r_max_mohm = vecmax(r0) * 1e-6
let step_min_units = vecmin(steps)
let step_max_units = vecmax(steps)
let half_unit_units = (r0[31] - r1[31]) / unit
let r31_mohm = r0[31] * 1e-6
let r31_srch_mohm = r1[31] * 1e-6
echo "r_min_mohm = $&r_min_mohm"
echo "r_max_mohm = $&r_max_mohm"
echo "step_min_units = $&step_min_units"
echo "step_max_units = $&step_max_units"
echo "half_unit_units = $&half_unit_units"
echo "r31_mohm = $&r31_mohm"
echo "r31_srch_mohm = $&r31_srch_mohm"
.endc
.end
