alcitrim tia_loop: the tia's loop at each gear by Tian's method, IN loaded as in RANGE > 0
* The probe sits between the tia's output F and the force line. Gear k closes the loop
* through the force line's route, force switch k, Rf(k) || Cf(k), S and IN's load: the
* electrode's 100 pF, 7 pF of pair gates and wiring, and Cs (20 pF into the differentiator's
* virtual ground) behind the integrator's closed reset switch, 2.5 kOhm (architecture,
* section 10; design review DR41). T = -1/(1 - 1/(2 (Iv Vi - Vv Ii) + Vv + Ii)) from a
* voltage and a current injection, as the loop and core_loop benches compute it; the margin
* is 180 deg plus T's phase, unwrapped from 1 Hz, at the worst unity crossing.
* Figures: pm_gk_deg and fc_gk_khz for k = 1..7, pm_min_deg (printed only when all seven
* gears cross), t0_g1_db (T at 1 Hz on gear 1: the amplifier's A0 with HS = 1, as 850 kOhm
* hardly loads it), t0_g7_db (T at 1 Hz on gear 7, HS = 0), iq_hs_ua and iq_ua (the tia's
* supply current at the operating point with HS = 1 and HS = 0). A gear without a crossing
* prints no margin and says so.
.include cells/tia.spice
.include cells/tia_gears.spice
* supply, decoupled at the pin; vitia reads the tia's own current
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
cvdd vdd 0 1n
vitia vdd vdd_tia 0
* VCM from its buffer: about 1 kOhm and 20 pF
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 1k
cvcm vcm 0 20p
* IN as in RANGE > 0; no input current (the electrode is a current source)
iin 0 in dc 0
cel in 0 100p
cin in 0 7p
rsw in v1 2.5k
ccs v1 0 20p
* IN to S: 200 um of Metal3, estimated
rroute in s 3.5
* IB: a copy of the bias cell's output mirror sinks 2 uA
iref vdd nb 2u
xmb nb nb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xmo ib nb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
* the range register's outputs at VDD through a driver's 1 kOhm, set for each gear below
ven1 en1_s 0 0
ven2 en2_s 0 0
ven3 en3_s 0 0
ven4 en4_s 0 0
ven5 en5_s 0 0
ven6 en6_s 0 0
ven7 en7_s 0 0
vhs hs_s 0 0
vhsb hsb_s 0 0
vact act_s 0 {vdd}
vactb actb_s 0 0
ren1 en1_s en1 1k
ren2 en2_s en2 1k
ren3 en3_s en3 1k
ren4 en4_s en4 1k
ren5 en5_s en5 1k
ren6 en6_s en6 1k
ren7 en7_s en7 1k
rhs hs_s hs 1k
rhsb hsb_s hsb 1k
ract act_s act 1k
ractb actb_s actb 1k
xtia vdd_tia 0 vcm s fx hs hsb act actb ib tia
* Tian's probe: series source from F to the force line, shunt source into F
vlp fx fr dc 0 ac 0
ilp 0 fx dc 0 ac 0
* force line from the tia to the switches: 250 um of Metal3, 8 um wide, estimated
rfr fr fl 1
cfr fl 0 46f
xg vdd 0 s fl gs en1 en2 en3 en4 en5 en6 en7 gear_net
* GS: rbuf's input switch and pair
cgs gs 0 0.2p
.control
set num_threads=1
set pmmin = 1000
set miss = 0
* HS = 1 on gears 1 to hsgears, as the range register decodes it: gear 4's input pole
* (45 kHz) lies too low for the slow compensation
set hsgears = 4
let vsupply = @vvdd[dc]
set vsup = "$&vsupply"
foreach g 1 2 3 4 5 6 7
  destroy all
  * the gear's enable and HS from their sources: no reset, no reload of the circuit
  foreach k 1 2 3 4 5 6 7
    alter ven{$k} dc=0
  end
  alter ven{$g} dc=$vsup
  if $g <= $hsgears
    alter vhs dc=$vsup
    alter vhsb dc=0
  else
    alter vhs dc=0
    alter vhsb dc=$vsup
  end
  if $g = 1
    op
    let iq = i(vitia)*1e6
    echo "iq_hs_ua = $&iq"
  end
  if $g = 7
    op
    let iq = i(vitia)*1e6
    echo "iq_ua = $&iq"
  end
  alter vlp acmag=1
  alter ilp acmag=0
  ac dec 10 1 1g
  set vplot = $curplot
  let vx_v = v(fx)
  let ix_v = i(vlp)
  let nvx = length(vx_v)
  set nvx = "$&nvx"
  alter vlp acmag=0
  alter ilp acmag=1
  ac dec 10 1 1g
  let vx_i = v(fx)
  let ix_i = i(vlp)
  strcmp same $curplot $vplot
  let tl = -1/(1-1/(2*({$vplot}.ix_v*vx_i-{$vplot}.vx_v*ix_i)+{$vplot}.vx_v+ix_i))
  let tm = mag(tl)
  let tp = cph(tl)*180/pi
  let fq = real(frequency)
  let n = length(tm)
  * a failed second run leaves the first one's plot current, a short one misses the band:
  * no loop gain then
  if $same = 0
    let n = 0
  end
  if $nvx <> n
    let n = 0
  end
  if fq[length(fq)-1] < 0.99e9
    let n = 0
  end
  let pmg = 1000
  let fcg = 0
  let i = 1
  while i < n
    let a = tm[i-1]
    let b = tm[i]
    if (a-1)*(b-1) <= 0
      if a <> b
        let w = ln(a)/(ln(a)-ln(b))
        let p = 180 + tp[i-1] + w*(tp[i]-tp[i-1])
        if p < pmg
          let pmg = p
          let fcg = fq[i-1]*(fq[i]/fq[i-1])^w/1e3
        end
      end
    end
    let i = i + 1
  end
  let t0 = db(tm[0])
  if n > 50
    if pmg < 1000
      echo "pm_g{$g}_deg = $&pmg"
      echo "fc_g{$g}_khz = $&fcg"
      if pmg < $pmmin
        set pmmin = "$&pmg"
      end
    else
      echo "tia_loop: gear $g has no unity crossing"
      set miss = 1
    end
    if $g = 1
      echo "t0_g1_db = $&t0"
    end
    if $g = 7
      echo "t0_g7_db = $&t0"
    end
  else
    echo "tia_loop: gear $g has no loop gain"
    set miss = 1
  end
end
if $miss = 0
  echo "pm_min_deg = $pmmin"
end
.endc
.end
