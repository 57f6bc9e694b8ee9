* comparator -- preamplified latched comparator of alcitrim (architecture, sections 2 and 4;
* design review DR1, DR3, DR9). COMP (VDD level) = 1 when INP > INN at the last STROBE rising
* edge; held by an SR latch until the next STROBE. INP = channel OUT (VCM..VCM+0.6 V),
* INN = VREFC (VCM-0.1..VCM+0.7 V), STROBE at VDD level (rises at 88 us in trim, held low in
* normal mode). IB: diode-connected PMOS from VDD; the bias block sinks 2 uA from it.
* Ports: VDD VSS INP INN STROBE COMP IB.
* Structure: (1) preamplifier: NMOS pair, 4 uA cascoded tail, 400 kOhm rppd loads and a
*     6.1 pF cap_cmim across the outputs: DC gain 14.4, one pole at 35 kHz (tt), so OUT's
*     wideband noise is filtered (DR3) and the latch's kick is absorbed by the big capacitor;
*     (2) StrongARM latch on the preamp outputs, clocked by CK = buffered STROBE (the cell makes
*     SB = !STROBE and CK = !SB), precharged while STROBE is low, no static current;
*     (3) inverters and a NOR SR latch holding COMP.
* First-cut figures (ngspice-45, 2026-12-19):
*   benches/comparator.sp run in plain ngspice with each corner's model lines
*   (`ngspice -b bench_<corner>.sp`; ideal 2 uA sink on IB, 20 fF on COMP):
*     trip at INN 1.65 V and 2.15 V, nominal devices: within +-0.006 mV (bisection step
*     0.0024 mV) at tt, slow and fast; shift <= 0.012 mV; resolution 0.02 mV (smallest tested)
*     decision at 10 mV overdrive (STROBE 50 % to COMP 90 %/10 %): tt 0.91 ns, slow 1.11 ns,
*     fast 0.86 ns; I(VDD) incl. the IB diode: tt 9.98 uA, slow 9.96 uA, fast 10.01 uA
*   mismatch (mc_<seed>.sp: the bench's bisection with mos_tt_mismatch and res_typ_mismatch,
*     seeds 1..16): offset (trip at 1.65 V) sigma 1.95 mV, largest 3.76 mV; shift of the trip
*     from INN 1.65 V to 2.15 V at most 0.020 mV (DR3 target 0.3 mV). The kit's mismatch
*     model shifts threshold, mobility, w and l; it has no body-effect mismatch.
*   preamp .noise (noise_<corner>.sp, 0.1 Hz..10 MHz, output total over DC gain): input noise
*     17 uV rms at tt, 18 uV rms at fast; f(-3 dB) 34.7 kHz tt, 42.1 kHz fast. The latch's
*     own noise was not simulated; it is divided by the preamp gain (12..16 over corners).
*   kick-back (kick_tt.sp, DR1 frame: STROBE 88..89 us, OUT 0.48 V above VCM from a one-pole
*     6 MHz stand-in for diff_amp's loop with Cs, R, Cf and 5 pF): OUT moves +617/-511 uV
*     at STROBE's edges and is back within 0.01 uV by 95 us; at 99.5 us below 0.01 uV.
*   common mode 1.55..2.35 V (cm_<corner>.sp, op): gain 16.0..16.2 at slow, 12.3..12.4 at
*     fast; tail current changes by 0.04 % over that range.
.subckt comparator VDD VSS INP INN STROBE COMP IB
* ---- bias: 2 uA PMOS diode on IB, mirrored 1:1 into the tail's NMOS diode and the cascode
* bias diode (4 um long for matching and output resistance)
XMPB IB IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XMPM1 NBIAS IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XMPM2 NCAS IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XMNB NBIAS NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
* w/l 1/8 diode: NCAS = 1.2 V puts TC at 0.4 V, MT1/MT2 in saturation with room for the
* tail node down to 0.69 V (INN = 1.55 V at slow)
XMNC NCAS NCAS VSS VSS sg13_hv_nmos w=1u l=8u ng=1
* ---- cascoded tail, 4 uA (two copies of MNB); the cascode keeps the tail current constant
* to 0.04 % while the common mode moves 0.8 V (DR3: no common-mode-dependent offset)
XMT1 TC NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMT2 TC NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMTC TAIL NCAS TC VSS sg13_hv_nmos w=8u l=1u ng=2
* ---- input pair: 20u x 2u each (40 um^2: 1.1 mV sigma each from the kit's 7 mV um Vth
* mismatch), drawn as separate instances. OM falls when INP rises.
XMI1 OM INP TAIL VSS sg13_hv_nmos w=20u l=2u ng=2
XMI2 OP INN TAIL VSS sg13_hv_nmos w=20u l=2u ng=2
* ---- loads: 400 kOhm rppd (1538 squares), 0.8 V drop at 2 uA leaves the outputs at
* VDD - 0.8 V, above the highest input (2.35 V) less the pair's Vgs
XRL1 VDD OM VSS rppd w=0.5u l=769u b=0 m=1
XRL2 VDD OP VSS rppd w=0.5u l=769u b=0 m=1
* ---- band limit: 6.1 pF across the outputs (counts twice for the differential signal):
* measured pole 34.7 kHz at tt, 42.1 kHz at fast (R and C at bcs), under the 50 kHz limit
XCD OP OM cap_cmim w=64u l=64u m=1
* ---- clock: SB = !STROBE, CK = !SB (local, sharp edges; isolates the STROBE line)
XMPS1 SB STROBE VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNS1 SB STROBE VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPS2 CK SB VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNS2 CK SB VSS VSS sg13_hv_nmos w=1u l=0.5u
* ---- StrongARM latch: inputs 4u x 1u (small gate area: little kick into the preamp outputs),
* cross-coupled 2u x 0.5u inverters, precharge PMOS on X, Y, P, Q while CK is low.
* OP > OM (INP > INN) discharges P and then X first: X = 0, Y = VDD.
XML0 LT CK VSS VSS sg13_hv_nmos w=4u l=0.5u
XML1 P OP LT VSS sg13_hv_nmos w=4u l=1u ng=2
XML2 Q OM LT VSS sg13_hv_nmos w=4u l=1u ng=2
XML3 X Y P VSS sg13_hv_nmos w=2u l=0.5u
XML4 Y X Q VSS sg13_hv_nmos w=2u l=0.5u
XML5 X Y VDD VDD sg13_hv_pmos w=2u l=0.5u
XML6 Y X VDD VDD sg13_hv_pmos w=2u l=0.5u
XMR1 X CK VDD VDD sg13_hv_pmos w=1u l=0.5u
XMR2 Y CK VDD VDD sg13_hv_pmos w=1u l=0.5u
XMR3 P CK VDD VDD sg13_hv_pmos w=1u l=0.5u
XMR4 Q CK VDD VDD sg13_hv_pmos w=1u l=0.5u
* ---- equal inverters on X and Y (equal load on both latch outputs): S = !X, R = !Y
XMPX S X VDD VDD sg13_hv_pmos w=1u l=0.5u
XMNX S X VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMPY R Y VDD VDD sg13_hv_pmos w=1u l=0.5u
XMNY R Y VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* ---- NOR SR latch: Q1 = NOR(R, Q1B), Q1B = NOR(S, Q1). S and R are both 0 during
* precharge, so the latch holds the last decision until the next STROBE.
XMA1 QA R VDD VDD sg13_hv_pmos w=2u l=0.5u
XMA2 Q1 Q1B QA VDD sg13_hv_pmos w=2u l=0.5u
XMA3 Q1 R VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMA4 Q1 Q1B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMB1 QB S VDD VDD sg13_hv_pmos w=2u l=0.5u
XMB2 Q1B Q1 QB VDD sg13_hv_pmos w=2u l=0.5u
XMB3 Q1B S VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMB4 Q1B Q1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* ---- output inverter: COMP = !Q1B = Q1
XMPO COMP Q1B VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNO COMP Q1B VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends comparator
