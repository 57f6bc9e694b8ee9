* level_down: COMP from VDD logic down to VDDL, Y = A; no static current
.subckt level_down VDDL VSS A Y
* ---- first inverter on VDDL, VDD-level gate (the HV oxide stands 3.6 V)
* PMOS twice the NMOS: drive only VDDL - |Vth|
XMP1 X A VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1
XMN1 X A VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
* ---- second inverter restores the polarity
XMP2 Y X VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1
XMN2 Y X VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
* ---- estimated wire load, not a device: 10 um of Metal2 at 0.169 fF/um (the kit's
* libs.tech/librelane/config.tcl, LAYERS_RC)
CWX X VSS 1.7f
.ends level_down
