* diff_core -- the differentiator: Cs into R (trim_ladder) around diff_amp, with Cf across R
* (architecture, sections 1, 4 and 5; design review DR2, DR4, DR10)
*
* Ports: VDD VSS VCM V1 OUT T0 T1 T2 T3 T4 T5 SRCH IB
*   VCM      reference, diff_amp INP
*   V1       the integrator's output (C1's other plate); Cs = 20 pF from V1 to X
*   OUT      output: VCM + R*Cs*(-dV1/dt); R*Cs/C1 = 2.4 MOhm with C1 = 10 pF at code 31
*            with the half unit in
*   T0..T5   trim code, SRCH (half unit shorted while 1): VDD-level logic, to trim_ladder
*   IB       bias pin of diff_amp (PMOS diode from VDD; the bias block sinks 2 uA)
* Needs the subcircuits diff_amp and trim_ladder (their own files, supplied with this one).
*
* X is the virtual ground (diff_amp INN). trim_ladder's A end (its switches) sits on X, its B
* end on OUT. The loop bench breaks the loop at XA's output in its own copy of this cell.
*
* First-cut figures: block unit tests of the first cut, decks not kept in the project
* (ngspice-45, corner model lines,
* ideal V1, ideal 2 uA from IB, 5 pF on OUT, code 31, SRCH = 0),
* 2026-12-19:
*   tran.sp, 100 us frames, V1 ramps -1 V in 50 us (200 nA into 10 pF), back in 10 ns:
*                                                  tt        slow      fast
*     reading (OUT 99.5 us - OUT 49.5 us) [V]      0.48155   0.57992   0.39349
*     same, -1.25 V ramp (250 nA) [V]              0.60194   0.72490   0.49187
*     OUT within 0.1 mV of its level after the reset edge, 250 nA [us]
*                                                  20.9      24.3      18.8   (target 35)
*     same, 200 nA [us]                            18.7      21.5      16.9
*     X peak after the reset edge, 250 nA [V]      2.79      2.79      2.79
*     supply current, mean over a frame [uA]       52.2      51.3      52.4   (target 70)
*   loop.sp, phase margin [deg], codes 0 / 32 / 63:
*     V1 ideal (reset)                             69/86/84  73/87/85  65/83/80
*     V1 into 10 pF + 100 pF (integrate)           77/82/81  80/84/83  73/80/79
*   Readings at slow and fast differ from tt by the rppd and cap_cmim corners (R*Cs); the
*   trim takes that out.

.subckt diff_core VDD VSS VCM V1 OUT T0 T1 T2 T3 T4 T5 SRCH IB
* Cs = 20 pF as four 5.00 pF cap_cmim units (57.7 um square, 5.003 pF each from .ac) for the
* later common layout with Cf; top plates (PLUS) on X, bottom plates on the driven node V1
XCS1 X V1 cap_cmim w=57.7u l=57.7u m=1
XCS2 X V1 cap_cmim w=57.7u l=57.7u m=1
XCS3 X V1 cap_cmim w=57.7u l=57.7u m=1
XCS4 X V1 cap_cmim w=57.7u l=57.7u m=1
* Cf = 1.00 pF (25.8 um square, 1.003 pF from .ac): damps the loop, R*Cf = 1.2 us;
* top plate on X, bottom plate on the driven node OUT
XCF X OUT cap_cmim w=25.8u l=25.8u m=1
* amplifier: INP = VCM, INN = X
XA VDD VSS VCM X OUT IB diff_amp
* R = 0.9 MOhm + (code + 0.5*!SRCH) x 9.524 kOhm from X (A) to OUT (B)
XR VDD VSS X OUT T0 T1 T2 T3 T4 T5 SRCH trim_ladder
.ends diff_core
