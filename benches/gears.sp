gears bench: DC transfer of each gear at strip level, 10 % to 110 % of full scale, read Kelvin
* The strip form is written into the run folder before the run:
*     python3 benches/gear_strips.py RUN_FOLDER    (gear_strips.spice, one instance a strip)
* A current into S; a bench amplifier (high-gain VCVS, the tia's 0.5 kOhm output resistance)
* holds S at VCM through the closed force switch; the reading is V(S) - V(GS), GS taken
* through the sense switch. Per gear: transimpedance against 850 kOhm / sqrt(10)^(k-1), ratio
* to gear 1 against sqrt(10)^-(k-1), and nonlinearity from 10 to 100 % of full scale about a
* least-squares line. Then the force switch's drop on gear 7 at 1.3 mA, and the leakage into S
* with every switch open (F at VCM as the powered-down tia holds it, no input current).
.include gear_strips.spice
.param vcm=1.65
vvdd vdd 0 {vdd}
* VCM from its buffer: about 1 kOhm and 20 pF
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 1k
cvcm vcm 0 20p
* the input current (swept by the dc analyses below)
iin 0 s dc 0
* bench amplifier: F = VCM + 1e4 (VCM - V(S)) through the output stage's resistance; S stays
* within 0.1 mV of VCM, and the Kelvin reading does not depend on the gain (1e6 cost gmin
* stepping at each sweep's start)
vfref fref 0 {vcm}
eamp fo fref vcm s 1e4
ro fo f 500
* hold path for the leakage point only: 1e15 Ohm (open) until then
vlk vcm slk 0
rlk slk s 1e15
* the enables from DC sources through a gate driver's resistance
ven1 en1_src 0 0
ven2 en2_src 0 0
ven3 en3_src 0 0
ven4 en4_src 0 0
ven5 en5_src 0 0
ven6 en6_src 0 0
ven7 en7_src 0 0
ren1 en1_src en1 1k
ren2 en2_src en2 1k
ren3 en3_src en3 1k
ren4 en4_src en4 1k
ren5 en5_src en5 1k
ren6 en6_src en6 1k
ren7 en7_src en7 1k
* GS: rbuf's input, a gate and its open switch's leakage
cgs gs 0 1p
rgs gs vcm 1e12
xdut vdd 0 s f gs en1 en2 en3 en4 en5 en6 en7 gear_net_strips
.control
set num_threads=1
save v(vdd) v(s) v(gs) v(f) v(xdut.g7) i(vlk)
* ---- leakage into S: every switch open, F at VCM, S held at VCM through vlk
alter eamp gain=0
alter rlk resistance=1
op
let leak = i(vlk) * 1e12
echo "leak_s_pa = $&leak"
alter eamp gain=1e4
alter rlk resistance=1e15
let vtmp = v(vdd)
set vsup = "$&vtmp"
destroy all
setplot new
set store = $curplot
let slope = vector(7)
let inl = vector(7)
let k = 1
while k <= 7
  set kk = "$&k"
  alter ven{$kk} dc = $vsup
  let fs = 1e-6 * sqrt(10)^(k - 1)
  set fsv = "$&fs"
  let ilo = 0.1 * fs
  let ihi = 1.1001 * fs
  let istep = 0.1 * fs
  dc iin $&ilo $&ihi $&istep
  set dcplot = $curplot
  let fs = $fsv
  let y = v(s) - v(gs)
  let x = (vector(11) + 1) * 0.1 * fs
  let xs = x[0,9]
  let ys = y[0,9]
  let xm = mean(xs)
  let ym = mean(ys)
  let b = mean((xs - xm) * (ys - ym)) / mean((xs - xm)^2)
  let dev = ys - ym - b * (xs - xm)
  let nl = 100 * vecmax(abs(dev)) / (b * fs)
  setplot $store
  let slope[k - 1] = {$dcplot}.b
  let inl[k - 1] = {$dcplot}.nl
  destroy $dcplot
  alter ven{$kk} dc = 0
  let k = k + 1
end
let k = 1
let rmax = 0
let nlmax = 0
while k <= 7
  set kk = "$&k"
  let rnom = 850e3 / sqrt(10)^(k - 1)
  let g = 100 * (slope[k - 1] / rnom - 1)
  let r = 100 * (slope[k - 1] / slope[0] * sqrt(10)^(k - 1) - 1)
  let n = inl[k - 1]
  echo "gain_g{$kk}_err_pct = $&g"
  if k > 1
    echo "ratio_g{$kk}_err_pct = $&r"
  end
  echo "inl_g{$kk}_pct_fs = $&n"
  if abs(r) > rmax
    let rmax = abs(r)
  end
  if n > nlmax
    let nlmax = n
  end
  let k = k + 1
end
echo "ratio_err_max_pct = $&rmax"
echo "inl_max_pct_fs = $&nlmax"
* ---- force switch drop on gear 7 at 1.3 x full scale
alter ven7 dc = $vsup
alter iin dc = 1.3e-3
op
let drop = 1000 * (v(xdut.g7) - v(f))
echo "drop_g7_mv = $&drop"
.endc
