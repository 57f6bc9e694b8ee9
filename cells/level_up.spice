* level_up: VDDL logic in, Y = A and YB = !A at VDD; no static current
.subckt level_up VDDL VDD VSS A Y YB
* ---- input inverter on VDDL
* PMOS twice the NMOS: larger |Vth| at 1.08 V
XMPI AB A VDDL VDDL sg13_hv_pmos w=4u l=0.5u ng=2
XMNI AB A VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
* ---- pull-downs, gate drive only VDDL
* w/l 20: win against the PMOS at ss, 0 C
XMN1 YB A VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2
XMN2 Y AB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2
* ---- cross-coupled PMOS, weak; the latch nodes are the outputs (gate loads only)
* twice XMP2: YB wins while VDDL is still low, so Y = 0 at power-up (DR20)
XMP1 YB Y VDD VDD sg13_hv_pmos w=1u l=1u ng=1
* narrow and long: the pull-downs flip it
XMP2 Y YB VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
* power-up skew: YB rides up with VDD, Y stays at VSS (DR20)
XCU1 YB VDD cap_cmim w=3u l=3u m=1
XCD2 Y VSS cap_cmim w=3u l=3u m=1
* ---- estimated wire loads, not devices: 10 um of Metal2 each at 0.169 fF/um (the kit's
* libs.tech/librelane/config.tcl, LAYERS_RC)
CWYB YB VSS 1.7f
CWY Y VSS 1.7f
CWAB AB VSS 1.7f
.ends level_up
