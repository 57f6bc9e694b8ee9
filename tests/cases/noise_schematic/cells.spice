* a small channel's cells as a bench's cells.spice holds them, diff_core hierarchical
.subckt diff_amp VDD VSS INP INN OUT IB
XMPB IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XM1 N3 INN TAIL TAIL sg13_hv_pmos w=160u l=2u ng=16 m=1
XM2 N1 INP TAIL TAIL sg13_hv_pmos w=160u l=2u ng=16 m=1
XM3 N3 N3 VSS VSS sg13_hv_nmos w=16u l=8u ng=1 m=1
XM4 N1 N3 VSS VSS sg13_hv_nmos w=16u l=8u ng=1 m=1
XM5 OUT N1 VSS VSS sg13_hv_nmos w=40u l=1.5u ng=4 m=1
XMP6 OUT IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=15
XRZ N1 NZ VSS rppd w=1u l=40u b=0 m=1        $ 10.4 kOhm > 1/gm2: LHP zero
XCC NZ OUT cap_cmim w=33.7u l=33.7u m=1
.ends diff_amp

.subckt trim_ladder_u1 a b VSS
XR a b VSS rppd w=1u l=36.85u b=0 m=1
.ends trim_ladder_u1

.subckt trim_ladder VDD VSS A B T0 SRCH
XIP0 T0B T0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XIN0 T0B T0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XS0 A N0 VSS trim_ladder_u1
XSH N0 NH VSS trim_ladder_u1
XF NH B VSS trim_ladder_u1
XN0 A T0B N0 VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
XNH N0 SRCH NH VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
.ends trim_ladder

.subckt diff_core VDD VSS VCM V1 OUT T0 SRCH IB
XCS X V1 cap_cmim w=57.7u l=57.7u m=1
XCF X OUT cap_cmim w=25.8u l=25.8u m=1
XA VDD VSS VCM X       $ INN on X
+ OUT IB diff_amp
XR VDD VSS X OUT T0 SRCH trim_ladder
.ends diff_core
