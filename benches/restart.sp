alcitrim restart bench: the bias leaves its zero-current state once a clamp is released
* From the running operating point, the bias core's gate line is clamped to VSS for 20 us
* (1..21 us) and the start-up circuit must kick it back (architecture, section 4).
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=0
viset iset 0 0
* the clamp: closed (1 Ohm) from 1 to 21 us, open (1e15 Ohm, 2 fA) otherwise
vclamp clamp 0 PWL(0 0 1u 0 1.01u 1 21u 1 21.01u 0)
sclamp xdut.xbias.nb 0 clamp 0 clampsw
.model clampsw sw vt=0.5 vh=0 ron=1 roff=1e15
* second-order gear and trtol = 1, as the startup bench
.option maxord=2 trtol=1 reltol=1e-3
.control
set num_threads=1
save @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids] @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
+ @n.xdut.xbias.xmo3.nsg13_hv_nmos[ids] @n.xdut.xbias.xmo6.nsg13_hv_nmos[ids]
* to 40 us after the release: twice the restart row's bound
tran 0.2u 61u
let ib_int = @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids]
let ib_diff = @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
let ib_cmp = @n.xdut.xbias.xmo3.nsg13_hv_nmos[ids]
let ib_ovr = @n.xdut.xbias.xmo6.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata restart.dat ib_int ib_diff ib_cmp ib_ovr
.endc
.end
