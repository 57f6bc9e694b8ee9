* level_up -- VDDL-to-VDD level shifter of alcitrim (architecture, section 4; design
* review DR8). A is VDDL logic (1.08..1.32 V); Y = A and YB = !A at VDD level (3.0..3.6 V).
* An HV inverter on VDDL makes AB; two wide HV NMOS pull-downs driven by A and AB flip a weak
* cross-coupled HV PMOS pair at VDD; an inverter at VDD buffers each side.
* Ports: VDDL VDD VSS A Y YB.
* No static current path: in either state each branch has one device off.
* First-cut figures (ngspice-45, level-shifter unit tests (decks not kept in the project),
* 2026-12-19;
* 10 ns input edges, 50 fF on Y and YB; delay input at VDDL/2 to output at VDD/2):
*   tt   (3.3 V, 1.2 V, 27 C):  Y rise 2.6 ns, Y fall 4.2 ns, YB 3.3 / 3.6 ns
*   slow (ss, 3.0 V, 1.08 V, 0 C): Y rise 3.9 ns, Y fall 6.1 ns, YB 4.7 / 5.3 ns
*   fast (ff, 3.6 V, 1.32 V, 70 C): Y rise 1.5 ns, Y fall 2.9 ns, YB 2.3 / 2.3 ns
*   ss, 0 C with VDD 3.6 V and VDDL 1.08 V (strongest PMOS against weakest NMOS): 6.0 ns.
*   Static current: I(VDD) 1 pA at tt, 73 pA at fast (leakage); I(VDDL) below 15 pA.
.subckt level_up VDDL VDD VSS A Y YB
* input inverter on VDDL; PMOS twice as wide as the NMOS because its |Vth| is the larger
* against the 1.08 V drive
XMPI AB A VDDL VDDL sg13_hv_pmos w=4u l=0.5u ng=2
XMNI AB A VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
* pull-downs: gate drive is only VDDL (0.3..0.4 V over the HV NMOS threshold at ss, 0 C),
* so they are 20 times wider than the cross-coupled PMOS (w/l 20 against 0.5) to win the
* fight against a PMOS with the full VDD on its gate
XMN1 N1 A VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2
XMN2 N2 AB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2
* cross-coupled PMOS: narrow and 1 um long, weak, so the pull-downs flip the latch
XMP1 N1 N2 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XMP2 N2 N1 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
* output buffers at VDD (N2 follows A, N1 follows !A): Y = !N1, YB = !N2
XMPY Y N1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMNY Y N1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPB YB N2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMNB YB N2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends level_up
