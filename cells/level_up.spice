* level_up: VDDL logic in, Y = A and YB = !A at VDD; no static current
.subckt level_up VDDL VDD VSS A Y YB
* ---- input inverter on VDDL
* PMOS twice the NMOS: larger |Vth| at 1.08 V
XMPI AB A VDDL VDDL sg13_hv_pmos w=4u l=0.5u ng=2
XMNI AB A VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
* ---- pull-downs, gate drive only VDDL
* w/l 20: win against the PMOS at ss, 0 C
XMN1 N1 A VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2
XMN2 N2 AB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2
* ---- cross-coupled PMOS, weak
* twice XMP2: N1 wins while VDDL is still low, so Y = 0 at power-up (DR20)
XMP1 N1 N2 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
* narrow and long: the pull-downs flip it
XMP2 N2 N1 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
* power-up skew: N1 rides up with VDD, N2 stays at VSS (DR20)
XCU1 N1 VDD cap_cmim w=3u l=3u m=1
XCD2 N2 VSS cap_cmim w=3u l=3u m=1
* ---- output buffers at VDD: Y = !N1, YB = !N2
XMPY Y N1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMNY Y N1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPB YB N2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMNB YB N2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
* ---- estimated wire loads, not devices: 10 um of Metal2 each at 0.169 fF/um (the kit's
* libs.tech/librelane/config.tcl, LAYERS_RC)
CWN1 N1 VSS 1.7f
CWN2 N2 VSS 1.7f
CWAB AB VSS 1.7f
.ends level_up
