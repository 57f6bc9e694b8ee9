alcitrim rrange: the resistive range's cells reading each gear, IN loaded as in RANGE > 0
* tia, tia_gears, rbuf and ovr (with its level_down) as the top cell wires them, the bias's
* switched outputs as 2 uA sinks, and IN loaded as in RANGE > 0: the electrode's 100 pF, 7 pF
* of pair gates and wiring, and Cs (20 pF into the differentiator's virtual ground) behind
* the integrator's closed reset switch, 2.5 kOhm; that node is V1, which ovr also sees
* (architecture, section 10). One transient, one frame a current: each gear reads zero, its
* full scale and twice its full scale (gear 1 also 200 nA, its calibration point); RANGE
* moves to the next gear 30 us into a gear's last frame, and the register takes it at the
* next RST rise. The run starts in gear 1: starting guesses hold the register there while the
* operating point is solved (.ic on its latches). benches/rrange_post.py reads the frames
* (rrange.dat).
.include cells/tia.spice
.include cells/tia_gears.spice
.include cells/rbuf.spice
.include cells/ovr.spice
.include cells/level_down.spice
vvdd  vdd  0 {vdd}
vvddl vddl 0 {vddl}
* ---- VCM from its buffer: about 1 kOhm and 20 pF
vvcm  vcm_drive 0 1.65
rvcm  vcm_drive vcm 1k
cvcm  vcm 0 20p
* ---- RST at VDD, as its level shifter gives it, through 2k with 10 ns edges
vrst  rst_d 0 dc {vdd} PULSE({vdd} 0 50u 10n 10n 49.98u 100u)
rrst  rst_d rst 2k
brstb rstb_d 0 v = {vdd} - v(rst_d)
rrstb rstb_d rstb 2k
* ---- RANGE0..2 at VDD through 2k; the control section writes their patterns
vr0   r0_d 0 dc {vdd} PWL(0 {vdd} 1 {vdd})
vr1   r1_d 0 dc 0 PWL(0 0 1 0)
vr2   r2_d 0 dc 0 PWL(0 0 1 0)
rr0   r0_d r0 2k
rr1   r1_d r1 2k
rr2   r2_d r2 2k
* ---- the input current (positive into IN) and IN's load in RANGE > 0
iin   0 in_i dc 0 PWL(0 0 1 0)
viin  in_i in 0
cel   in 0 100p
cin   in 0 7p
rsw   in v1 2.5k
ccs   v1 0 20p
* ---- the bias's switched outputs: 2 uA sinks (ACT is 1 throughout)
iibt  ib_tia 0 2u
iibr  ib_rbuf 0 2u
iibo  ib_ovr 0 2u
* ---- the cells as the top cell wires them, with its route loads
xgears vdd 0 s f gs r0 r1 r2 rst rstb act actb hs hsb tia_gears
xtia   vdd 0 vcm s f hs hsb act actb ib_tia tia
xrbuf  vdd 0 s gs outr rst rstb act actb ib_rbuf rbuf
xovr   vdd 0 vcm v1 gs rst rstb act actb ovr_h ib_ovr ovr
xlovr  vddl 0 ovr_h ovr level_down
rws   in s 2
cws   s 0 18f
cwf   f 0 18f
cwgs  gs 0 110f
cwact act 0 73f
cwactb actb 0 73f
* ---- OUTR into the converter: 5 pF and the 2 pF sampling capacitor, tracking 10 us before
* each sample (39.5..49.5 and 89.5..99.5 us), discharged between
coutr outr 0 5p
vsmp  smp 0 PULSE(0 1 39.5u 1n 1n 9.998u 50u)
ssmp  outr smp_cap smp 0 smpswitch
sdump smp_cap 0 0 smp dumpswitch
csmp  smp_cap 0 2p
.model smpswitch sw vt=0.5 vh=0 ron=500 roff=1e12
.model dumpswitch sw vt=-0.5 vh=0 ron=500 roff=1e12
* ---- OVR into an sg13g2_inv_1 at VDDL
xovrn ovr_load ovr 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u
+ ps=2.16u
xovrp ovr_load ovr vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p
+ pd=2.92u ps=2.92u
* the register at gear 1 (X0 = 1) while the operating point is solved; the transient starts
* from that state, which the latches hold
.ic v(xgears.xreg.x0)={vdd} v(xgears.xreg.y0)=0 v(xgears.xreg.x1)=0
.ic v(xgears.xreg.y1)={vdd} v(xgears.xreg.x2)=0 v(xgears.xreg.y2)={vdd}
* as the range register's own bench: second-order gear, trtol = 1 (a CLK rise stopped
* default settings with 'timestep too small')
.option maxord=2 trtol=1
.control
set num_threads=1
* frames: gear, share of full scale (gear 1's 0.2 is 200 nA); the post script takes each
* frame's gear and current from the RANGE pins and i(viin)
compose fg values 1 1 1 1 2 2 2 3 3 3 4 4 4 5 5 5 6 6 6 7 7 7
compose fs values 0 0.2 1 2 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2
let nf = length(fg)
let vd = @vvdd[dc]
* the current: steps at each frame's start, 10 ns edges
let ilast = 0
set pw = ( 0 0 )
let k = 1
while k < nf
  let t0 = k * 100u
  let t1 = t0 + 10n
  let ik = fs[k] * 1u * sqrt(10) ^ (fg[k] - 1)
  set pw = ( $pw $&t0 $&ilast $&t1 $&ik )
  let ilast = ik
  let k = k + 1
end
alter @iin[pwl] = [ $pw ]
* RANGE: each bit moves 30 us into the frame before its gear's first
foreach b 0 1 2
  let last = 1
  let lv = 0
  if $b = 0
    let lv = vd
  end
  set rw = ( 0 $&lv )
  let k = 1
  while k < nf
    if fg[k] <> fg[k - 1]
      let bit = floor(fg[k] / 2 ^ $b) - 2 * floor(fg[k] / 2 ^ ($b + 1))
      let nv = bit * vd
      let t0 = (k - 1) * 100u + 30u
      let t1 = t0 + 10n
      set rw = ( $rw $&t0 $&lv $&t1 $&nv )
      let lv = nv
    end
    let k = k + 1
  end
  alter @vr{$b}[pwl] = [ $rw ]
end
let tstop = nf * 100u
save v(outr) v(rst) v(ovr) v(in) v(vcm) v(vddl) v(r0) v(r1) v(r2) i(viin)
tran 0.2u $&tstop 0 0.2u
set wr_singlescale
set wr_vecnames
option numdgt=12
let iin = i(viin)
wrdata rrange.dat v(outr) v(rst) v(ovr) v(in) v(vcm) v(vddl) v(r0) v(r1) v(r2) iin
.endc
.end
