* trim_ladder -- the differentiator's trimmed feedback resistor R (architecture, sections 3 and 4)
*
* Ports: VDD VSS A B T0 T1 T2 T3 T4 T5 SRCH
*   A, B      the two ends of R. A is the end of the switched segments: connect A to the
*             differentiator's virtual ground X (held at VCM), B to OUT. The switches then sit
*             at the quiet end and see 1.65 V plus a fraction of OUT's swing.
*   T0..T5    trim code, VDD-level logic; bit k = 0 shorts segment k (2^k units).
*   SRCH      VDD-level logic; 1 shorts the half-unit segment (during the trim search).
*
* R(A,B) = 0.9 MOhm + (code + 0.5*!SRCH) x U + switch residue, U = 9.524 kOhm (one strip).
* Built only from one rppd unit strip (w=1u l=36.85u, 9.537 kOhm at typical):
*   A - seg5 (32 strips) - seg4 (16) - seg3 (8) - seg2 (4) - seg1 (2) - seg0 (1)
*     - half (2 strips in parallel) - fixed (94 strips + 2 in parallel = 94.5 units) - B
* 161 strips in all, for the later layout one array of equal strips.
* Switches: transmission gates, binary-weighted in width (Ron_k = 2^k x r): segment k's gate
* has 2^(5-k) fingers of the unit finger (PMOS 6.4 um, NMOS 1.6 um, L 0.45 um). A closed
* switch then leaves 2^k x r where 2^k x U was, so every code step is U - r and the sum of
* all switch resistance is 63 r. The half-unit gate equals bit 0's (r).
* The largest-Ron switch (bit 5) sits next to A, where the voltage does not move with OUT.
* Inverters at VDD make the complements; the PMOS gates swing only up to VPG (see below).
*
* First-cut figures: benches/ladder.sp behind each corner's model lines
* (ngspice-45), 2026-12-19; code steps also in doc/results.md:
*                                      tt           slow         fast
*   r_min_mohm (code 0)                0.9088       0.9957       0.8248
*   r_max_mohm (code 63)               1.5069       1.6497       1.3677
*   step_min_units / step_max_units    0.995/0.997  1.090/1.092  0.902/0.905  (of 9.524 kOhm)
*   half_unit_units                    0.496        0.542        0.451
*   r31_mohm                           1.2031       1.3175       1.0920
*   codestep.sp: R within 0.01% of its final value 10 us after a code change 31 <-> 32.
* The rppd corner alone moves the unit to 0.908 (fast: bcs, 70 C) and 1.095 (slow: wcs, 0 C)
* of 9.524 kOhm; the strip is 0.13% longer than 9.524 kOhm to centre the steps in 0.9..1.1.
* Switch residue 63 r = 2.8 kOhm at tt (0.3% of R at code 0); static current only the VPG
* bleeder (0.04..0.22 uA).

* ---- strings of equal unit strips ----
* trim_ladder_u1: the unit strip: rppd w=1u l=36.85u (260 Ohm/sq: 36.6 squares plus heads;
* 9.537 kOhm from .op at tt). Every resistor of the ladder is this strip, so ratios track.
.subckt trim_ladder_u1 a b VSS
XR a b VSS rppd w=1u l=36.85u b=0 m=1
.ends trim_ladder_u1

* trim_ladder_u2 .. u32: 2, 4, 8, 16, 32 unit strips in series
.subckt trim_ladder_u2 a b VSS
X1 a mid VSS trim_ladder_u1
X2 mid b VSS trim_ladder_u1
.ends trim_ladder_u2

.subckt trim_ladder_u4 a b VSS
X1 a mid VSS trim_ladder_u2
X2 mid b VSS trim_ladder_u2
.ends trim_ladder_u4

.subckt trim_ladder_u8 a b VSS
X1 a mid VSS trim_ladder_u4
X2 mid b VSS trim_ladder_u4
.ends trim_ladder_u8

.subckt trim_ladder_u16 a b VSS
X1 a mid VSS trim_ladder_u8
X2 mid b VSS trim_ladder_u8
.ends trim_ladder_u16

.subckt trim_ladder_u32 a b VSS
X1 a mid VSS trim_ladder_u16
X2 mid b VSS trim_ladder_u16
.ends trim_ladder_u32

.subckt trim_ladder VDD VSS A B T0 T1 T2 T3 T4 T5 SRCH

* -- gate drive. NMOS gates swing 0..VDD from VDD inverters (TkB = !Tk). PMOS gates swing
* 0..VPG from inverters on a lower rail VPG: an off PMOS switch with its gate at VDD leaks by
* gate-induced drain leakage, 50 pA per side of the bit-0 gate at 70 C, ff, falling by half per
* 0.25 V of drain voltage; spread along the ladder that made the code steps uneven by
* +-0.015 unit at fast (ladder bench, first cut, gates at VDD). VPG = VDD less an NMOS
* threshold with body effect: 2.08 V at slow, 2.40 V at tt, 2.74 V at fast (.op), above the
* switch nodes (1.65..1.9 V in range), so the gates still keep the PMOS off.
* XVF: NMOS follower (gate and drain at VDD) sources the gate charge when a code turns
* switches off: R is within 0.01% of its final value 10 us after a code change (codestep.sp,
* all corners; a first cut with a stack of three long PMOS diodes as the rail let VPG sag to
* 0.8 V and R stay 0.6% low for tens of us).
* XD3, XD4: long PMOS diodes, a bleeder of 0.04..0.22 uA (.op) that sets the follower's level.
XVF VDD VDD VPG VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XD3 VPM VPM VPG VPG sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XD4 VSS VSS VPM VPM sg13_hv_pmos w=0.5u l=20u ng=1 m=1
* VDD inverters: TkB = !Tk drives the NMOS gates (small: static loads only)
XIP0 T0B T0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XIN0 T0B T0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XIP1 T1B T1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XIN1 T1B T1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XIP2 T2B T2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XIN2 T2B T2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XIP3 T3B T3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XIN3 T3B T3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XIP4 T4B T4 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XIN4 T4B T4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XIP5 T5B T5 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XIN5 T5B T5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
* VPG inverters: TkP = Tk at 0..VPG drives the PMOS gates; SRCHP = !SRCH likewise
XJP0 T0P T0B VPG VPG sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XJN0 T0P T0B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XJP1 T1P T1B VPG VPG sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XJN1 T1P T1B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XJP2 T2P T2B VPG VPG sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XJN2 T2P T2B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XJP3 T3P T3B VPG VPG sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XJN3 T3P T3B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XJP4 T4P T4B VPG VPG sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XJN4 T4P T4B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XJP5 T5P T5B VPG VPG sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XJN5 T5P T5B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XJPS SRCHP SRCH VPG VPG sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XJNS SRCHP SRCH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* -- segments, from A (virtual ground end) to B --
XS5 A N5 VSS trim_ladder_u32
XS4 N5 N4 VSS trim_ladder_u16
XS3 N4 N3 VSS trim_ladder_u8
XS2 N3 N2 VSS trim_ladder_u4
XS1 N2 N1 VSS trim_ladder_u2
XS0 N1 N0 VSS trim_ladder_u1
* half unit: two unit strips in parallel
XSHA N0 NH VSS trim_ladder_u1
XSHB N0 NH VSS trim_ladder_u1
* fixed 94.5 units = 64 + 16 + 8 + 4 + 2 strips in series, then two in parallel
XF1 NH NF1 VSS trim_ladder_u32
XF2 NF1 NF2 VSS trim_ladder_u32
XF3 NF2 NF3 VSS trim_ladder_u16
XF4 NF3 NF4 VSS trim_ladder_u8
XF5 NF4 NF5 VSS trim_ladder_u4
XF6 NF5 NF6 VSS trim_ladder_u2
XF7A NF6 B VSS trim_ladder_u1
XF7B NF6 B VSS trim_ladder_u1

* -- switches: TG across each segment, closed when its bit is 0 (PMOS gate = TkP, NMOS gate
* = TkB). Unit finger: PMOS 6.4u, NMOS 1.6u, L 0.45u; bit k has 2^(5-k) fingers, so
* Ron_k = 2^k r. The 4:1 width ratio makes the gate's conductance flat over 1.65..1.95 V
* (the NMOS loses what the PMOS gains with voltage; from .op of each device alone at the three
* corners): r = bit-0 gate = 61..63 Ohm at slow, 43..44 at tt, 36..38 at fast, so
* 63 r <= 3.9 kOhm, 0.4% of R at code 0 (slow).
XP5 A T5P N5 VDD sg13_hv_pmos w=6.4u l=0.45u ng=1 m=1
XN5 A T5B N5 VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
XP4 N5 T4P N4 VDD sg13_hv_pmos w=12.8u l=0.45u ng=2 m=1
XN4 N5 T4B N4 VSS sg13_hv_nmos w=3.2u l=0.45u ng=2 m=1
XP3 N4 T3P N3 VDD sg13_hv_pmos w=25.6u l=0.45u ng=4 m=1
XN3 N4 T3B N3 VSS sg13_hv_nmos w=6.4u l=0.45u ng=4 m=1
XP2 N3 T2P N2 VDD sg13_hv_pmos w=51.2u l=0.45u ng=8 m=1
XN2 N3 T2B N2 VSS sg13_hv_nmos w=12.8u l=0.45u ng=8 m=1
XP1 N2 T1P N1 VDD sg13_hv_pmos w=102.4u l=0.45u ng=16 m=1
XN1 N2 T1B N1 VSS sg13_hv_nmos w=25.6u l=0.45u ng=16 m=1
XP0 N1 T0P N0 VDD sg13_hv_pmos w=204.8u l=0.45u ng=32 m=1
XN0 N1 T0B N0 VSS sg13_hv_nmos w=51.2u l=0.45u ng=32 m=1
* half-unit gate: closed while SRCH = 1; the same as bit 0's gate (r)
XPH N0 SRCHP NH VDD sg13_hv_pmos w=204.8u l=0.45u ng=32 m=1
XNH N0 SRCH NH VSS sg13_hv_nmos w=51.2u l=0.45u ng=32 m=1

.ends trim_ladder
