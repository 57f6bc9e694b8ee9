* loop-break case: a schematic-shaped netlist, each amplifier a subcircuit of its leaf cell
.subckt int_amp VDD VSS INP INN OUT IB
XM1 F1 INN TAIL TAIL sg13_hv_pmos w=800u l=1u ng=40 m=1
XM2 F2 INP TAIL TAIL sg13_hv_pmos w=800u l=1u ng=40 m=1
.ends int_amp

.subckt integrator VDD VSS VCM IN V1 RST RSTB IB
XA VDD VSS VCM IN V1 IB int_amp
XC1 IN V1 cap_cmim w=57.68u l=57.68u m=2
.ends integrator

.subckt diff_amp VDD VSS INP INN OUT IB
XM1 N3 INN TAIL TAIL sg13_hv_pmos w=160u l=2u ng=16 m=1    $ pair
XM2 N1 INP TAIL TAIL sg13_hv_pmos w=160u l=2u ng=16 m=1
XM5 OUT N1 VSS VSS sg13_hv_nmos w=40u l=1.5u ng=4 m=1
.ends diff_amp

.subckt trim_ladder VDD VSS A B T0 SRCH
XN0 A T0 N0 VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
XR0 A N0 VSS rppd w=1u l=36.85u b=0 m=1
XR1 N0 B VSS rppd w=1u l=36.85u b=0 m=1
.ends trim_ladder

.subckt diff_core VDD VSS VCM V1 OUT T0 SRCH IB
XCS1 X V1 cap_cmim w=57.7u l=57.7u m=1
XCF X OUT cap_cmim w=25.8u l=25.8u m=1
XA VDD VSS VCM X       $ INN on the virtual ground
+ OUT IB diff_amp
XR VDD VSS X OUT T0 SRCH trim_ladder
.ends diff_core
