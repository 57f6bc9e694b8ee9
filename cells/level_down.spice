* level_down -- VDD-to-VDDL level shifter of alcitrim for COMP (architecture, section 4;
* design review DR8). A at VDD level (3.0..3.6 V); Y = A at VDDL level (1.08..1.32 V).
* Two HV inverters on VDDL. The first takes the VDD-level gate: the HV oxide stands 3.6 V, and
* with A at VDD its PMOS sees a gate above its VDDL source, so it is off and no current flows.
* Ports: VDDL VSS A Y.
* First-cut figures (ngspice-45, level-shifter unit tests (decks not kept in the project),
* 2026-12-19;
* 10 ns input edges, 20 fF on Y; delay input at VDD/2 to output at VDDL/2):
*   tt: rise -1.4 ns (the first inverter trips at about 0.5 V, before A reaches VDD/2),
*       fall 5.1 ns; slow (ss, 3.0 V, 1.08 V, 0 C): -0.2 / 5.9 ns; fast: -1.9 / 4.5 ns.
*   Static current from VDDL: below 0.2 pA at tt, 9 pA at fast (leakage).
.subckt level_down VDDL VSS A Y
* first inverter: PMOS twice the NMOS width, since its drive is only VDDL - |Vth|
XMP1 X A VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1
XMN1 X A VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
* second inverter restores the polarity (Y = A) and drives the VDDL logic
XMP2 Y X VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1
XMN2 Y X VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends level_down
