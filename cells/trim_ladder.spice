* trim_ladder: R = 0.9 MOhm + (code + 0.5*!SRCH) x 9.524 kOhm from A (switches) to B
* trim_ladder_u1: the one unit strip of the ladder; every resistor below is made of it
.subckt trim_ladder_u1 a b VSS
XR a b VSS rppd w=1u l=36.85u b=0 m=1         $ unit: 36.6 squares plus heads
.ends trim_ladder_u1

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
* VPG rail for the PMOS gates: VDD less an NMOS threshold
XVF VDD VDD VPG VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1     $ follower: sources gate charge
XD3 VPM VPM VPG VPG sg13_hv_pmos w=0.5u l=20u ng=1 m=1     $ long diode: sub-uA bleeder
XD4 VSS VSS VPM VPM sg13_hv_pmos w=0.5u l=20u ng=1 m=1     $ long diode: sub-uA bleeder
* TkB = !Tk at VDD for the NMOS gates
XIP0 T0B T0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1     $ static load only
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
* TkP = Tk at 0..VPG for the PMOS gates (less GIDL than at VDD); SRCHP = !SRCH
XJP0 T0P T0B VPG VPG sg13_hv_pmos w=1u l=0.45u ng=1 m=1    $ static load only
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

* segments from A to B: 32, 16, 8, 4, 2, 1 strips, half (2 in parallel), fixed 94.5
XS5 A N5 VSS trim_ladder_u32
XS4 N5 N4 VSS trim_ladder_u16
XS3 N4 N3 VSS trim_ladder_u8
XS2 N3 N2 VSS trim_ladder_u4
XS1 N2 N1 VSS trim_ladder_u2
XS0 N1 N0 VSS trim_ladder_u1
XSHA N0 NH VSS trim_ladder_u1
XSHB N0 NH VSS trim_ladder_u1
XF1 NH NF1 VSS trim_ladder_u32
XF2 NF1 NF2 VSS trim_ladder_u32
XF3 NF2 NF3 VSS trim_ladder_u16
XF4 NF3 NF4 VSS trim_ladder_u8
XF5 NF4 NF5 VSS trim_ladder_u4
XF6 NF5 NF6 VSS trim_ladder_u2
XF7A NF6 B VSS trim_ladder_u1
XF7B NF6 B VSS trim_ladder_u1

* switches: TG across each segment, closed at bit 0; 2^(5-k) unit fingers, Ron_k = 2^k r
XP5 A T5P N5 VDD sg13_hv_pmos w=6.4u l=0.45u ng=1 m=1      $ unit finger; 4:1 flattens Ron
XN5 A T5B N5 VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1      $ unit finger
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
XPH N0 SRCHP NH VDD sg13_hv_pmos w=204.8u l=0.45u ng=32 m=1  $ half unit: as bit 0's gate
XNH N0 SRCH NH VSS sg13_hv_nmos w=51.2u l=0.45u ng=32 m=1    $ closed while SRCH = 1
.ends trim_ladder
