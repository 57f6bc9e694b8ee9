* the same small channel's cells with diff_core flat, as Magic's extraction names it
* diff_core, extracted by Magic
.subckt diff_core VDD VSS VCM V1 OUT T0 SRCH IB
X0 x V1 cap_cmim w=57.7u l=57.7u
X1 x OUT cap_cmim w=25.8u l=25.8u
X2 IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1 pre_layout=0
X3 xa_n3 x xa_tail xa_tail sg13_hv_pmos w=160u l=2u ng=16 m=1 pre_layout=0
X4 xa_n1 VCM xa_tail xa_tail sg13_hv_pmos w=160u l=2u ng=16 m=1 pre_layout=0
X5 xr_t0b T0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 pre_layout=0
X6 xr_t0b T0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 pre_layout=0
X7 x xr_t0b xr_n0 VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1 pre_layout=0
X8 xr_n0 SRCH xr_nh VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1 pre_layout=0
X9 xa_n1 xa_nz VSS rppd w=1u l=40u b=0 m=1
X10 xa_nz OUT cap_cmim w=33.7u l=33.7u
X11 OUT xa_n1 VSS VSS sg13_hv_nmos w=40u l=1.5u ng=4 m=1 pre_layout=0
X12 x xr_n0 VSS rppd w=1u l=36.85u b=0 m=1
X13 xr_n0 xr_nh VSS rppd w=1u l=36.85u b=0 m=1
X14 xr_nh OUT VSS rppd w=1u l=36.85u b=0 m=1
X15 OUT IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=15 pre_layout=0
X16 xa_n3 xa_n3 VSS VSS sg13_hv_nmos w=16u l=8u ng=1 m=1 pre_layout=0
X17 xa_n1 xa_n3 VSS VSS sg13_hv_nmos w=16u l=8u ng=1 m=1 pre_layout=0
Cw0 VSS x 2.1e-14
Cw1 OUT xr_nh 1.2e-15
Cw2 VSS xa_n1 8.0e-15
.ends diff_core
