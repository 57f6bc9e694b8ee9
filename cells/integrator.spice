* integrator: int_amp (folded cascode, PMOS pair) with C1 = 10 pF and a TG reset switch
.subckt integrator VDD VSS VCM IN V1 RST RSTB PD PDB IB
XA  VDD VSS VCM IN V1 PDB IB int_amp
XF  VDD VSS IN V1 RSW RSWB int_c1sw
* ---- reset switch closed in the reset phase and while powered down (PD, RANGE > 0)
* RSWB = !(RST | PD); sized as level_up's output stage, so RST's edges keep their speed
XPN1 RSWB RST PN VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XPN2 PN PD VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XNN1 RSWB RST VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XNN2 RSWB PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XPI RSW RSWB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XNI RSW RSWB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* ---- estimated wire load, not a device: 60 um of Metal2 at 0.169 fF/um (the kit's
* libs.tech/librelane/config.tcl, LAYERS_RC), pair gate to C1 and the switch
CWIN IN VSS 10f
* 10 um each: the gate pair to the switch
CWRSW RSW VSS 1.7f
CWRSWB RSWB VSS 1.7f
CWPN PN VSS 1.7f
.ends integrator

* int_amp: folded cascode OTA; INP = VCM, INN = IN, single-ended OUT = V1
.subckt int_amp VDD VSS INP INN OUT PDB IB
* ---- bias: every PMOS source a multiple of the 5u/2u unit
* IB diode, moderate inversion at 2 uA
XMPB0 IB   IB   VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1
* power-down: IB to VDD turns every mirror off (the bias has cut its sink)
XMPD  IB   PDB  VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
* 2 uA into the sink unit diode
XMPB1 VBN  IB   VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1
XMNB1 VBN  VBN  VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
* weak diode: folding nodes just above the sinks' Vdsat
XMPB2 VBNC IB   VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1
XMNB2 VBNC VBNC VSS VSS sg13_hv_nmos w=1.2u l=4u ng=1 m=1
* weak PMOS diode for the top cascodes
XMNB3 VBPC VBN  VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMPB3 VBPC VBPC VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1

* ---- amplifier
* tail 40 uA: 0.3 V/us into the 130 pF of the reset phase
XMPT  TAIL IB   VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=20
* pair: 800 um^2 each for 1 kHz noise at 70 C; bulk on the source, no well junction on IN
XM1   F1   INN  TAIL TAIL sg13_hv_pmos w=800u l=1u ng=40 m=1
XM2   F2   INP  TAIL TAIL sg13_hv_pmos w=800u l=1u ng=40 m=1
* sinks 28 uA each; 8u/10u units halve their flicker share
XMN1  F1   VBN  VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=14
XMN2  F2   VBN  VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=14
* NMOS cascodes, weak inversion: low Vdsat at the V1 floor; L = 2u for gm/gds
XMC1  OUT  VBNC F1  VSS sg13_hv_nmos w=80u l=2u ng=8 m=1
XMC2  MIR  VBNC F2  VSS sg13_hv_nmos w=80u l=2u ng=8 m=1
* PMOS cascodes, 8 uA
XMPC1 OUT  VBPC P1  VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
XMPC2 MIR  VBPC P2  VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
* top mirror, long L: noise share under 10 %
XMP1  P1   MIR  VDD VDD sg13_hv_pmos w=30u l=5u ng=2 m=1
XMP2  P2   MIR  VDD VDD sg13_hv_pmos w=30u l=5u ng=2 m=1

* ---- estimated wire loads, not devices: Metal2 at 0.169 fF/um (the kit's
* libs.tech/librelane/config.tcl, LAYERS_RC); amplifier about 200 x 150 um
* 80 um: output cascodes to C1 and the switch
CWOUT OUT VSS 14f
* 60 um each: pair drains to sinks and cascodes
CWF1 F1 VSS 10f
CWF2 F2 VSS 10f
* 40 um: mirror gates
CWMIR MIR VSS 7f
* 100 um each: bias lines across the amplifier
CWVBN VBN VSS 17f
CWVBNC VBNC VSS 17f
CWVBPC VBPC VSS 17f
.ends int_amp

* int_c1sw: C1 from IN to V1 and the reset TG across it (RST = 1, RSTB = 0: closed)
.subckt int_c1sw VDD VSS IN V1 RST RSTB
* two 57.68 um squares, 10.0 pF; bottom plate on the driven V1
XC1   IN   V1   cap_cmim w=57.68u l=57.68u m=2
* 24u: Ron's pole well above the reset crossover; drain on IN
XMSN  IN   RST  V1  VSS sg13_hv_nmos w=24u l=0.5u ng=2 m=1
* only 1u: its GIDL into IN at 70 C, ff grows with width
XMSP  V1   RSTB IN  VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends int_c1sw
