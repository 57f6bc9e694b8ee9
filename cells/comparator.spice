* comparator: band-limited preamp, StrongARM latch, SR latch; COMP = 1 when INP > INN at STROBE
.subckt comparator VDD VSS INP INN STROBE COMP IB
* ---- bias
* 2 uA diode on IB
XMPB IB IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1
* 1:1 into the tail diode
XMPM1 NBIAS IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1
* 1:1 into the cascode diode
XMPM2 NCAS IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1
* tail diode, long for matching
XMNB NBIAS NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
* w/l 1/8: NCAS 1.2 V, TC at 0.4 V
XMNC NCAS NCAS VSS VSS sg13_hv_nmos w=1u l=8u ng=1

* ---- tail, 4 uA, cascoded
* two copies of XMNB
XMT1 TC NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMT2 TC NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
* holds the tail current over the common mode (DR3)
XMTC TAIL NCAS TC VSS sg13_hv_nmos w=8u l=1u ng=2

* ---- input pair, separate instances for mismatch
* 40 um^2 each: offset well inside 15 mV
XMI1 OM INP TAIL VSS sg13_hv_nmos w=20u l=2u ng=2
XMI2 OP INN TAIL VSS sg13_hv_nmos w=20u l=2u ng=2

* ---- loads and band limit
* OP and OM are probed by name (trim decision noise, Channel.decision_noise): keep them
* 400 kOhm rppd: outputs at VDD - 0.8 V
XRL1 VDD OM VSS rppd w=0.5u l=769u b=0 m=1
XRL2 VDD OP VSS rppd w=0.5u l=769u b=0 m=1
* 6.1 pF across the outputs: the band limit (DR3)
XCD OP OM cap_cmim w=64u l=64u m=1

* ---- clock: SB = !STROBE, CK = !SB
* local sharp edges
XMPS1 SB STROBE VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNS1 SB STROBE VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPS2 CK SB VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNS2 CK SB VSS VSS sg13_hv_nmos w=1u l=0.5u

* ---- StrongARM latch, precharged while CK is low
* foot switch
XML0 LT CK VSS VSS sg13_hv_nmos w=4u l=0.5u
* small gate area: little kick into OP, OM
XML1 P OP LT VSS sg13_hv_nmos w=4u l=1u ng=2
XML2 Q OM LT VSS sg13_hv_nmos w=4u l=1u ng=2
* cross-coupled pair: OP > OM gives X = 0, Y = VDD
XML3 X Y P VSS sg13_hv_nmos w=2u l=0.5u
XML4 Y X Q VSS sg13_hv_nmos w=2u l=0.5u
XML5 X Y VDD VDD sg13_hv_pmos w=2u l=0.5u
XML6 Y X VDD VDD sg13_hv_pmos w=2u l=0.5u
* precharge
XMR1 X CK VDD VDD sg13_hv_pmos w=1u l=0.5u
XMR2 Y CK VDD VDD sg13_hv_pmos w=1u l=0.5u
XMR3 P CK VDD VDD sg13_hv_pmos w=1u l=0.5u
XMR4 Q CK VDD VDD sg13_hv_pmos w=1u l=0.5u

* ---- S = !X, R = !Y: equal loads on X and Y
XMPX S X VDD VDD sg13_hv_pmos w=1u l=0.5u
XMNX S X VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMPY R Y VDD VDD sg13_hv_pmos w=1u l=0.5u
XMNY R Y VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* ---- NOR SR latch: Q1 = NOR(R, Q1B), Q1B = NOR(S, Q1); holds while S = R = 0
* Q1 side: half the pull-up and twice the pull-down of the Q1B side, so that the latch
* powers up with Q1 = 0 (COMP = 0); S or R never fights these devices (DR20)
XMA1 QA R VDD VDD sg13_hv_pmos w=2u l=0.5u
XMA2 Q1 Q1B QA VDD sg13_hv_pmos w=2u l=0.5u
XMA3 Q1 R VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* twice XMB4: power-up skew
XMA4 Q1 Q1B VSS VSS sg13_hv_nmos w=1u l=0.5u
* twice XMA1, XMA2: power-up skew
XMB1 QB S VDD VDD sg13_hv_pmos w=4u l=0.5u
XMB2 Q1B Q1 QB VDD sg13_hv_pmos w=4u l=0.5u
XMB3 Q1B S VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMB4 Q1B Q1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* power-up skew: Q1B rides up with VDD, Q1 stays at VSS
XCU1 Q1B VDD cap_cmim w=3u l=3u m=1
XCD1 Q1 VSS cap_cmim w=3u l=3u m=1

* ---- output inverter: COMP = !Q1B
XMPO COMP Q1B VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNO COMP Q1B VSS VSS sg13_hv_nmos w=1u l=0.5u

* ---- estimated wire loads, not devices: Metal2 at 0.169 fF/um (the kit's
* libs.tech/librelane/config.tcl, LAYERS_RC); cell about 120 x 100 um
* 60 um each, loads to the latch
CWOP OP VSS 10f
CWOM OM VSS 10f
* 30 um each, bias gates
CWNB NBIAS VSS 5f
CWNC NCAS VSS 5f
* 30 um, six gates
CWCK CK VSS 5f
* 10 um each, latch nodes
CWX X VSS 1.7f
CWY Y VSS 1.7f
CWP P VSS 1.7f
CWQ Q VSS 1.7f
* 20 um each
CWS S VSS 3.4f
CWR R VSS 3.4f
CWQ1 Q1 VSS 3.4f
CWQ1B Q1B VSS 3.4f
.ends comparator
