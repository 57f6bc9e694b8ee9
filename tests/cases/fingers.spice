* diff_core, extracted by Magic (a cut-down case: two fingers each way round, a lone device)
.subckt core VDD VSS A B G
X0 A G B VSS sg13_hv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1.6u l=0.45u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=0.7p pd=4u as=0.2p ps=1u w=1.6u l=0.45u pre_layout=0
X2 A G VDD VDD sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=6.4u l=0.45u pre_layout=0
X3 A G B VSS sg13_hv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1.6u l=1u pre_layout=0
X4 A B VSS rppd l=36.85u w=1u b=0
Cw0 A B 1.5e-15
.ends core
