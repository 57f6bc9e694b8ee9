* rbuf: unity-gain buffer of the resistive range, input GS in reset and S in integrate
.subckt rbuf VDD VSS S GS OUT RST RSTB ACT ACTB IB
* ---- input mux: each path an ACT switch in series with a phase switch, so that with ACT = 0
* no gate on S or GS moves (architecture, section 10); with ACT = 0 the inner nodes sit at VDD
XMSA S ACT XS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1       $ drain on S: smallest junction on IN
XMSR XS RSTB INB VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1      $ integrate phase; junctions off S
XMPX XS ACT VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1     $ ACT = 0: XS at VDD, XMSA reverse-biased
XMGA GS ACT XG VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1        $ sense side; GS carries no current
XMGR XG RST INB VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1       $ reset phase
XMPI INB ACT VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1    $ ACT = 0: pair gate at VDD, not below VSS
* ---- bias and power-down
XMPB IB IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1          $ 2 uA diode, one unit
XMPD IB ACT VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1       $ ACT = 0: every PMOS source off
* ---- first stage: PMOS pair, bulk on its source (no body effect down to VCM - 1 V)
XMPT TAIL IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=2        $ tail 4 uA, two units
XM1 N3 OUT TAIL TAIL sg13_hv_pmos w=8u l=4u ng=2 m=1        $ moderate inversion: 0.8 MHz with Cc
XM2 N1 INB TAIL TAIL sg13_hv_pmos w=8u l=4u ng=2 m=1
XM3 N3 N3 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1           $ mirror, long for output resistance
XM4 N1 N3 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
* ---- second stage, class A: sources the sampling capacitor's kick at 10 uA
XM5 OUT N1 VSS VSS sg13_hv_nmos w=10u l=4u ng=2 m=1         $ five mirror units: no systematic offset
XMP6 OUT IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=5         $ 10 uA, five units
XRZ N1 NZ VSS rppd w=1u l=120u b=0 m=1                      $ 31 kOhm > 1/gm5: LHP zero, 63 deg at fast
XCC NZ OUT cap_cmim w=40u l=40u m=1                         $ Cc 2.4 pF: 0.8 MHz, 102 uV rms at OUT
XMND OUT ACTB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1     $ ACT = 0: OUT held at VSS
* ---- estimated wire loads, not devices: Metal2 at 0.169 fF/um (the kit's
* libs.tech/librelane/config.tcl, LAYERS_RC); cell about 100 x 70 um
* 40 um: mux to the pair's gate
CWINB INB VSS 7f
* 10 um each: between the series switches
CWXS XS VSS 1.7f
CWXG XG VSS 1.7f
* 40 um each: pair drains to the mirror and M5
CWN1 N1 VSS 7f
CWN3 N3 VSS 7f
* 60 um: M5 and MP6 to the pair's gate and Cc
CWOUT OUT VSS 10f
.ends rbuf
