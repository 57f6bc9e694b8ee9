* diff_amp: two-stage Miller amplifier of the differentiator, class-A output
.subckt diff_amp VDD VSS INP INN OUT IB
XMPB IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1         $ bias diode, one unit
XMPT TAIL IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=10      $ tail 20 uA, ten units
XM1 N3 INN TAIL TAIL sg13_hv_pmos w=160u l=2u ng=16 m=1    $ weak inversion; area for 1/f
XM2 N1 INP TAIL TAIL sg13_hv_pmos w=160u l=2u ng=16 m=1    $ bulk on TAIL: no body effect
XM3 N3 N3 VSS VSS sg13_hv_nmos w=16u l=8u ng=4 m=1         $ long mirror for 1/f; 4 fingers, ABBA
XM4 N1 N3 VSS VSS sg13_hv_nmos w=16u l=8u ng=4 m=1
XM5 OUT N1 VSS VSS sg13_hv_nmos w=40u l=1.5u ng=4 m=1      $ 30 uA stage; L keeps gain at low OUT
XMP6 OUT IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=15       $ 30 uA source, fifteen units
XRZ N1 NZ VSS rppd w=1u l=40u b=0 m=1                      $ 10.4 kOhm > 1/gm2: LHP zero
XCC NZ OUT cap_cmim w=33.7u l=33.7u m=1                    $ Cc 1.70 pF sets GBW with gm1
.ends diff_amp
