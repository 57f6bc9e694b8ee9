* diff_amp -- the differentiator's amplifier: two-stage Miller, class-A output
* (architecture, sections 1, 4 and 5 "Loops"; design review DR4 and DR10)
*
* Ports: VDD VSS INP INN OUT IB
*   INP      non-inverting input (VCM in diff_core)
*   INN      inverting input (the virtual ground X in diff_core)
*   OUT      output, class A: 30 uA PMOS source, NMOS common-source sink
*   IB       bias: diode-connected PMOS from VDD; the bias block sinks 2 uA from this pin
*
* Stage 1: PMOS pair (bulk at its own source node, own n-well), NMOS mirror load.
* Stage 2: NMOS common source. Miller Cc with an rppd nulling resistor Rz.
* Currents: 2 uA (IB) + 20 uA (tail) + 30 uA (stage 2) = 52 uA.
*
* First-cut figures: block unit tests of the first cut, decks not kept in the project
* (ngspice-45, corner model lines,
* tt / slow / fast, ideal 2 uA from IB), 2026-12-19:
*   ol.sp, open loop, load 6 pF + 1.2 MOhm to VCM:          tt      slow    fast
*     A0 [dB], OUT at VCM                                    100.8   101.5   99.3
*     A0 [dB], worst over OUT = 0.3 .. VDD-0.3 V             92.7    93.7    90.7
*     GBW [MHz] (|A| x f at 100 kHz)                         13.8    13.2    14.0
*     f where the open-loop phase is -135 deg [MHz]          9.5     12.8    6.7
*     supply current [uA]                                    52.1    52.0    52.2
*   loop.sp, diff_core loop broken at this output, worst of codes 0 / 32 / 63:
*     phase margin with V1 driven (reset) [deg]              69      73      65 (59 with IB -30%)
*     phase margin with V1 floating (integrate) [deg]        77      80      73 (69 with IB -30%)
*   tran.sp (diff_core frames): clean recovery from the low rail after the reset edge, OUT
*     within 0.1 mV of its level 19..24 us after it at 250 nA.
*   noise_amp.sp, input-referred: 2.2 uV/rtHz at 1 Hz, 52 nV at 1 kHz, 22 nV at 10 kHz;
*     5.9 uV rms in 1 Hz..10 kHz (tt), 6.2 uV (fast).
* GBW is above the plan's 6 MHz on purpose: with earlier sizes whose open-loop unity-gain
* frequency was 4 to 7 MHz, the reset-phase crossover sat at about 2 times beta's zero at
* code 0 and loop.sp gave 54 deg (tt) to 58 deg (fast) there; the integrate phase keeps
* >= 69 deg at this GBW.

.subckt diff_amp VDD VSS INP INN OUT IB
* bias: IB diode and its copies (unit w=4u l=2u, L=2u for output resistance and matching)
XMPB IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
* tail 20 uA = 10 units: gm1 = 151 uS per side at tt, sets GBW with Cc
XMPT TAIL IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=10
* input pair: wide for weak inversion (gm/Id = 15) and 320 um^2 each for flicker noise
* (twice the first cut's 80u: 11.1 -> 8.4 uV rms in 1 Hz..10 kHz, noise_amp.sp, tt);
* PMOS so the tail keeps 0.5 V at VDD = 3.0 V with VCM + 50 mV; bulk at TAIL (no body effect)
XM1 N3 INN TAIL TAIL sg13_hv_pmos w=160u l=2u ng=16 m=1
XM2 N1 INP TAIL TAIL sg13_hv_pmos w=160u l=2u ng=16 m=1
* mirror load: long and large (128 um^2) for flicker noise (against w=8u l=4u: 11.1 -> 8.2 uV
* rms, both changes together 5.9 uV, noise_amp.sp, tt); gm3 = 59 uS
XM3 N3 N3 VSS VSS sg13_hv_nmos w=16u l=8u ng=1 m=1
XM4 N1 N3 VSS VSS sg13_hv_nmos w=16u l=8u ng=1 m=1
* second stage, 30 uA: gm2 = 328 uS puts the second pole at 6.7 MHz or more (ol.sp), far above
* the loops' crossovers (<= 1.8 MHz); L=1.5u keeps A0 >= 90 dB down to OUT = 0.3 V
XM5 OUT N1 VSS VSS sg13_hv_nmos w=40u l=1.5u ng=4 m=1
* output current source 30 uA = 15 units: sources the ladder current and slews OUT
XMP6 OUT IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=15
* Miller compensation: Rz about 10.4 kOhm (154 squares of rppd; > 1/gm2 = 3 kOhm puts the
* zero in the left half plane), Cc 1.70 pF cap_cmim
XRZ N1 NZ VSS rppd w=1u l=40u b=0 m=1
XCC NZ OUT cap_cmim w=33.7u l=33.7u m=1
.ends diff_amp
