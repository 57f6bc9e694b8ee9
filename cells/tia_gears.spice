* tia_gears: the seven rppd gears with Kelvin force and sense switches, and the range register
* Rf(k) = 850 kOhm / sqrt(10)^(k-1), each of the one unit strip (rppd w = 1u, l = 20.665u,
* 5.380 kOhm with its heads) in s series x p parallel; ratio to gear 1 = (s/p) / 158:
*   gear   1      2      3      4      5      6      7
*   s x p  158x1  100x2  79x5   20x4   30x19  6x12   3x19   (1532 strips)
*   error  0      +.072% 0      +.072% -.067% +.072% -.067%  against sqrt(10)^-(k-1)
* gear_rf is the channel form: one rppd per series string, m = p, each string's l being
* s x 20.665u plus 0.2725u a joint for the heads it merges (exact at tt, 27 C).
* benches/gear_strips.py writes the strip form (gear_rf_strips, gear_net_strips) and checks
* this table against it.
.subckt gear_rf VSS S G1 G2 G3 G4 G5 G6 G7
XR1 S G1 VSS rppd w=1u l=3307.85u b=0 m=1     $ 158 strips in series, 850.0 kOhm
XR2 S G2 VSS rppd w=1u l=2093.48u b=0 m=2     $ 100 in series, 2 strings, 269.0 kOhm
XR3 S G3 VSS rppd w=1u l=1653.79u b=0 m=5     $ 79 in series, 5 strings, 85.0 kOhm
XR4 S G4 VSS rppd w=1u l=418.48u b=0 m=4      $ 20 in series, 4 strings, 26.90 kOhm
XR5 S G5 VSS rppd w=1u l=627.85u b=0 m=19     $ 30 in series, 19 strings, 8.494 kOhm
XR6 S G6 VSS rppd w=1u l=125.35u b=0 m=12     $ 6 in series, 12 strings, 2.690 kOhm
XR7 S G7 VSS rppd w=1u l=62.54u b=0 m=19      $ 3 in series, 19 strings, 849.4 Ohm
.ends gear_rf

* gear_sw: Cf(k) from S to G(k), force switch F -> G(k) and sense switch G(k) -> GS, closed
* while ENk is high. Drains (even ng: the smaller junction) on G(k), which leaks into S
* through Rf(k) when every switch is open.
.subckt gear_sw VSS S F GS G1 G2 G3 G4 G5 G6 G7 EN1 EN2 EN3 EN4 EN5 EN6 EN7
* Cf: sized from the tia's loop (C_IN 127 pF, Ron, Ro); top plate on the quiet node S
XCF1 S G1 cap_cmim w=46.90u l=46.90u m=1      $ 3.3 pF: 69 deg at tt, crossover 150 kHz
XCF2 S G2 cap_cmim w=61.10u l=61.10u m=1      $ 5.6 pF
XCF3 S G3 cap_cmim w=81.65u l=81.65u m=1      $ 10 pF
XCF4 S G4 cap_cmim w=121.11u l=121.11u m=1    $ 22 pF: gear 4 on the fast compensation
XCF5 S G5 cap_cmim w=18.26u l=18.26u m=1      $ 0.5 pF
XCF6 S G6 cap_cmim w=18.26u l=18.26u m=1      $ 0.5 pF
XCF7 S G7 cap_cmim w=18.26u l=18.26u m=1      $ 0.5 pF
* force switches: width follows 1.3 x full scale, <= 0.1 V at ss, 3.0 V, 70 C
XMF1 G1 EN1 F VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1     $ 1.3 uA: smallest practical
XMF2 G2 EN2 F VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=1     $ 4.1 uA; Ron in the loop with Cf(2)
XMF3 G3 EN3 F VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1     $ 13 uA; Ron in the loop with Cf(3)
XMF4 G4 EN4 F VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=1     $ 41 uA; 1.2u cost 19 deg with Cf(4)
XMF5 G5 EN5 F VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1     $ 130 uA
XMF6 G6 EN6 F VSS sg13_hv_nmos w=12u l=0.45u ng=2 m=1    $ 411 uA
XMF7 G7 EN7 F VSS sg13_hv_nmos w=32u l=0.45u ng=4 m=1    $ 1.3 mA
* sense switches: no current, small junction on G(k)
XMS1 G1 EN1 GS VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1
XMS2 G2 EN2 GS VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1
XMS3 G3 EN3 GS VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1
XMS4 G4 EN4 GS VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1
XMS5 G5 EN5 GS VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1
XMS6 G6 EN6 GS VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1
XMS7 G7 EN7 GS VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1
* ---- estimated wire loads, not devices: Metal2 at 0.169 fF/um (the kit's
* libs.tech/librelane/config.tcl, LAYERS_RC); gear block about 400 x 150 um
* 400 um: S along the gears' summing ends
CWS S VSS 68f
* 300 um: F along the force switches
CWF F VSS 51f
* 300 um: GS along the sense switches
CWGS GS VSS 51f
* 60 um each: G(k) from the strings' ends to Cf and the two switches
CWG1 G1 VSS 10f
CWG2 G2 VSS 10f
CWG3 G3 VSS 10f
CWG4 G4 VSS 10f
CWG5 G5 VSS 10f
CWG6 G6 VSS 10f
CWG7 G7 VSS 10f
.ends gear_sw

* gear_net: the gears as the channel sees them (VDD is not used: the switches are NMOS)
.subckt gear_net VDD VSS S F GS EN1 EN2 EN3 EN4 EN5 EN6 EN7
XRF VSS S G1 G2 G3 G4 G5 G6 G7 gear_rf
XSW VSS S F GS G1 G2 G3 G4 G5 G6 G7 EN1 EN2 EN3 EN4 EN5 EN6 EN7 gear_sw
.ends gear_net

* range_reg: RANGE taken at CLK's rise into three static latches (0 at power-up), decoded to
* EN1..EN7 by a PMOS tree from one resistor (slow rise, about 1 us) with weak mirrored
* pull-downs (slower fall): make before break. ACT = (RANGE > 0), HS = (RANGE in 1..4).
.subckt range_reg VDD VSS R0 R1 R2 CLK CLKB EN1 EN2 EN3 EN4 EN5 EN6 EN7 ACT ACTB HS HSB
* ---- write pulse P: high from CLK's rise until CLKD (CLK through 100 ns of RC) reaches the
* NOR's threshold
XRD CLK CLKD VSS rppd w=0.5u l=393.6u b=0 m=1        $ 200 kOhm
XCD CLKD VSS cap_cmim w=18.26u l=18.26u m=1           $ 0.5 pF: about 70 ns of pulse
* P = NOR(CLKB, CLKD)
XMP1 PN CLKB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1   $ series pair: twice the NMOS
XMP2 P CLKD PN VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMN1 P CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMN2 P CLKD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
* PB = !P
XMP3 PB P VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN3 PB P VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
* ---- three latches: Xi = Ri taken while P is high, Yi = !Xi; both drive the decode
* bit 0
XMT0N X0 P R0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $ TG: overrides the keeper
XMT0P X0 PB R0 VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMF0P Y0 X0 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1      $ strong pull-up: Y = 1 at power-up
XMF0N Y0 X0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMK0P X0 Y0 VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1       $ keeper, weak; NMOS the stronger
XMK0N X0 Y0 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCX0 X0 VSS cap_cmim w=5u l=5u m=1                          $ power-up skew: X0 stays at VSS
XCY0 Y0 VDD cap_cmim w=5u l=5u m=1                          $ power-up skew: Y0 rides VDD
* bit 1
XMT1N X1 P R1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMT1P X1 PB R1 VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMF1P Y1 X1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMF1N Y1 X1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMK1P X1 Y1 VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMK1N X1 Y1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCX1 X1 VSS cap_cmim w=5u l=5u m=1
XCY1 Y1 VDD cap_cmim w=5u l=5u m=1
* bit 2
XMT2N X2 P R2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMT2P X2 PB R2 VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMF2P Y2 X2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMF2N Y2 X2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMK2P X2 Y2 VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMK2N X2 Y2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XCX2 X2 VSS cap_cmim w=5u l=5u m=1
XCY2 Y2 VDD cap_cmim w=5u l=5u m=1
* ---- ACTB = NOR(X0, X1, X2), ACT = !ACTB, HS = NOR(ACTB, X2 (X1 + X0)), HSB = !HS: the tia's
* fast compensation on gears 1 to 4 (gear 4's input pole, 45 kHz, is under the slow one's)
XMA1 NA1 X2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMA2 NA2 X1 NA1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMA3 ACTB X0 NA2 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMA4 ACTB X0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMA5 ACTB X1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMA6 ACTB X2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMA7 ACT ACTB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1      $ drives the line to three blocks
XMA8 ACT ACTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMH1 NH ACTB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMH2 HS X2 NH VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMH7 HS X1 NH3 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMH8 NH3 X0 NH VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMH3 HS ACTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMH4 HS X2 NH2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMH9 NH2 X1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMH10 NH2 X0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMH5 HSB HS VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMH6 HSB HS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* ---- decode: PMOS tree from T; a PMOS on Xi passes bit i = 0, one on Yi bit i = 1
XRU VDD T VSS rppd w=0.5u l=1968.9u b=0 m=1                 $ 1 MOhm: with C(EN) the 1 us rise
XMT0 T0 X2 T VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1       $ tree: passes uA, minimum size
XMT1 T1 Y2 T VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XMT00 T00 X1 T0 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XMT01 T01 Y1 T0 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XMT10 T10 X1 T1 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XMT11 T11 Y1 T1 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XME1 EN1 Y0 T00 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1    $ code 000 has no leaf
XME2 EN2 X0 T01 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XME3 EN3 Y0 T01 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XME4 EN4 X0 T10 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XME5 EN5 Y0 T10 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XME6 EN6 X0 T11 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XME7 EN7 Y0 T11 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
* ---- pull-downs: a tenth of XMBD's current each while ACT = 1 (the old EN falls over
* microseconds), fully on (VPD = VDD) while ACT = 0; no current in RANGE = 0
XMBP VPD VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1 m=1     $ about 0.5 uA
XMBD VPD VPD NB VSS sg13_hv_nmos w=3u l=10u ng=1 m=1        $ mirror diode
XMBS NB ACT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1      $ opens the diode when ACT = 0
XMD1 EN1 VPD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1     $ 1/10 of XMBD
XMD2 EN2 VPD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMD3 EN3 VPD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMD4 EN4 VPD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMD5 EN5 VPD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMD6 EN6 VPD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMD7 EN7 VPD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
* EN loads: C(EN) about 0.45 pF with the switch gates and the route
XCE1 EN1 VSS cap_cmim w=16.33u l=16.33u m=1                 $ 0.4 pF
XCE2 EN2 VSS cap_cmim w=16.33u l=16.33u m=1
XCE3 EN3 VSS cap_cmim w=16.33u l=16.33u m=1
XCE4 EN4 VSS cap_cmim w=16.33u l=16.33u m=1
XCE5 EN5 VSS cap_cmim w=16.33u l=16.33u m=1
XCE6 EN6 VSS cap_cmim w=16.12u l=16.12u m=1                 $ 0.39 pF: XMF6's gate
XCE7 EN7 VSS cap_cmim w=15.49u l=15.49u m=1                 $ 0.36 pF: XMF7's gate
* ---- estimated wire loads, not devices: Metal2 at 0.169 fF/um (the kit's
* libs.tech/librelane/config.tcl, LAYERS_RC); cell about 100 x 80 um
* 60 um each: P and PB to the three latches
CWP P VSS 10f
CWPB PB VSS 10f
* 40 um each: latch outputs to the decode
CWX0 X0 VSS 7f
CWX1 X1 VSS 7f
CWX2 X2 VSS 7f
CWY0 Y0 VSS 7f
CWY1 Y1 VSS 7f
CWY2 Y2 VSS 7f
* 60 um: VPD along the pull-downs
CWVPD VPD VSS 10f
* 20 um: ACTB to ACT and HS
CWACTB ACTB VSS 3.4f
.ends range_reg

* tia_gears: range_reg + gear_net
.subckt tia_gears VDD VSS S F GS R0 R1 R2 CLK CLKB ACT ACTB HS HSB
XREG VDD VSS R0 R1 R2 CLK CLKB EN1 EN2 EN3 EN4 EN5 EN6 EN7 ACT ACTB HS HSB range_reg
XNET VDD VSS S F GS EN1 EN2 EN3 EN4 EN5 EN6 EN7 gear_net
* ---- estimated wire loads, not devices: 200 um of Metal2 at 0.169 fF/um each, the enables
* from the register to the switches
CWEN1 EN1 VSS 34f
CWEN2 EN2 VSS 34f
CWEN3 EN3 VSS 34f
CWEN4 EN4 VSS 34f
CWEN5 EN5 VSS 34f
CWEN6 EN6 VSS 34f
CWEN7 EN7 VSS 34f
.ends tia_gears
