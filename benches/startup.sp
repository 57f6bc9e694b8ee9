alcitrim startup bench: the bias after a 10 us supply ramp, and out of its zero-current state
* VDD and VDDL rise from 0 to the corner's supplies in 10 us; every node starts at zero (uic),
* so no operating point can put the bias in its running state (issue 4, case 1). At 100 us a
* bench switch clamps the bias core's NMOS gate line (xdut.xbias.nb) to VSS for 20 us, the
* zero-current state, and lets go at 120 us: the start-up circuit must kick it back (the
* plan's "no zero-current state"). The three bias outputs' currents go to startup.dat; the
* post script (alcitrim.startup_post) prints t_start_us, ib_min_ua, ib_max_ua and
* t_restart_us.
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param vcm=1.65 code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=1
viset iset 0 0
* the clamp: closed (1 Ohm) from 100 to 120 us, open (1e15 Ohm, 2 fA) otherwise
vclamp clamp 0 PWL(0 0 100u 0 100.01u 1 120u 1 120.01u 0)
sclamp xdut.xbias.nb 0 clamp 0 clampsw
.model clampsw sw vt=0.5 vh=0 ron=1 roff=1e15
.control
set num_threads=1
save @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids] @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
+ @n.xdut.xbias.xmo3.nsg13_hv_nmos[ids]
tran 0.2u 200u uic
let ib_int = @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids]
let ib_diff = @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
let ib_cmp = @n.xdut.xbias.xmo3.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat ib_int ib_diff ib_cmp
.endc
.end
