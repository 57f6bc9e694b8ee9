* frame_core: the sources and loads around the macro, but for the TRIM and SEARCH drivers
* The including harness (frame.spice, or frame_onchip.spice with the trim controller) drives
* the TRIM and SEARCH pins; the deck sets .param vcm, code, srch, vrefc, strobe, rstdc, ramp
* and drives node iset (1 V = 1 nA into IN). rstdc is RST's level for .op, .ac and .noise
* (1 reset, 0 integrate); a transient starts from the frame's reset phase whatever rstdc is. ramp=1
* raises VDD and VDDL from 0 over the first 10 us (start-up and idd benches) and the logic
* drivers with VDDL; ramp=0 holds them.
* Frame (architecture, section 2): RST high 0..50 us, low 50..100 us; with strobe=1 STROBE
* high 88..89 us, with strobe=0 held low (design review DR1); the converter samples OUT and
* OUTR at 49.5 and 99.5 us. Pin nodes keep their names (in vcm rst stb t0..t5 srch vrefc out
* comp rg0..rg2 outr ovr); the ideal sources sit behind them on *_drive nodes.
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

* ---- RST and STROBE at VDDL, 10 ns edges (design review DR8, DR14)
* Under a supply ramp (ramp=1) the drivers sit on VDDL and rise with it from zero: 1 V
* patterns scaled by V(VDDL). Held supplies keep plain sources, since the behavioural ones
* moved the time steps, and with them sample_kick and strobe_kick by a few nanovolts.
.if (ramp == 0)
vrst  rst_drive  0 dc {vddl*rstdc} PULSE({vddl} 0 50u 10n 10n 49.98u 100u)
vstb  stb_drive  0 dc 0 PULSE(0 {vddl*strobe} 88u 10n 10n 0.98u 100u)
.else
vrst  rst_unit   0 dc {rstdc} PULSE(1 0 50u 10n 10n 49.98u 100u)
vstb  stb_unit   0 dc 0 PULSE(0 {strobe} 88u 10n 10n 0.98u 100u)
brst  rst_drive  0 v = v(vddl) * v(rst_unit)
bstb  stb_drive  0 v = v(vddl) * v(stb_unit)
.endif
* driver output resistance: sg13g2_buf_2 at 1.2 V, 1.1..1.4 ns/pF over ln 2 (typical Liberty)
rrst  rst_drive  rst  2k
rstb  stb_drive  stb  2k
* ---- RANGE0..2 at VDDL through 2k: the code rangecode (0, the integrator-differentiator
* range, unless a deck sets it) on the pins from the start; the register takes it at the
* first RST rise (100 us), and until then holds the operating point's state, RANGE = 0 by
* the starting guesses (benches/nodesets.py). A deck that changes RANGE during the run
* alters vrg0..vrg2's PWL (10 ns edges).
.param rangecode=0
vrg0  rg0_drive  0 dc {vddl*(rangecode-2*floor(rangecode/2))}
+ PWL(0 {vddl*(rangecode-2*floor(rangecode/2))} 1 {vddl*(rangecode-2*floor(rangecode/2))})
vrg1  rg1_drive  0 dc {vddl*(floor(rangecode/2)-2*floor(rangecode/4))}
+ PWL(0 {vddl*(floor(rangecode/2)-2*floor(rangecode/4))} 1 {vddl*(floor(rangecode/2)-2*floor(rangecode/4))})
vrg2  rg2_drive  0 dc {vddl*(floor(rangecode/4)-2*floor(rangecode/8))}
+ PWL(0 {vddl*(floor(rangecode/4)-2*floor(rangecode/8))} 1 {vddl*(floor(rangecode/4)-2*floor(rangecode/8))})
rrg0  rg0_drive  rg0  2k
rrg1  rg1_drive  rg1  2k
rrg2  rg2_drive  rg2  2k
* the routes from the driving gates to the pins: 100 um of Metal2 at 0.169 fF/um each (estimate;
* the kit's libs.tech/librelane/config.tcl, LAYERS_RC). Without them a pin node held only its
* shifter's gate, and long runs at ngspice's default reltol stopped there ('timestep too small')
cwrst  rst   0 17f
cwstb  stb   0 17f
cwrg0  rg0   0 17f
cwrg1  rg1   0 17f
cwrg2  rg2   0 17f
xdut vdd vddl 0 in vcm rst stb t0 t1 t2 t3 t4 t5 srch vrefc out comp rg0 rg1 rg2 outr ovr
+ alcitrim
xsen in 0 iset sensor

* ---- COMP into the controller: sg13g2_inv_1 at VDDL (the kit's netlist)
xcompn comp_load comp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u
+ ps=2.16u
xcompp comp_load comp vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p
+ pd=2.92u ps=2.92u
* route to the controller, 100 um of Metal2 at 0.17 fF/um
ccomp comp 0 17f

* ---- OVR into the system's logic: sg13g2_inv_1 at VDDL, 100 um of Metal2
xovrn ovr_load ovr 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u
+ ps=2.16u
xovrp ovr_load ovr vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p
+ pd=2.92u ps=2.92u
covr  ovr 0 17f

* ---- OUT and OUTR into the converter (architecture, sections 1, 7 and 10)
* input capacitance
cout  out 0 5p
coutr outr 0 5p
* sampling capacitor: on OUT for a 10 us tracking window that ends at each sample
* (39.5..49.5 and 89.5..99.5 us, after the 35 us recovery point and STROBE's fall);
* discharged to VSS between windows, the largest kick. sample_kick alters vsmp by name
vsmp  smp 0 PULSE(0 1 39.5u 1n 1n 9.998u 50u)
ssmp  out smp_cap smp 0 smpswitch
sdump smp_cap 0 0 smp dumpswitch
csmp  smp_cap 0 2p
* OUTR's own sampling capacitor, switched alike
ssmpr outr smpr_cap smp 0 smpswitch
sdumpr smpr_cap 0 0 smp dumpswitch
csmpr smpr_cap 0 2p
* 500 Ohm sampling switch; open: 1 TOhm
.model smpswitch sw vt=0.5 vh=0 ron=500 roff=1e12
* the same, closed while smp is low
.model dumpswitch sw vt=-0.5 vh=0 ron=500 roff=1e12

* ---- starting guesses for the operating point at each corner (generated; benches/nodesets.py)
.include nodesets.spice
