* integrator: int_amp (folded-cascode OTA, PMOS input pair) with C1 = 10 pF from IN to V1 and a
* transmission-gate reset switch across C1 (architecture, section 4).
*
* .subckt integrator VDD VSS VCM IN V1 RST RSTB IB
*   VDD, VSS   supply (3.0..3.6 V), ground
*   VCM        non-inverting input of the pair (1.65 V +-50 mV)
*   IN         summing node = inverting input; positive current INTO IN ramps V1 DOWN from VCM
*   V1         amplifier output = C1's other plate (ramps VCM .. VCM-1.15 V)
*   RST, RSTB  VDD-level logic; RST=1 / RSTB=0 closes the TG across C1 (reset phase)
*   IB         diode-connected PMOS from VDD; the bias block sinks 2 uA from it
* Internal subcircuits: int_amp (VDD VSS INP INN OUT IB) and int_c1sw (VDD VSS IN V1 RST RSTB),
* so that a loop bench can break the loop between int_amp's OUT and V1.
*
* First-cut figures. Unit-test decks in the integrator run folder, each run as
* `ngspice -b DECK_<corner>.sp` (corner header swapped in), 2026-12-19; tt / slow / fast:
*   open-loop A0, V1 = VCM .. VCM-1.15 V (gain.sp):   96.0..86.2 / 96.4..87.1 / 95.5..83.7 dB
*     (at V1 = 0.45 V, the VCM = 1.60 V floor: 82.3 / 84.1 / 77.3 dB)
*   en white (1 MHz) (noise.sp):                        10.3 / 9.4 / 11.8 nV/rtHz
*   en at 1 kHz (noise.sp):                             28.8 / 27.7 / 30.9 nV/rtHz
*   input current noise 1 Hz..10 kHz, 100 pF electrode: 5.9 / 5.6 / 6.5 pA rms
*   C_IN = electrode 100 pF + C1 10 pF + int_amp INN 1.14 / 1.13 / 1.15 pF + switch 10 / 7 / 13 fF
*     (cin.sp; C1 11 pF at slow): 111.2 / 112.1 / 110.2 pF
*   reset Ron at IN = VCM (ron.sp):                     187 / 423 / 138 Ohm
*   IN leakage, integrate, V1 = VCM..VCM-1.15 V (leak.sp, gmin=1e-15): 0.03 / 0.01 / 0.19 pA
*   loop gain, 100 pF on IN, Cs 20 pF (loop.sp, Middlebrook double injection at int_amp OUT):
*     reset:     crossover 559 / 600 / 498 kHz, PM 86.4 / 85.4 / 86.7 deg
*                (Ron pole 1/(2 pi Ron 110 pF): 7.7 / 3.4 / 10.5 MHz, >= 5.7x crossover)
*     integrate: crossover 210 / 238 / 175 kHz, PM 88.9 / 88.8 / 89.0 deg
*   200 nA into IN, second frame (tran.sp): slope 19996 / 18183 / 22208 V/s (C1 nominal / wcs /
*     bcs), worst deviation from a line over 160..199.5 us 14 / 9 / 27 uV; V1 at the reset sample
*     VCM + 0.45 / 0.36 / 0.53 mV
*   switch charge injection at the RST falling edge, zero input (tran0.sp): V1 +4.0 / +2.5 / +6.0 mV
*   supply current incl. the IB diode and bias legs (tran.sp, frame 2 mean): 63.6 / 63.4 / 63.8 uA
*
.subckt integrator VDD VSS VCM IN V1 RST RSTB IB
XA  VDD VSS VCM IN V1 IB int_amp
XF  VDD VSS IN V1 RST RSTB int_c1sw
.ends integrator

* int_amp: folded cascode OTA; INP non-inverting (VCM), INN inverting (IN), OUT single-ended
.subckt int_amp VDD VSS INP INN OUT IB
* ---- bias ---------------------------------------------------------------------------------
* IB diode, unit PMOS 5u/2u at 2 uA (moderate inversion, Vsg ~0.9 V); every PMOS current source
* below is a multiple of this unit. Bias legs: 3 x 2 uA; amplifier 40 + 2 x 8 uA.
XMPB0 IB   IB   VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1
* 2 uA into the NMOS unit diode that sets the folding sinks (VBN)
XMPB1 VBN  IB   VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1
XMNB1 VBN  VBN  VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
* 2 uA into a weak NMOS diode: VBNC = Vgs(cascode) + sink headroom; folding nodes at 0.28 /
* 0.27 / 0.30 V (tt/slow/fast) against the sinks' Vdsat of 0.22..0.24 V
XMPB2 VBNC IB   VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1
XMNB2 VBNC VBNC VSS VSS sg13_hv_nmos w=1.2u l=4u ng=1 m=1
* 2 uA out of a weak PMOS diode: VBPC for the top cascodes
XMNB3 VBPC VBN  VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMPB3 VBPC VBPC VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1

* ---- int_amp ------------------------------------------------------------------------------
* tail: 20 units = 40 uA (slew into the ~130 pF of the reset phase: 40 uA / 130 pF = 0.3 V/us)
XMPT  TAIL IB   VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=20
* input pair, 20 uA each, weak inversion (gm/Id 19..23); 800 um^2 each: at 400 um^2 the
* 1 kHz noise was 50 nV/rtHz at fast, pair flicker ~40% of it (Cgg 1.5 pF at 800 um^2);
* bulk on the common source (own n-well): no body effect, no well junction on IN.
* M1 (INN = IN) drives the output side, M2 (INP = VCM) the mirror side.
XM1   F1   INN  TAIL TAIL sg13_hv_pmos w=800u l=1u ng=40 m=1
XM2   F2   INP  TAIL TAIL sg13_hv_pmos w=800u l=1u ng=40 m=1
* folding sinks: 14 units = 28 uA each (20 uA pair + 8 uA branch); gm/Id ~7.5 keeps their noise
* share down with a 0.22 V Vdsat for the output swing; 8u/10u units (1120 um^2 a sink) because
* their flicker was half the 1 kHz noise with 4u/5u units.
XMN1  F1   VBN  VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=14
XMN2  F2   VBN  VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=14
* NMOS cascodes, 8 uA, weak inversion for a low Vdsat (0.12 V) at V1 = VCM-1.15 V; L = 2u for
* gm/gds ~300 (L = 1u: ~130)
XMC1  OUT  VBNC F1  VSS sg13_hv_nmos w=80u l=2u ng=8 m=1
XMC2  MIR  VBNC F2  VSS sg13_hv_nmos w=80u l=2u ng=8 m=1
* PMOS cascodes, 8 uA
XMPC1 OUT  VBPC P1  VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
XMPC2 MIR  VBPC P2  VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
* top mirror (low-voltage cascode mirror, diode at MIR): long L, strong inversion (gm/Id ~6),
* so its noise share stays < 10%
XMP1  P1   MIR  VDD VDD sg13_hv_pmos w=30u l=5u ng=2 m=1
XMP2  P2   MIR  VDD VDD sg13_hv_pmos w=30u l=5u ng=2 m=1

.ends int_amp

* int_c1sw: C1 from IN to V1 and the reset TG across it (RST=1/RSTB=0: closed)
.subckt int_c1sw VDD VSS IN V1 RST RSTB
* C1 = 10.0 pF: two 57.68 um squares (1.5 fF/um^2 + 40 aF/um edge); top plate on IN, bottom
* plate (the one with substrate parasitics) on the driven node V1.
XC1   IN   V1   cap_cmim w=57.68u l=57.68u m=2
* TG. NMOS 24u/0.5u carries the reset current: Ron 423 Ohm at slow puts Ron's pole >= 5x the reset
* crossover; drain (the single middle diffusion of ng=2) on IN. PMOS only 1u: its GIDL with the
* gate at VDD = 3.6 V was 2 pA (model igidl) at 70 C ff when it was 10u wide; 0.25 pA at 1u.
XMSN  IN   RST  V1  VSS sg13_hv_nmos w=24u l=0.5u ng=2 m=1
XMSP  V1   RSTB IN  VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends int_c1sw
