# alcitrim cells

The channel works in 100 us frames (architecture, section 2): a 50 us reset phase clears C1
and a 50 us integrate phase lets the input current ramp V1 down, while the differentiator
turns that slope into a level at OUT. Each block below is described as a new colleague needs
it: what it does, why it is sized the way it is, and what to watch when changing it. The sizes
and their short reasons sit beside each device in cells/; the figures here come from the
project's benches, with the run named.

## integrator (cells/integrator.spice)

int_amp is a folded cascode with a PMOS pair at VCM: a 40 uA tail, 28 uA folding sinks and
8 uA branches, NMOS cascodes in weak inversion for a low Vdsat near the V1 floor (VCM - 1.15 V),
and a low-voltage cascode mirror on top. Each input device has 800 um^2 of gate, because the
1 kHz noise at 70 C sets the input-referred current noise through the 100 pF electrode
(architecture, section 5). The pair's bulk sits on its own source well, so IN carries no well
junction and no well leakage.

C1 is two 57.68 um cap_cmim squares, with the bottom plate (the one with substrate parasitics)
on the driven node V1. The reset switch is a transmission gate with a wide NMOS, which puts
Ron's pole far above the reset-phase crossover, and a 1 um PMOS: the PMOS's gate-induced drain
leakage into IN grows with its width at 70 C and ff. int_amp and the switch (int_c1sw) are
separate subcircuits so that the loop bench can break the loop at int_amp's output.

In RANGE > 0 the integrator steps aside for the resistive range: a NOR of RST and PD (ACT)
keeps the reset switch closed, so that IN, V1 and C1 sit at one node that the tia holds, and a
PMOS pulls int_amp's IB diode to VDD while the bias cuts its sink, so that int_amp draws
nothing and puts no current into IN (two loops holding one node through the switch's
resistance would split the electrode's current). The NOR and its inverter are sized as
level_up's outputs were, so RST's edges reach the switch as fast as before.

IN sits at VCM plus int_amp's input offset. A resistive path across the electrode therefore
draws Vos/R as signal, and no two-sample difference removes it. The offset bench prints
V(IN) - VCM under mismatch (row integrator_input_offset); an auto-zeroed integrator is the way
past it.

## diff_core (cells/diff_core.spice, drawn by layout/diff_core.py)

The differentiator: Cs = 20 pF from V1 into the virtual ground X, R (trim_ladder, about
1.2 MOhm at code 31 with the half unit in) from X to OUT, and Cf = 1 pF across R, so that
R x Cf = 1.2 us damps the loop. diff_amp holds X at VCM, so OUT = VCM + R x Cs x (-dV1/dt),
and with C1 = 10 pF the transimpedance R x Cs / C1 is 2.4 MOhm at code 31.

Cs is four 5 pF cap_cmim units (57.7 um square) with their top plates on X and their bottom
plates on the driven node V1; Cf's top plate is on X too and its bottom plate on OUT, so the
quiet node only ever sees top plates. The ladder's switched end (A) sits on X, which does not
move with OUT, and its fixed end (B) on OUT.

The drawn core is 244.9 x 208.5 um (51,059 um^2; `make layout`, 2026-12-20):

- Cs is a 2 x 2 block under one TopMetal1 plate on X (a row of five units with Cf would not
  fit 250 um, design review DR27). The same plate reaches Cf, the input pair's INN and the
  ladder's A end, so X is one plate with short stubs.
- diff_amp sits to the right of Cs, with Cf, Cc and Rz above its guard rings.
- The ladder's 161 rppd strips and two dummies lie in one row across the top at a 1.36 um
  pitch, joined by Metal1 straps on the strip heads; the switches and inverters lie under the
  X end in segment order. The bit-0, bit-1 and half-unit switches are longer than their
  segments, so their taps run along the row.
- OUT runs from the amplifier up the right edge to the ladder's B end. OUT and the logic lines
  keep clear of X: the extraction gives 2.8 fF from X to OUT, 0.28 % of Cf (the same run).

![diff_core layout](diff_core_layout.png)

The extracted netlist is flat. Device names are lost (X0, X1, ...), but nets keep the
schematic's names in lower case: `x`, `xa_tail`, `xa_n1`, `xa_n3`, `xa_nz`, `xr_n0`..`xr_n5`,
`xr_nh`, `xr_vpg`, `xr_t<k>b`, `xr_t<k>p`, `xr_srchp`. Benches therefore probe
`v(xdut.xdiff.x)` and find devices by their nets, never by instance name: the loop benches
break the differentiator's loop at every MOS gate on `x` (the schematic's diff_amp INN), and
the noise post script groups rppd strips and switch MOS into the ladder. Magic extracts each
finger of a drawn transistor as a device of its own (295 MOS instances for 219 devices), and
each costs a full model evaluation at every time step, so `make layout` merges the parallel
fingers back into one multi-finger device, as the PCell drew it (layout/merge_fingers.py), and
signoff/alcitrim.toml simulates that netlist; signoff matches it against the schematic as it
does Magic's own. That halved the channel's transients. The extraction's 1,500 coupling
capacitors also made ngspice's Sparse solver slower than KLU (four times, in the channel's
transients timed while the configurations were set up), so the configurations select KLU; the noise and loop decks select Sparse again (KLU breaks .noise
and was slower for their .op and .ac runs), and a command bench whose operating point fails
under KLU is run once more with Sparse.

The planted layout fault tests/faults/layout_tap_off.patch moves the N4 tap two strips early
(segment 4 then holds 14 strips and segment 3 holds 10); LVS refuses it. The trim search
alone would have absorbed it (design review DR25).

### diff_amp (cells/diff_amp.spice)

A two-stage Miller amplifier with a class-A output. The first stage is a PMOS pair with its
bulk on its own source node TAIL (no body effect), which keeps 0.5 V across the tail at
VDD = 3.0 V with VCM + 50 mV, loaded by an NMOS mirror. The second stage is an NMOS common
source at 30 uA. Compensation is a 1.70 pF Miller Cc with an rppd nulling resistor of about
10.4 kOhm, larger than 1/gm2, so the zero lies in the left half plane. The amplifier draws
2 + 20 + 30 = 52 uA.

The unity-gain frequency lies well above the architecture's 6 MHz: near 6 MHz the
reset-phase crossover at code 0 sat only about twice above beta's zero, and the margin was too
thin (doc/design-failures.md keeps that step). core_loop prints the loop crossovers at each
code: 0.65 to 0.67 MHz in reset and 1.4 to 1.8 MHz in integrate at tt (`signoff sim
signoff/diff_core.toml core_loop --corner tt`, 2026-12-20, extracted). The pair is 160 um wide for weak inversion and 320 um^2 a device for flicker
noise; the mirror is long (l = 8 um) for the same reason. The output device's L = 1.5 um keeps
the gain up when OUT is low. In the layout the pair and the mirror are common-centroid (ABBA)
with dummy fingers, the three PMOS sources are one row of 26 units with a dummy at each end,
and ptap and ntap guard rings surround the NMOS and PMOS devices.

### trim_ladder (cells/trim_ladder.spice)

R(A, B) = 0.9 MOhm + (code + 0.5 x !SEARCH) x U + switch residue, with U = 9.524 kOhm. Every
resistor is the one unit strip (rppd, w = 1 um, l = 36.85 um), so ratios track. From A:
segments of 32, 16, 8, 4, 2 and 1 strips, then the half unit (two strips in parallel), then
the fixed 94.5 units: 161 strips in all.

Each segment has a transmission gate across it, closed when its bit is 0. Gate k has
2^(5-k) unit fingers, so Ron_k = 2^k r and every code step is U - r; the whole residue is 63 r.
The PMOS is four times the NMOS's width, which keeps a gate's conductance flat over the switch
nodes' 1.65 to 1.95 V (the NMOS loses what the PMOS gains). The largest-Ron switch (bit 5) sits
next to A, where the voltage does not move with OUT. NMOS gates swing 0..VDD; PMOS gates swing
only 0..VPG, VDD less an NMOS threshold, because an off PMOS with its gate at VDD leaks by
gate-induced drain leakage and made the code steps uneven at fast. An NMOS follower supplies
VPG (it sources the gate charge when a code turns switches off), and two long PMOS diodes form
a sub-uA bleeder that sets its level.

The ladder bench (benches/ladder.sp) instantiates diff_core, so that it reads the extraction,
and reads R at DC: a probe current of +-50 nA into X can leave only through the ladder (Cs and Cf
are open, diff_amp's input is a gate), so R = d(V(x) - V(OUT)) / dI, with no share of any
parasitic capacitance. An earlier form took the current from V1's source at 1 kHz and read the
extraction 0.5 % low, because that source also charges V1's capacitance to the substrate. Its
steps are judged in the architecture's units of 9.524 kOhm at the locked corners, and against
the corner's own mean step (evenness rows), which also holds where the rppd corner moves the
unit itself (design review DR24).

## comparator (cells/comparator.spice)

A preamplifier, a StrongARM latch and an SR latch. The preamp is an NMOS pair of 40 um^2 a
device on a 4 uA cascoded tail, which holds the trip within hundredths of a millivolt from VCM
to VCM + 0.5 V (design review DR3); 400 kOhm rppd loads and 6.1 pF across the outputs
band-limit it to about 35 kHz, so OUT's wideband noise does not reach the decision. The
StrongARM latch is clocked by the buffered STROBE and precharged while STROBE is low; a NOR SR
latch holds COMP until the next STROBE. The SR latch and STROBE's level_up are skewed so that
COMP comes up at 0 from any supply ramp and stays there in normal mode (design review DR20).

The trim's decision noise is the preamp's output noise over its DC gain, read from the preamp
outputs `op` and `om` by name: keep those names. At tt it is 3.08 mV rms at the preamp output
over a DC gain of 13.7, 0.224 mV at the input (trim_noise bench,
`signoff sim signoff/alcitrim.toml trim_noise --corner tt`, 2026-12-20, schematic diff_core).
The latch's own noise is left out, divided as it is by the preamp's gain.

## bias (cells/bias.spice)

A beta multiplier (MN2 = 8 x MN1 over R1 = 185 rppd squares) under a 4 um long PMOS mirror,
with three NMOS outputs that each copy MN1 and sink 2 uA from a PMOS diode in the receiving
block. For start-up, a trickle through four long PMOS devices holds node S high while the core
is dead, and MS6 pours current from PB into NB until MS5 pulls S down, so the zero-current state
cannot hold. The startup bench shows it from a supply ramp; the restart bench clamps NB to VSS
for 20 us from the running operating point and releases it. The planted fault
tests/faults/bias_no_kick.patch removes the kick device and must fail the restart row.

Six outputs now: the integrator's, the differentiator's, the comparator's and ovr's run
always, apart from the integrator's, which an NMOS in series cuts while ACT is high (RANGE > 0);
tia's and rbuf's are cut the same way while ACT is low. Each receiving block also pulls its own
diode node to VDD when its sink is cut, so that a switched-off block draws nothing rather than
a leakage-set current. The core still carries only its own 2 uA; the startup and restart
benches watch the four outputs that run in RANGE = 0.

## level_up and level_down (cells/level_up.spice, cells/level_down.spice)

level_up is an HV inverter on VDDL, two wide HV pull-downs (w/l = 20, for 1.08 V of drive at
ss and 0 C) and a weak cross-coupled PMOS pair at VDD. It is skewed (one PMOS twice the other,
small cap_cmim loads to VDD and VSS on the two sides) so that its output is 0 while VDDL is
absent or still low; without the skew the STROBE shifter fired during the supply ramp and set
COMP at random. level_down is two HV inverters on VDDL; the first takes COMP's VDD-level gate,
which the HV oxide stands. Neither draws static current. Thirteen level_up cells now carry
RST, STROBE, TRIM0..5, SEARCH and RANGE0..2, and two level_down cells COMP and OVR. A cut of
level_up without its output buffers saved 15 % of a channel run, but the channel's operating
point at code 63 in the integrate phase at signal then failed through gmin and source
stepping (the loop bench's case), so the buffers stay (doc/design-failures.md).

## trim_sar (rtl/trim_sar.sv)

The on-chip trim controller, on sg13g2 standard cells at VDDL: a six-step successive
approximation from the MSB, clocked by STROBE's falling edge (the library has no falling-edge
flip-flop, so Yosys puts an inverter on each register's clock). It reads COMP and changes the
code only at that edge, 0.5 us after the comparator has settled (design review DR9). COMP = 1
(gain too high) clears the bit under test. After six decisions DONE = 1, SEARCH = 0 and CODE
holds the result until START is seen low; CODE is 0 while DONE is 0. SEL = 1 puts the
controller's code on the ladder, SEL = 0 the TRIM and SEARCH pins, so the controller sits
between the pins and the ladder's level shifters, and its outputs are the 2 kOhm drivers that
the harness models. RESET_N is asynchronous, active low, and SEL low clears the controller the
same way: a search whose ladder went to the pins, even for one decision between two falls,
ends with DONE low, and START (still high) begins a new one once SEL returns (design review
DR35). A SEARCHING state that no search passes through (no single bit under test, a bit under
test not set in the result, or a bit decided below it), which flops can power up in, returns
to IDLE at the next fall, so every state reaches IDLE or FINISHED within seven falls and DONE
comes within fourteen with START high; the procedure pulses RESET_N before an on-chip search
all the same.

rtl/tb_trim_sar.sv checks it around the real-number model in real 100 us frames: gains over the
whole span and past both ends, mismatch draws, decision noise (where a neighbouring code is
accepted only if the boundary lies within 4 sigma of the noise), SEL = 0 passing every pin
value, a second search, and a monitor that fails any change of the ladder's code away from
STROBE's fall, and SEL dropped across each of the six decisions in turn. rtl/tb_states.sv
starts the controller from every value of its 14 flops, with COMP at 0 and at 1, and counts
the states that miss IDLE or FINISHED after seven falls or DONE after fourteen (the
controller of the last release left 128 of them searching for ever). rtl/tb_reset.sv checks
that no output is x or z after reset in 64 combinations of the inputs, and that an unreset
controller does show unknowns, so that the count can fail.
flow/run_flow.py takes it through the kit's stock OpenROAD flow and times it with OpenSTA at
the slow and fast Liberty corners with a 5 % derate, to a 100 ns period on STROBE with 30 ns
of it for the inputs and outputs. The real window is 99 us for the code and 0.5 us for COMP, so
every path settles within a tenth of its shortest real window. The flow runs on one thread:
with eight, global placement's threads spun on the 78 cells for 150 CPU-seconds.

## tia (cells/tia.spice)

The transimpedance amplifier holds IN, through the gears' summing node S, at VCM and sinks the
electrode's current through the gear in use. It is a two-stage amplifier: a PMOS pair (40u/1u,
4 uA a side, each side with its own source and its bulk on it, so that S sees a gate and no
junction) over an NMOS mirror, and a class-AB output whose floating control devices MPF and MNF
sit between the output gates A and B (Monticelli). Their references cost no extra devices: a
second PMOS diode stacked on IB for the PMOS side, an NMOS diode in M1's drain for the NMOS
side, and M4 twice M3 so that B balances at zero input. The output pair idles at about 35 uA
and sinks or sources 1.3 mA with F 0.4 V from either rail at 3.0 V.

The compensation follows the gear (design review DR41). With HS = 1 (gears 1 to 4) a PMOS
shorts a 165 kOhm rppd between the pair's sources and a 2.65 pF Miller capacitor from B to F
sets about 6 MHz; the loop then crosses at 150 to 820 kHz on Cf(k) across each gear. With
HS = 0 (gears 5 to 7) the degeneration divides the pair's gm by about 6.5 and a second,
38.4 pF capacitor comes in, for 50 to 70 kHz: those gears' input poles (136 kHz, 370 kHz and
about 1 MHz with C_IN = 127 pF) lie above the crossover and need no Cf. Gear 4's pole (45 kHz)
lies under the slow compensation, so HS covers gear 4 too; on the slow one its reading settled
with a 6.6 us time constant. The degenerated pair still switches its whole 8 uA, so the slow
mode slews at 0.2 V/us; the price is the first stage's gain, 83 to 84 dB with HS = 0 against
95 to 98 dB with HS = 1. Kelvin sensing keeps that gain out of the reading: S moves 3 mV at
1 mA, which moves the electrode's potential only.

Powered down (ACT = 0) the tia draws nothing: X goes to VDD (every source off), A to VDD and B
to VSS (both output devices off), F is held at VCM, so that each open force switch has no
voltage across it, and the pair's sources are tied to VCM, so that no node floats in the
operating point (the first cut left T1 and T2 with no DC path, and the solve of the channel's
integrate phase found its matrix singular there).

## tia_gears (cells/tia_gears.spice)

Seven gears, Rf(k) = 850 kOhm / sqrt(10)^(k-1), each built of one unit rppd strip (1 x 20.665
um, 5.38 kOhm with its heads) in series and parallel, so that heads and contacts scale alike and
the gears' ratios hold to their counts: 158, 100 x 2, 79 x 5, 20 x 4, 30 x 19, 6 x 12 and
3 x 19 strips. The even gears need a rational stand-in for sqrt(10), and 50/158 is the smallest
family within 0.1 %: gears 2, 4 and 6 sit 0.072 % high and 5 and 7 0.067 % low by their
counts, which the two-point calibration of gear 1 does not take out. The channel's netlist
writes a gear as one rppd a series string with m for the parallel strings, each lengthened by
0.2725 um a joint for the heads that it merges (exact at tt and 27 C, within 0.09 % at the
corners); the gears bench keeps every strip an instance of its own, because mismatch is drawn
per instance (benches/gear_strips.py writes that form and checks it against the cell).

Cf(k) sits across each Rf(k) with its top plate on S: 3.3, 5.6, 10 and 22 pF on gears 1 to 4,
sized from the tia's loop with C_IN, Ron and the output resistance, and 0.5 pF on gears 5 to 7.
The force switches (F to G(k)) are NMOS scaled to 1.3 times each gear's full scale, 32 um on
gear 7 (86 mV at 1.3 mA at ss, 3.0 V and 70 C); gears 2 to 4 are wider than their drop asks,
because their Ron sits in the loop with Cf (a 1.2 um switch on gear 4 cost 19 degrees). The
sense switches (G(k) to GS) carry no current. Drains, the smaller junctions, sit on G(k), whose
leakage with RANGE = 0 reaches IN through Rf(k).

The range register (design review DR43) takes RANGE at RST's rise into three static latches:
a write pulse, NOR(CLKB, CLK delayed 100 ns by an rppd and a cap_cmim), opens them for 60 to
80 ns. They come up at 0 by sizing and cap_cmim skew, as level_up does. A PMOS tree from VDD
through a 1 MOhm rppd decodes the code onto EN1..EN7, so the chosen enable rises over about
1 us into 0.45 pF; the others are held low by long NMOS pull-downs, mirrored to about 55 nA
each while ACT = 1, so an old enable falls over several us: the new force switch conducts
before the old one stops (make before break), and the tia's loop never opens. While ACT = 0 the
mirror's diode is cut, the pull-downs are fully on, and the register draws nothing. ACT is
RANGE > 0 and HS is RANGE in 1..4. The register's 65 MOS are the cheapest decode found; a
static CMOS decode needed about 72.

## rbuf (cells/rbuf.spice)

A unity-gain two-stage Miller buffer from the resistive range's sense points to OUTR. In
reset its input is G(k), through the sense line GS, in integrate S, so the converter's two
samples give V(S) - V(G(k)) = Rf(k) x I, free of the tia's offset and rbuf's own. Each input
path is an ACT switch in series with a phase switch, the ACT switch on the pin: in RANGE = 0
nothing toggles on S, which is IN (charge there would be integrator offset), and two small PMOS
hold the inner nodes at VDD so that the S-side switch leaks about 1 fA. A PMOS pair (bulk on its
own source, 4 uA tail) over an NMOS mirror and a 10 uA class-A stage drive 5 pF and the
converter's 2 pF, which arrives discharged, and settle to 0.01 % in 2.6 to 3.1 us; A0 is
97 dB, the gain error about 9 ppm, the reading's nonlinearity under 1 uV. Powered down, OUTR is
held at VSS, which the frame benches use to see that a run stayed in RANGE = 0.

## ovr (cells/ovr.spice)

A continuous-time comparator, SIG against a tap T, and a NOR SR latch with a timed clear.
T comes from an rppd divider on VCM (0.42 to 0.57 uA): 15/51 of VCM with ACT = 0, where SIG is
V1 and the threshold lies 1.165 V below VCM, the middle of the window between 200 nA with C1
at -10 % (1.111 V) and the integrator's floor (1.22 V); 15/38 of VCM with ACT = 1, where SIG is
GS and the threshold lies 1.00 V below VCM, between full scale (0.77 to 0.93 V over the
corners) and the tia's headroom (design review DR42). The clear is RST AND D, D being RSTB
through 2.19 MOhm into 6 pF, so the latch is held clear for 10.7 to 14.3 us after RST rises and
armed until the next rise (design review DR45): a V1 still at its floor, or a gear still
settling, cannot set it then.

A current far past range 0 (about 1 mA) is more than int_amp can sink even in the reset phase:
IN then rises above VDD and drags V1 up through the reset switch, and V1 never reaches the floor
that the comparator watches. A high side catches it: an NMOS from VCM with its gate on V1
conducts once V1 lies about an NMOS threshold above VCM (about 1 V with the body effect), pulls a
0.5 uA node H toward VCM, and a PMOS on H then drives 5 to 20 uA into the comparator's mirror
diode, so the mirror pulls N1 down and DET goes high as for a low V1. Nothing in range 0's normal
frames lifts V1 that far outside the clear window, and in a gear V1 sits at IN, at VCM. The capacitor hangs from VDD, so D rides up with the supply and
clears the latch after power-up. A switch holds the idle sense line at VCM in RANGE = 0, where
every sense switch is open and GS would have no DC path.

## alcitrim (cells/alcitrim.spice)

The top cell wires the leaf cells. Its capacitors are estimated route loads, not devices:
route length times 0.183 fF/um on Metal3 (0.169 fF/um on Metal2 inside blocks), from the kit's
libs.tech/librelane/config.tcl (LAYERS_RC, OpenROAD's RC fit). The floorplan assumed is about
700 x 650 um: the integrator at the left edge with IN and VCM, diff_core beside it, the
comparator at the right edge with OUT and COMP, the bias under the integrator and the thirteen
shifters in a row under diff_core, with the logic pins on the bottom edge, and the resistive
range in a strip along the top: tia_gears above IN, the tia beside it, rbuf and ovr at the right
with OUTR and OVR. S, the gears' summing node, joins IN through a 2 Ohm route (100 um of
Metal3), and the tia and rbuf sense S itself, so that the route moves only the electrode's
potential (design review DR44). Route lengths: IN
50 um, V1 150, OUT 250, VCM 350, bias lines 150, 300 and 550, RST and RSTB 300, STROBE 300,
TRIM and SEARCH 150, COMP 300 to level_down and 30 to the pin. The drawn diff_core carries no
such loads: its extraction gives its own.

## The real-number model (model/alcitrim.sv)

The model reads like the channel's equations: in integrate OUT sits at VCM plus its offset
plus R(code, SEARCH) x Cs/C1 x I, in reset at VCM plus its offset, and each phase adds one
held noise draw with the rms that .noise gives for one sample (design review DR17). R is the
ladder's fixed part with its switch residue, the six binary segments and the half unit.
Above the integrator's floor the reading folds back through R x Cf (DR7). The comparator
decides OUT's level against VREFC plus its trip offset and a decision-noise draw. OUT steps to
its level at each phase change, because the converter samples long after the loops settle.

Every parameter is a variable that the bench fills in from block runs at the same corner
(model/blocks.py): the ladder's R at eight states by the probe-current method on the
extracted core, R x Cs and C1 from the imaginary part of a 10 Hz AC run, the offsets, the
preamplifier's trip offset and gain, the integrator's floor, and OUT's noise in each phase
from a .noise of the channel. The mismatch spreads come from ten fixed-seed instances of
diff_core and of the integrator and comparator under the kit's mismatch sections; the
ladder's spread is pooled into one strip sigma. The model bench then runs the production
trim on the nominal model and on 200 draws with decision noise, reads each at 27, 0 and 70 C,
and reads the transistors at 100 nA at the model's code. The kit's mismatch sections also
move the ladder's mean by about +0.11 %, which the bench prints but the draws leave out, so
the five transistor trim samples of doc/trim-mc.md sit about 0.08 % above the draws' mean
(model bench, `signoff sim signoff/alcitrim.toml model --corner tt`, 2026-12-20).

## The bench harness (benches/frame.spice, benches/frame_core.spice)

Every transient bench and the command benches drive the macro through the same harness:
frame_core.spice holds the supplies, references, RST and STROBE and the loads, and
frame.spice adds the TRIM and SEARCH drivers (frame_onchip.spice puts the trim controller
there instead). Logic pins come from a sg13g2_buf_2 at VDDL, modelled as 2 kOhm with 10 ns
edges; under a supply ramp (the startup and idd benches) the drivers sit on VDDL and rise
with it from zero. VCM comes
from an on-chip buffer's 1 kOhm (an estimate, noiseless: VCM noise is booked at the pin limit of
10 nV/rtHz, design review DR6) with 20 pF of decoupling; VREFC from the tester through 50 Ohm
with 100 pF of probe card and pad. COMP drives a sg13g2_inv_1 at VDDL and 100 um of Metal2. OUT
drives the converter's 5 pF and its 2 pF sampling capacitor, which is discharged to VSS between
10 us tracking windows (39.5 to 49.5 us and 89.5 to 99.5 us). The windows start after the 35 us
recovery point and after STROBE's fall. OUTR has its own 5 pF and sampling capacitor, switched
alike, and OVR drives a sg13g2_inv_1 as COMP does. RANGE0..2 come from the same drivers, set
to the deck's rangecode (0 unless a deck sets it); a deck that changes RANGE during a run
alters their PWL. The converter must track for that long: with a 2 us
window the kick left 2.78 mV in a zero-input reading, with 10 us it leaves 3.3 uV
(1.4 pA) at tt (sample_kick bench in `make test`, 2026-12-20), which every reading carries as
offset.

The harness includes benches/nodesets.spice, and the comparator bench
benches/nodesets_comparator.spice: starting guesses for the operating point, generated by
`make nodesets` (benches/nodesets.py) and committed. The kit's compiled PSP models bring no
Newton voltage limiting, so from ngspice's all-zero start the direct solve diverges in the
bias, the level shifters and the latches, and every run used to fall back to dynamic gmin
stepping: about 1,700 iterations at tt and 5,000 at fast, against 5,800 for a whole 200 us
offset transient. From the guesses the solve converges in 15 to 30 iterations, and ngspice
releases them before it converges again, so the point is the circuit's own. Measured on
2026-12-20 with `signoff sim` on the extracted core, against the clean-clone CI run of 12:04
UTC without guesses: the offset bench's 30 fast samples read the same offsets within
0.016 pA (24 of 30 converged directly with guesses that lacked the core's inner nodes; with
the extracted core's own node names, as now, one of the six that had not converged did so in
15 iterations), the trim at tt reached the same code and gain (2.39171 MOhm), the
comparator's 30 trips at tt were equal to the last digit, and the noise bench gave the same
figures. Its run at tt took 12 s against 194 s in that CI run, which ran on a loaded machine;
on one quiet machine the offset deck's operating point at fast took 0.17 s with guesses and
13.4 s without.
The guesses are one block for each corner and for the reset and integrate phases, picked by
`.if` on the deck's vdd and rstdc; the TRIM and SEARCH level shifters and the ladder's
switches follow the deck's code, and the VREFC and VCM pins the deck's vrefc and vcm (a trim
decision's VREFC, 0.48 V above the trip, sent its solve into gmin stepping from a guess of
1.65 V). A deck whose state lies far from every block (a crossed
corner, a case at signal) falls back to gmin stepping as before. The integrate phase's points
are solved from the reset phase's: from nothing, the channel with the resistive range solved
its integrate phase only by gmin stepping, for minutes a state.

The range register is a latch, and a latch's state at the operating point is whatever the
solve lands on (design review DR31). The guesses are solved with the register held at 0, and
the benches that need another range hold it there with .ic on its latches (rrange,
Channel.range_frame); the frame benches of range 0 save OUTR, which rbuf holds at VSS only
while powered down, and their post script fails a run whose OUTR left VSS. After a change of a
cell, the harness or the layout, run `make nodesets` again: stale guesses cost time, and a
guess that names a node which no longer exists stops the run, never a wrong result.

## The on-chip trim bench (benches/trim_onchip.py, benches/frame_onchip.spice)

trim_onchip puts rtl/trim_sar.sv into the transistor channel through ngspice's d_cosim with
Icarus (benches/trim_sar_cosim.sv wraps it in one input and one output vector). Its harness,
benches/frame_onchip.spice, is frame.spice with the controller between the pins and the macro:
adc_bridges at half of VDDL read STROBE, COMP, START, SEL, RESET_N and the pins, dac_bridges
at VDDL drive the TRIM and SEARCH lines through the same 2 kOhm as the pins' harness, and
CODE and DONE into 5 pF of pad and probe. The tester's trip search and the final reading run
on the pins' harness, because there SEL is low and the controller only passes static levels:
XSPICE's bridges alone made a decision 1.8 times longer (doc/design-failures.md). The search
itself is one transient of eight frames: the 200 nA reference steps at frame 0's STROBE fall
(89 us), START rises at 98 us, the controller starts at frame 1's fall, decides in frames 2
to 7, and raises DONE at frame 7's fall; the bench reads CODE and DONE at 795 us and then reads
the channel with CODE on the pins.

## Loop gain benches

We measure each amplifier's loop gain with Tian's double injection. A 0 V source in series and
a 0 A source in shunt sit at one point of the loop; one AC run drives the series source, a second
the shunt source, and T = -1 / (1 - 1 / (2 (i_v v_i - v_v i_i) + v_v + i_i)), with v and i read
at the probe node, where the shunt source injects and the series source's positive end sits.
The phase margin is 180 degrees plus T's phase at each unity crossing of |T|, and the least over
all crossings counts.

The integrator's loop is broken at int_amp's output (the integrator stays schematic). The
differentiator's loop is broken at diff_amp's inverting input, so that one function serves the
schematic and the extraction: in the schematic the INN connection of diff_amp's instance moves
to the probe node, and in the flat extraction every MOS whose gate is on `x` does (16 pair
fingers in the drawn core). Every path from OUT back into diff_amp passes those gates, so the
break sees the whole loop, and the bench stops if it finds no such connection. For a single
loop Tian's T does not depend on where the loop is broken, so the input break reads the margin
that a break at the output would.

The loop bench runs the whole channel: int_amp in reset and integrate, diff_amp in reset and
integrate at codes 0, 32 and 63, and both in integrate at signal. In integrate, C1 has no DC
path, so the noise bench's noiseless 20 GOhm resistor across it sets the operating point. At
signal, 55 pA through that resistor puts V1 at VCM - 1.1 V, and a DC sink of 0.5 V / R(code) on
X stands in for the Cs x dV1/dt that holds OUT up during a frame, so OUT sits near VCM + 0.5 V.
The bench prints the operating points it reached.

core_loop runs diff_amp's loop in diff_core alone, for the drawn core's own configuration.
V1 is driven as the integrator drives it. In reset, int_amp follows VCM through the closed
switch, so V1 sees Ron (190 ohm) in series with 1/gm of int_amp's pair (2.4 kohm) in parallel
with IN's 101 pF. In integrate the switch is open and V1 floats above the integrator's
crossover, so Cs sees C1 in series with IN's 101 pF. OUT carries the converter's 5 pF and the
comparator's pair, IB sinks 2 uA through a copy of the bias block's output mirror, VCM comes
through 100 ohm with 10 pF, and the trim pins through 1 kohm. core_loop leaves out the damping
that int_amp's gm x beta gives V1 in integrate, so its integrate margins sit under the whole
channel's: at tt its worst is 76.6 degrees at code 0 in reset, and its integrate cases read
77.5 to 81.6 degrees (same core_loop run).

Both benches start each operating point with gmin stepping and use the Sparse solver
(`.option noopiter sparse`). On the extracted core ngspice's direct solve never converged and
fell back to gmin stepping anyway, so starting there gives the same operating point sooner;
KLU, which the configurations select for the transients, was slower than Sparse for these .op
and .ac runs. The whole channel's loop bench has since moved to the harness's starting
guesses and KLU: its cases at rest converge directly from them. Its cases at signal lie far
from them, so one deck solves each such case's point once (by gmin stepping) and writes it
with wrnodev, and each case's AC runs then take that point as the guess for every node that
the harness guesses; a guess of the rest state left on the pins beside them made the
differentiator's cases fail to converge at all.

## Noise bench

The noise bench runs .noise in the integrate phase at zero input with the 100 pF electrode and
refers OUT's noise to the input over 1 Hz..10 kHz (in_rms_pa, the specification's row). The
post script groups ngspice's noise generators by block and compares the ladder's share with
the 4kTR of the R that the gain implies (R = gain x C1/Cs). In diff_core the groups are found by
model and nets, so that the flat extraction, whose devices are X0, X1, ..., groups as the
schematic does: the ladder is every rppd strip reached from X through rppd alone, then every
non-capacitor device that touches one of their nets other than diff_core's ports and X (its
switches, their inverters and the VPG rail). The rest of diff_core, the Miller resistor
included, is diff_amp. A body or substrate net joins nothing.

A converter that takes one sample a phase sees OUT's whole band, not 10 kHz. The bench also
prints OUT's noise over 1 Hz..100 MHz in each phase, each from a .noise at that phase's
operating point (1.12 mV in integrate and 0.41 mV in reset at tt), and the noise of one
reading, the two added in power over the gain: 0.50 nA rms at tt and 0.65 nA at fast, against
8.58 pA in 10 kHz (`make test` in the work tree, 2026-12-20, extracted diff_core). Averaging N readings divides it by the square root of N. ngspice has
no periodic noise analysis, so these are estimates.
