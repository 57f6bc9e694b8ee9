* sensor: bench model of the working electrode (specification: "a current source with 100 pF
* of electrode capacitance"). The current is set by the voltage on ISET: 1 V on ISET = 1 nA
* flowing from the electrode INTO the channel's IN pin (positive I, architecture section 1).
* The electrode's double-layer capacitance returns to REF, the solution held by the
* potentiostat (VSS in the benches), so noise on VCM moves IN against it (design review DR6).
.subckt sensor IN REF ISET
* ideal transconductor: exact zero at ISET = 0, noiseless, no DC path of its own
gsen IN REF ISET REF -1n
* electrode capacitance, 100 pF (specification)
cel IN REF 100p
.ends sensor
