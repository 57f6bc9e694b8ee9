* loop-break case: diff_core flat as Magic extracts it; the input pair in two devices, one
* gate on a piece of x (x__2, as with resistance extraction), a switch with its drain on x,
* and a gate on a net whose name only begins with x
* diff_core, extracted by Magic
.subckt diff_core VDD VSS VCM V1 OUT T0 SRCH IB
X0 x V1 cap_cmim w=57.7u l=57.7u
X1 x OUT cap_cmim w=25.8u l=25.8u
X2 xa_n3 x xa_tail xa_tail sg13_hv_pmos w=80u l=2u ng=8 m=1 pre_layout=0
X3 xa_n1 VCM xa_tail xa_tail sg13_hv_pmos w=80u l=2u ng=8 m=1 pre_layout=0
X4 xa_n1 VCM xa_tail xa_tail sg13_hv_pmos w=80u l=2u ng=8 m=1 pre_layout=0
X5 xa_n3 x__2 xa_tail xa_tail sg13_hv_pmos w=80u l=2u ng=8 m=1 pre_layout=0
X6 x xr_t0b xr_n0 VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1 pre_layout=0
X7 xr_t0b xx VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 pre_layout=0
X8 x xr_n0 VSS rppd w=1u l=36.85u b=0 m=1
X9 OUT xa_n1 VSS VSS sg13_hv_nmos w=40u l=1.5u ng=4 m=1 pre_layout=0
Rw0 x x__2 0.52
Cw0 VSS x 2.1e-14
.ends diff_core
