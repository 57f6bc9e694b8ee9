* diff_core: Cs into the trimmed R around diff_amp, Cf across R
.subckt diff_core VDD VSS VCM V1 OUT T0 T1 T2 T3 T4 T5 SRCH IB
* Cs = 20 pF: top plates on X, bottom plates on the driven V1
XCS1 X V1 cap_cmim w=57.7u l=57.7u m=1      $ 5 pF unit, 2 x 2 block
XCS2 X V1 cap_cmim w=57.7u l=57.7u m=1
XCS3 X V1 cap_cmim w=57.7u l=57.7u m=1
XCS4 X V1 cap_cmim w=57.7u l=57.7u m=1
XCF X OUT cap_cmim w=25.8u l=25.8u m=1      $ 1 pF: R*Cf = 1.2 us damps the loop
XA VDD VSS VCM X OUT IB diff_amp             $ INN on the virtual ground X
XR VDD VSS X OUT T0 T1 T2 T3 T4 T5 SRCH trim_ladder   $ switched end on X
.ends diff_core
