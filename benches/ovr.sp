ovr bench: never set in range, set past it, held clear after RST, thresholds
* RANGE = 0 (ACT = 0) for a lead-in and frames 0 to 4, then RANGE > 0 (ACT = 1) for frames 5 to
* 9; frame k starts with RST's rise at 50 + 100 k us (architecture, section 10; design review
* DR42, DR45). V1 as the integrator gives it: VCM in reset, VCM - I t / C1 in integrate, down
* to its floor 1.25 V below VCM: 200 nA with C1 = 9 pF (1.111 V at 100 us), 200 nA with 11 pF,
* 300 nA (V1 at its floor when RST rises), 200 nA with 9 pF, 250 nA. GS: full scale at slow
* (0.93 V below VCM), a gear settling from 1.4 V to 0.85 V below VCM (tau 4 us) from RST's
* rise, 1.05 V below VCM from 20 us into frame 7 to the end of frame 8, then a slow ramp
* through the threshold in frame 9. OVR is read at 99.5 us of each frame. Then DC sweeps give
* the static thresholds, and a supply ramp with RST held high (no clear) shows OVR's power-up
* state.
.include cells/ovr.spice
.include cells/level_down.spice
.param vcm=1.65
VVDD vdd 0 dc {vdd} PWL(0 {vdd} 1 {vdd})
VVDDL vddl 0 dc {vddl} PWL(0 {vddl} 1 {vddl})
* ---- VCM: the chip's reference buffer, 1 kOhm (estimate) and 20 pF at the pin
VVCM vcm_d 0 {vcm}
RVCM vcm_d vcm 1k
CVCM vcm 0 20p
* ---- V1: int_amp's output (about 1 kOhm, estimate), 150 um route
VV1 v1_d 0 PWL(0u {vcm} 50u {vcm} 53u {vcm} 100u {vcm} 150u {vcm-1.11111} 153u {vcm}
+ 200u {vcm} 250u {vcm-0.909091} 253u {vcm} 300u {vcm} 341.667u {vcm-1.25} 350u {vcm-1.25}
+ 353u {vcm} 400u {vcm} 450u {vcm-1.11111} 453u {vcm} 500u {vcm} 550u {vcm-1.25} 553u {vcm}
+ 1050u {vcm})
RV1 v1_d v1 1k
CV1 v1 0 25f
* ---- G(k): the tia's output through the force switch (300 Ohm, estimate), to GS through the
* sense switch (w 1u NMOS, about 10 kOhm); GS line with its seven switches and rbuf: 100 fF
VG g_d 0 PWL(0u {vcm} 550u {vcm} 552u {vcm-0.93} 650u {vcm-0.93} 650.01u {vcm-1.4}
+ 651.01u {vcm-1.27834} 652.01u {vcm-1.18359} 653.01u {vcm-1.1098} 654.01u {vcm-1.05233}
+ 655.01u {vcm-1.00758} 656.01u {vcm-0.972722} 657.01u {vcm-0.945576} 658.01u {vcm-0.924434}
+ 659.01u {vcm-0.90797} 660.01u {vcm-0.895147} 661.01u {vcm-0.88516} 662.01u {vcm-0.877383}
+ 663.01u {vcm-0.871326} 664.01u {vcm-0.866609} 665.01u {vcm-0.862935} 666.01u {vcm-0.860074}
+ 667.01u {vcm-0.857845} 668.01u {vcm-0.85611} 669.01u {vcm-0.854758} 670.01u {vcm-0.853706}
+ 750u {vcm-0.85} 770u {vcm-0.85} 771u {vcm-1.05} 899.7u {vcm-1.05} 900.7u {vcm-0.95}
+ 965u {vcm-0.95} 1045u {vcm-1.05} 1050u {vcm-1.05})
RG g_d g 300
RSENSE g gs 10k
CGS gs 0 100f
* ---- IB: the bias's NMOS output, a 2 uA sink above 0.2 V, always on (its start set by IBON);
* 550 um route
VIBON ibon 0 dc 1 PWL(0 1 1 1)
BIB ib 0 I = 2u * v(ibon) * min(max(v(ib), 0) / 0.2, 1)
CIB ib 0 100f
* ---- RST, RSTB at VDD: the level_up outputs (about 4 kOhm, estimate), 10 ns edges, 300 um
VRST rst_d 0 PULSE(0 {vdd} 50u 10n 10n 49.99u 100u)
VRSTB rstb_d 0 PULSE({vdd} 0 50u 10n 10n 49.99u 100u)
RRST rst_d rst 4k
RRSTB rstb_d rstb 4k
CRST rst 0 55f
CRSTB rstb 0 55f
* ---- ACT, ACTB: the range register's drivers (4 kOhm, estimate); RANGE > 0 taken at 550 us
VACT act_d 0 dc 0 PWL(0 0 550.02u 0 550.03u {vdd})
VACTB actb_d 0 dc {vdd} PWL(0 {vdd} 550.02u {vdd} 550.03u 0)
RACT act_d act 4k
RACTB actb_d actb 4k
CACT act 0 30f
CACTB actb 0 30f
XDUT vdd 0 vcm v1 gs rst rstb act actb ovr ib ovr
* ---- OVR: 300 um route to level_down, then the pin into the controller's sg13g2_inv_1 at VDDL
COVR ovr 0 55f
XLD vddl 0 ovr ovr_pin level_down
XLN ovr_load ovr_pin 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u
+ ps=2.16u
XLP ovr_load ovr_pin vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p
+ pd=2.92u ps=2.92u
CPIN ovr_pin 0 17f
.control
set num_threads=1
save v(vdd) v(vddl) v(ovr) v(ovr_pin) v(v1) v(gs) v(vcm) v(xdut.det) i(vvdd) i(vrstb) i(vvcm)
tran 0.05u 1050u 0 0.2u
* a run stopped at an edge ('timestep too small', seen in 1 of 18 mismatch samples) goes once
* more at the tighter truncation bound trtol = 1, as the comparator bench does
let tend = time[length(time) - 1]
set retried = 0
if tend lt 1049.9u
  set retried = 1
  option trtol=1
  tran 0.05u 1050u 0 0.2u
end
echo "tran_retry = $retried"
let vh = v(vdd)[0] / 2
* a transient that stopped early fails every 0/1 figure (a failed meas keeps an old value)
let tend = time[length(time) - 1]
let ok = tend ge 1049.9u
echo "tran_complete = $&ok"
* ---- OVR at each frame's integrate sample, 99.5 us after RST's rise
let rd = vector(10)
let k = 0
while k < 10
  let ts = 149.5u + k * 100u
  meas tran q find v(ovr) at=$&ts
  let rd[k] = q gt vh
  let k = k + 1
end
* ---- never set at 200 nA (frames 0, 1, 3) or at full scale (frames 5, 6), over whole frames
meas tran m0 max v(ovr) from=50.5u to=150u
meas tran m1 max v(ovr) from=150u to=250u
meas tran m3 max v(ovr) from=350.5u to=450u
meas tran m5 max v(ovr) from=550.5u to=650u
meas tran m6 max v(ovr) from=650.5u to=750u
let n200 = ok & (m0 lt vh) & (m1 lt vh) & (m3 lt vh)
let nfs = ok & (m5 lt vh) & (m6 lt vh)
echo "never_set_200n = $&n200"
echo "never_set_fs = $&nfs"
* ---- set past the threshold: 300 and 250 nA, GS 1.05 V below VCM, the ramp past 1.0 V
let sp = ok & rd[2] & rd[4] & rd[7] & rd[8] & rd[9]
echo "set_past = $&sp"
* ---- held clear for 10 us after RST's rise at 850 us, GS past the threshold throughout
meas tran tclr when v(ovr)=$&vh fall=1 from=849u
meas tran mclr max v(ovr) from=850.5u to=860u
meas tran tarm when v(ovr)=$&vh rise=1 from=850.5u
let tclr_ns = (tclr - 850u) * 1e9
let tarm_us = (tarm - 850u) * 1e6
let clr = ok & (tclr_ns lt 500) & (mclr lt vh) & (tarm_us ge 10)
echo "cleared_10us = $&clr"
echo "t_clear_ns = $&tclr_ns"
echo "t_arm_us = $&tarm_us"
* ---- thresholds below VCM where the detector's output crosses VDD/2: V1 on the 250 nA ramp
* (25 mV/us, frame 4), GS on the slow ramp of frame 9 (1.25 mV/us)
meas tran tdv when v(xdut.det)=$&vh rise=1 from=500u to=550u
meas tran v1x find v(v1) at=tdv
meas tran vcx find v(vcm) at=tdv
let th1 = (vcx - v1x) * 1e3
meas tran tdg when v(xdut.det)=$&vh rise=1 from=960u
meas tran gsx find v(gs) at=tdg
meas tran vcg find v(vcm) at=tdg
let th2 = (vcg - gsx) * 1e3
echo "th_v1_mv = $&th1"
echo "th_gs_mv = $&th2"
* ---- supply current over frame 1 (no event): VDD, and RSTB's driver charging the timer
meas tran ivdd avg i(vvdd) from=150u to=250u
meas tran qrstb integ i(vrstb) from=200u to=250u
let iq = -ivdd * 1e6 - qrstb / 100u * 1e6
echo "iq_ua = $&iq"
* the divider's current from VCM, ACT = 0 and ACT = 1
meas tran ivcm0 avg i(vvcm) from=150u to=250u
meas tran ivcm1 avg i(vvcm) from=950u to=1050u
let iv0 = -ivcm0 * 1e6
let iv1 = -ivcm1 * 1e6
echo "i_vcm_act0_ua = $&iv0"
echo "i_vcm_act1_ua = $&iv1"
* ---- static thresholds: DC sweeps of V1 (ACT = 0) and of G(k) (ACT = 1)
let vc0 = v(vcm)[length(v(vcm)) - 1]
let lo = vc0 - 1.10
let hi = vc0 - 1.25
set sw1 = "$&lo $&hi"
let lo = vc0 - 0.95
let hi = vc0 - 1.05
set sw2 = "$&lo $&hi"
let vd = vh * 2
let vdl = v(vddl)[0]
set vhs = "$&vh"
set vds = "$&vd"
set vdls = "$&vdl"
dc vv1 $sw1 -0.1m
meas dc v1s when v(xdut.det)=$vhs rise=1
meas dc vcs find v(vcm) at=v1s
let th3 = (vcs - v1s) * 1e3
echo "th_v1_static_mv = $&th3"
alter vact dc = $vds
alter vactb dc = 0
dc vg $sw2 -0.1m
meas dc gss when v(xdut.det)=$vhs rise=1
meas dc vcs2 find v(vcm) at=gss
let th4 = (vcs2 - gss) * 1e3
echo "th_gs_static_mv = $&th4"
* ---- power-up: VDD and VDDL ramp from zero over 10 us, the bias starts from 4 to 8 us, RST
* is high with VDD (RSTB low), ACT = 0, V1 at VCM: the clear runs while D rides up with VDD,
* and OVR must still be 0 after D has fallen
alter @vvdd[pwl] = [ 0 0 10u $vds 1 $vds ]
alter @vvddl[pwl] = [ 0 0 10u $vdls 1 $vdls ]
alter @vibon[pwl] = [ 0 0 4u 0 8u 1 1 1 ]
alter @vrst[pulse] = [ 0 $vds 0 10u 10u 1 2 ]
alter @vrstb[pulse] = [ 0 0 0 10n 10n 1 2 ]
alter @vact[pwl] = [ 0 0 1 0 ]
alter @vactb[pwl] = [ 0 0 10u $vds 1 $vds ]
save v(ovr) v(vdd)
tran 0.05u 40u uic
let tend = time[length(time) - 1]
meas tran mpu max v(ovr) from=30u to=40u
let pu = (tend ge 39.9u) & (mpu lt $vhs)
echo "ovr_powerup_0 = $&pu"
.endc
.end
