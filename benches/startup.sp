alcitrim startup bench: the bias and COMP after a 10 us supply ramp from zero
* Every node starts at zero (uic); the bias outputs at 100 us and COMP at 100 and 160 us
* (benches/startup_post.py judges both).
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=1
viset iset 0 0
* second-order gear and trtol = 1, as the other latch benches; ngspice's default reltol for
* figures of microseconds and microamps: the first cut stopped with
* 'timestep too small' at fs, 3.0 V, 0 C (numerical)
.option maxord=2 trtol=1 reltol=1e-3
.control
set num_threads=1
save @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids] @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
+ @n.xdut.xbias.xmo3.nsg13_hv_nmos[ids] @n.xdut.xbias.xmo6.nsg13_hv_nmos[ids] v(comp) v(vddl)
tran 0.2u 160u uic
let ib_int = @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids]
let ib_diff = @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
let ib_cmp = @n.xdut.xbias.xmo3.nsg13_hv_nmos[ids]
let ib_ovr = @n.xdut.xbias.xmo6.nsg13_hv_nmos[ids]
let comp = v(comp)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat ib_int ib_diff ib_cmp ib_ovr comp vddl
.endc
.end
