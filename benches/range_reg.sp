range_reg bench: power-up, RANGE taken only at RST's rise, one-hot enables, make before break
* tia_gears (range_reg, its enables loaded by gear_net) through a supply ramp and eleven 100 us
* frames. VDD ramps from 0 over 10 us with RANGE = 7 and CLK low; frame n starts at
* 20 + 100 (n - 1) us with CLK (RST) high for 50 us. RANGE moves 10 us or 90 us into a frame:
*   frame          1    2    3    4    5    6    7    8    9    10   11
*   code taken     7    0    1    2    3    4    5    6    7    3    0
* RANGE pins and CLK/CLKB at VDD level through 2 kOhm with 10 ns edges (the level shifters);
* CLKB rides VDD during the ramp, as level_up's YB does. S is held at VCM and F at
* VCM - 85 mV (10 % of full scale, where the switches need the most gate), so a gear's share
* fr(k) = (V(S) - V(G(k))) / (V(S) - V(F)) = Rf / (Rf + Ron) reads its force switch: the
* switch conducts while fr(k) >= 0.5 (Ron <= Rf). Printed: the largest enable before the first
* rise, VDD's current in RANGE = 0 and 7, a 0/1 that every frame (and the power-up) showed the
* right enables, ACT and HS at 45 and 95 us, and for each change k -> k+1 the overlap (old's fr
* falling through 0.5 less new's fr rising through 0.5) and the new enable's 10 % to 90 % rise.
.param vcm=1.65
* second-order gear, trtol = 1 and 0.2 us steps at most, as the other latch benches: with the
* defaults, or 0.5 to 1 us steps, runs stopped with 'timestep too small' at a CLK rise or in the
* ramp (numerical: ideal capacitors in place of the enables' cap_cmim ran through)
.option maxord=2 trtol=1
* supply ramp
vvdd vdd 0 pwl(0 0 10u {vdd})
* the RANGE pins and CLK/CLKB at VDD level (RANGE = 7 and CLKB ride the ramp), 10 ns edges
vr0 r0s 0 pwl(0u 0 10u {vdd} 30u {vdd} 30.01u 0 210u 0 210.01u {vdd} 230u {vdd} 230.01u 0
+ 410u 0 410.01u {vdd} 430u {vdd} 430.01u 0 610u 0 610.01u {vdd} 630u {vdd} 630.01u 0 810u 0
+ 810.01u {vdd} 930u {vdd} 930.01u 0)
vr1 r1s 0 pwl(0u 0 10u {vdd} 30u {vdd} 30.01u 0 230u 0 230.01u {vdd} 430u {vdd} 430.01u 0
+ 630u 0 630.01u {vdd} 930u {vdd} 930.01u 0)
vr2 r2s 0 pwl(0u 0 10u {vdd} 30u {vdd} 30.01u 0 430u 0 430.01u {vdd} 910u {vdd} 910.01u 0)
vck clks 0 pwl(0u 0 20u 0 20.01u {vdd} 70u {vdd} 70.01u 0 120u 0 120.01u {vdd} 170u {vdd}
+ 170.01u 0 220u 0 220.01u {vdd} 270u {vdd} 270.01u 0 320u 0 320.01u {vdd} 370u {vdd}
+ 370.01u 0 420u 0 420.01u {vdd} 470u {vdd} 470.01u 0 520u 0 520.01u {vdd} 570u {vdd}
+ 570.01u 0 620u 0 620.01u {vdd} 670u {vdd} 670.01u 0 720u 0 720.01u {vdd} 770u {vdd}
+ 770.01u 0 820u 0 820.01u {vdd} 870u {vdd} 870.01u 0 920u 0 920.01u {vdd} 970u {vdd}
+ 970.01u 0 1020u 0 1020.01u {vdd} 1070u {vdd} 1070.01u 0)
vckb clkbs 0 pwl(0u 0 10u {vdd} 20u {vdd} 20.01u 0 70u 0 70.01u {vdd} 120u {vdd} 120.01u 0
+ 170u 0 170.01u {vdd} 220u {vdd} 220.01u 0 270u 0 270.01u {vdd} 320u {vdd} 320.01u 0 370u 0
+ 370.01u {vdd} 420u {vdd} 420.01u 0 470u 0 470.01u {vdd} 520u {vdd} 520.01u 0 570u 0
+ 570.01u {vdd} 620u {vdd} 620.01u 0 670u 0 670.01u {vdd} 720u {vdd} 720.01u 0 770u 0
+ 770.01u {vdd} 820u {vdd} 820.01u 0 870u 0 870.01u {vdd} 920u {vdd} 920.01u 0 970u 0
+ 970.01u {vdd} 1020u {vdd} 1020.01u 0 1070u 0 1070.01u {vdd})
* the shifters' output resistance
rr0 r0s r0 2k
rr1 r1s r1 2k
rr2 r2s r2 2k
rck clks clk 2k
rckb clkbs clkb 2k
* the routes from the shifters: 300 um of Metal3 at 0.183 fF/um each; CLK and CLKB also
* reach the integrator's switch and rbuf and ovr (their gates and 300 um more)
cr0 r0 0 55f
cr1 r1 0 55f
cr2 r2 0 55f
cclk clk 0 150f
cclkb clkb 0 150f
* S: the tia's virtual ground, and IN's 127 pF
vs s_src 0 {vcm}
rs s_src s 10
cin s 0 127p
* F: the tia's output through its 0.5 kOhm
vf f_src 0 {vcm - 0.085}
rf f_src f 500
* GS: rbuf's input
cgs gs 0 1p
* the logic outputs' next stages: the tia, rbuf and ovr gates and a 300 um route each
cact act 0 100f
cactb actb 0 100f
chs hs 0 100f
chsb hsb 0 100f
xdut vdd 0 s f gs r0 r1 r2 clk clkb act actb hs hsb tia_gears
.control
set num_threads=1
save v(vdd) i(vvdd) v(s) v(f) v(act) v(hs) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4)
+ v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.xnet.g1) v(xdut.xnet.g2) v(xdut.xnet.g3)
+ v(xdut.xnet.g4) v(xdut.xnet.g5) v(xdut.xnet.g6) v(xdut.xnet.g7)
tran 10n 1080u 0 0.2u
let vtmp = v(vdd)
let vsup = vtmp[length(vtmp) - 1]
let den = v(s) - v(f)
let fr1 = (v(s) - v(xdut.xnet.g1)) / den
let fr2 = (v(s) - v(xdut.xnet.g2)) / den
let fr3 = (v(s) - v(xdut.xnet.g3)) / den
let fr4 = (v(s) - v(xdut.xnet.g4)) / den
let fr5 = (v(s) - v(xdut.xnet.g5)) / den
let fr6 = (v(s) - v(xdut.xnet.g6)) / den
let fr7 = (v(s) - v(xdut.xnet.g7)) / den
* ---- power-up: every enable, ACT and HS low until the first rise at 20 us
let pmax = 0
let k = 1
while k <= 7
  set kk = "$&k"
  meas tran emax max v(xdut.en{$kk}) from=0 to=19.9u
  if emax > pmax
    let pmax = emax
  end
  let k = k + 1
end
echo "powerup_en_max_v = $&pmax"
* ---- supply current, quiet 20 us: RANGE = 0 (frame 2) and RANGE = 7 (frame 9)
meas tran iq0 avg i(vvdd) from=195u to=215u
meas tran iq7 avg i(vvdd) from=895u to=915u
let idd0 = -1e6 * iq0
let idd7 = -1e6 * iq7
echo "idd_range0_ua = $&idd0"
echo "idd_range7_ua = $&idd7"
* ---- the code of each frame at 45 and 95 us (the power-up at 19 us)
let codes = vector(12)
let codes[0] = 0
let codes[1] = 7
let codes[2] = 0
let codes[3] = 1
let codes[4] = 2
let codes[5] = 3
let codes[6] = 4
let codes[7] = 5
let codes[8] = 6
let codes[9] = 7
let codes[10] = 3
let codes[11] = 0
let ok = 1
let n = 0
while n <= 11
  let j = 0
  while j < 2
    if n = 0
      let tc = 19e-6
    else
      let tc = 20e-6 + (n - 1) * 100e-6 + 45e-6 + j * 50e-6
    end
    if tc < 1079e-6
      let c = codes[n]
      let k = 1
      while k <= 7
        set kk = "$&k"
        let ev = -1
        meas tran ev find v(xdut.en{$kk}) at=$&tc
        if k = c
          if ev < 0.9 * vsup
            let ok = 0
            echo "low enable $kk at $&tc: $&ev"
          end
        else
          if ev > 0.1
            let ok = 0
            echo "high enable $kk at $&tc: $&ev"
          end
        end
        let k = k + 1
      end
      meas tran av find v(act) at=$&tc
      meas tran hv find v(hs) at=$&tc
      let awant = 0
      let hwant = 0
      if c > 0
        let awant = 1
        * HS: the fast compensation, gears 1 to 4
        if c < 5
          let hwant = 1
        end
      end
      if abs(av - awant * vsup) > 0.1 * vsup
        let ok = 0
        echo "wrong ACT at $&tc: $&av"
      end
      if abs(hv - hwant * vsup) > 0.1 * vsup
        let ok = 0
        echo "wrong HS at $&tc: $&hv"
      end
    end
    let j = j + 1
  end
  let n = n + 1
end
echo "onehot_ok = $&ok"
* ---- changes k -> k+1 at the starts of frames 4 to 9 (320 to 820 us)
let omin = 1e9
let tmax = 0
let vhmin = 1e9
let k = 1
while k <= 6
  set kk = "$&k"
  let kn = k + 1
  set kn = "$&kn"
  let t0 = 20e-6 + (k + 2) * 100e-6
  let t1 = t0 + 45e-6
  let ton = 1
  let toff = -1
  let trise = 1
  meas tran ton when fr{$kn}=0.5 rise=1 from=$&t0 to=$&t1
  meas tran toff when fr{$kk}=0.5 fall=1 from=$&t0 to=$&t1
  let ov = (toff - ton) * 1e6
  meas tran vh find v(xdut.en{$kn}) at=$&t1
  let v10 = 0.1 * vh
  let v90 = 0.9 * vh
  meas tran trise trig v(xdut.en{$kn}) val=$&v10 rise=1 td=$&t0 targ v(xdut.en{$kn}) val=$&v90 rise=1 td=$&t0
  let tr = trise * 1e6
  echo "overlap_{$kk}_{$kn}_us = $&ov"
  echo "turn_on_{$kn}_us = $&tr"
  if ov < omin
    let omin = ov
  end
  if tr > tmax
    let tmax = tr
  end
  if vh < vhmin
    let vhmin = vh
  end
  let k = k + 1
end
echo "overlap_min_us = $&omin"
echo "turn_on_max_us = $&tmax"
echo "en_high_min_v = $&vhmin"
.endc
