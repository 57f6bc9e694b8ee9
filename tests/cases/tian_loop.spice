* Tian-probe case: diff_core around an ideal two-stage diff_amp, so the loop gain is known:
* T(s) = gm1 Z1 gm2 (Z2 || (Rf + 1/sCx)) / (1 + s Rf Cx), Z1 = R1 || C1, Z2 = R2 || C2
.subckt diff_amp VDD VSS INP INN OUT IB
g1 0 n1 INP INN 1e-4
r1 n1 0 1meg
c1 n1 0 1p
g2 0 OUT n1 0 1e-3
r2 OUT 0 100k
c2 OUT 0 10p
.ends diff_amp

.subckt diff_core VDD VSS VCM V1 OUT T0 SRCH IB
XA VDD VSS VCM X OUT IB diff_amp
rf OUT X 10k
cx X 0 10p
.ends diff_core
