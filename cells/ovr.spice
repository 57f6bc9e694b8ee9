* ovr: over-range detector on V1 or GS, latch held clear after RST rises
.subckt ovr VDD VSS VCM V1 GS RST RSTB ACT ACTB OVR IB
* ---- thresholds: T = 15/51 VCM (ACT = 0: V1 at VCM - 1.165 V, the middle of its window over
* VCM 1.60..1.70 V) or 15/38 VCM (ACT = 1: GS at VCM - 0.999 V); one strip (w 0.5u, l 150u,
* 78 kOhm) in serpentines, 0.42 / 0.56 uA from VCM
XRA1 VCM X VSS rppd w=0.5u l=150u b=22 m=1                  $ 23 strips
XRA2 X T VSS rppd w=0.5u l=150u b=12 m=1                    $ 13 strips, shorted with ACT = 1
XRB T VSS VSS rppd w=0.5u l=150u b=14 m=1                   $ 15 strips
XMT X ACT T VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1           $ Ron 0.1 % of the divider
XCTT T VSS cap_cmim w=18.3u l=18.3u m=1                     $ 0.5 pF: T steady against the pair's kick
* ---- input: V1 with ACT = 0, GS with ACT = 1; the gates change only with the range
XMV V1 ACTB SIG VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1       $ passes V1 down to its floor
XMG GS ACT SIG VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1        $ small junction on GS
XMGH GS ACTB VCM VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1      $ holds the idle sense line at VCM
* ---- comparator: PMOS pair (inputs near 0.5 V), mirror, common-source stage; DET = 1: SIG < T
XMPB IB IB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1          $ 2 uA diode
XMPT TAIL IB VDD VDD sg13_hv_pmos w=1.5u l=4u ng=1 m=1      $ tail 1.5 uA: speed on the V1 ramp
XM1 N3 SIG TAIL TAIL sg13_hv_pmos w=20u l=4u ng=2 m=1       $ 80 um^2: 0.7 mV rms for the pair
XM2 N1 T TAIL TAIL sg13_hv_pmos w=20u l=4u ng=2 m=1         $ bulk on TAIL: no body effect
XM3 N3 N3 VSS VSS sg13_hv_nmos w=6u l=8u ng=1 m=1           $ mirror, 48 um^2: at most 1.4 mV rms at the input
XM4 N1 N3 VSS VSS sg13_hv_nmos w=6u l=8u ng=1 m=1
XM5 DET N1 VSS VSS sg13_hv_nmos w=4u l=8u ng=1 m=1          $ 2/3 of XM4: 0.5 uA at balance
XMP6 DET IB VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1       $ 0.5 uA
* ---- high side: a current past the integrator's reach (about 1 mA in range 0) lifts IN, and
* V1 with it through the reset switch, so V1 never reaches the floor; V1 more than an NMOS
* threshold above VCM (about VCM + 1 V, body effect included) sets the latch as well
XMH H V1 VCM VSS sg13_hv_nmos w=1u l=1u ng=1 m=1            $ 5 fF on V1; off at VCM
XMPH H IB VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1         $ 0.5 uA, only while XMH conducts
XMPD N3 H VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1           $ H low: 5..20 uA into XM3, so XM4 pulls N1 down: DET = 1
* ---- clear timer: D follows RSTB through 2.2 MOhm and 6 pF, so D stays high for about
* 12 us after RST rises (design review DR45); the capacitor hangs from VDD, so D also rides up
* with the supply and clears the latch after power-up
XRT RSTB D VSS rppd w=0.5u l=150u b=27 m=1                  $ 28 strips, 2.19 MOhm
XCT D VDD cap_cmim w=63.2u l=63.2u m=1                      $ 6.0 pF, bottom plate on VDD
* ---- latch: Q = !(QB + RST D), QB = !(DET + Q); Q is OVR
* RST D clears Q; long D devices: small crowbar while D falls slowly
XNA1 OVR QB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1       $ twice XNB2: leans to OVR = 0
XNA2 OVR RST NA VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XNA3 NA D VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XPA1 PA QB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XPA2 OVR RST PA VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XPA3 OVR D PA VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
XPB1 PB DET VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1       $ twice XPA1: leans to OVR = 0
XPB2 QB OVR PB VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XNB1 QB DET VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XNB2 QB OVR VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
* ---- estimated wire loads, not devices: Metal2 at 0.169 fF/um (the kit's
* libs.tech/librelane/config.tcl, LAYERS_RC); cell about 180 x 160 um, the strips in one
* row of 79 beside the timer's capacitor
* 80 um: the tap to the switch, its capacitor and the pair
CWT T VSS 13.5f
* 20 um: the tap between XRA1 and XRA2 to the switch
CWX X VSS 3.4f
* 40 um: mux to the pair
CWSIG SIG VSS 7f
* 30 um each: pair drains
CWN1 N1 VSS 5f
CWN3 N3 VSS 5f
* 60 um: the timer's node from its capacitor to the latch
CWD D VSS 10f
* 20 um: the high side's node to its PMOS at the mirror
CWH H VSS 3.4f
* 30 um each: latch nodes
CWDET DET VSS 5f
CWQB QB VSS 5f
CWQ OVR VSS 5f
.ends ovr
