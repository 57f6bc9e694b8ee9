* frame: the channel's transient harness, with the sources and loads around the macro
* The including deck sets .param vcm, code, srch, vrefc, strobe, rstdc, ramp and drives node
* iset (1 V = 1 nA into IN). rstdc is RST's level for .op, .ac and .noise (1 reset,
* 0 integrate); a transient starts from the frame's reset phase whatever rstdc is. ramp=1
* raises VDD and VDDL from 0 over the first 10 us (start-up bench); ramp=0 holds them.
* Frame (architecture, section 2): RST high 0..50 us, low 50..100 us; with strobe=1 STROBE
* high 88..89 us, with strobe=0 held low (design review DR1); the converter samples OUT at
* 49.5 and 99.5 us. Pin nodes keep their names (in vcm rst stb t0..t5 srch vrefc out comp);
* the ideal sources sit behind them on *_drive nodes.
vvdd  vdd  0 dc {vdd} PWL(0 {vdd*(1-ramp)} 10u {vdd})
vvddl vddl 0 dc {vddl} PWL(0 {vddl*(1-ramp)} 10u {vddl})

* ---- VCM: the chip's reference buffer (design review DR14)
* vvcm keeps its name and value: the noise bench alters its ac
vvcm  vcm_drive 0 {vcm}
* buffer output resistance, estimate; noiseless, VCM noise booked at the pin limit (DR6)
rvcm  vcm_drive vcm 1k noisy=0
* decoupling at the pin
cvcm  vcm 0 20p

* ---- VREFC: the tester's reference through the probe card
* vvrefc keeps its name and value: the trim procedure sets it, decision noise alters its ac
vvrefc vrefc_drive 0 {vrefc}
* source and cable
rvrefc vrefc_drive vrefc 50
* probe card and pad
cvrefc vrefc 0 100p

* ---- logic pins at VDDL, 10 ns edges (design review DR8, DR14)
vrst  rst_drive  0 dc {vddl*rstdc} PULSE({vddl} 0 50u 10n 10n 49.98u 100u)
vstb  stb_drive  0 dc 0 PULSE(0 {vddl*strobe} 88u 10n 10n 0.98u 100u)
vt0   t0_drive   0 {vddl*(code-2*floor(code/2))}
vt1   t1_drive   0 {vddl*(floor(code/2)-2*floor(code/4))}
vt2   t2_drive   0 {vddl*(floor(code/4)-2*floor(code/8))}
vt3   t3_drive   0 {vddl*(floor(code/8)-2*floor(code/16))}
vt4   t4_drive   0 {vddl*(floor(code/16)-2*floor(code/32))}
vt5   t5_drive   0 {vddl*(floor(code/32)-2*floor(code/64))}
vsrch srch_drive 0 {vddl*srch}
* driver output resistance: sg13g2_buf_2 at 1.2 V, 1.1..1.4 ns/pF over ln 2 (typical Liberty)
rrst  rst_drive  rst  2k
rstb  stb_drive  stb  2k
rt0   t0_drive   t0   2k
rt1   t1_drive   t1   2k
rt2   t2_drive   t2   2k
rt3   t3_drive   t3   2k
rt4   t4_drive   t4   2k
rt5   t5_drive   t5   2k
rsrch srch_drive srch 2k

xdut vdd vddl 0 in vcm rst stb t0 t1 t2 t3 t4 t5 srch vrefc out comp alcitrim
xsen in 0 iset sensor

* ---- COMP into the controller: sg13g2_inv_1 at VDDL (the kit's netlist)
xcompn comp_load comp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u
+ ps=2.16u
xcompp comp_load comp vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p
+ pd=2.92u ps=2.92u
* route to the controller, 100 um of Metal2 at 0.17 fF/um
ccomp comp 0 17f

* ---- OUT into the converter (architecture, sections 1 and 7)
* input capacitance
cout  out 0 5p
* sampling capacitor: on OUT for a 10 us tracking window that ends at each sample
* (39.5..49.5 and 89.5..99.5 us, after the 35 us recovery point and STROBE's fall);
* discharged to VSS between windows, the largest kick. sample_kick alters vsmp by name
vsmp  smp 0 PULSE(0 1 39.5u 1n 1n 9.998u 50u)
ssmp  out smp_cap smp 0 smpswitch
sdump smp_cap 0 0 smp dumpswitch
csmp  smp_cap 0 2p
* 500 Ohm sampling switch; open: 1 TOhm
.model smpswitch sw vt=0.5 vh=0 ron=500 roff=1e12
* the same, closed while smp is low
.model dumpswitch sw vt=-0.5 vh=0 ron=500 roff=1e12

* ---- starting guesses for the operating point at each corner (generated; benches/nodesets.py)
.include nodesets.spice
