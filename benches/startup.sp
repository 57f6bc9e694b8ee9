alcitrim startup bench: the bias after a 10 us supply ramp
* VDD and VDDL rise from 0 to the corner's supplies in 10 us; every node starts at zero (uic),
* so no operating point can put the bias in its running state (issue 4, case 1). The three
* bias outputs' currents are written to startup.dat; the post script (alcitrim.startup_post)
* prints t_start_us, the last time any of them enters its 5 % band about its value at 100 us,
* and ib_min_ua / ib_max_ua, their values at 100 us (2 uA +- 30 % by the project's rows).
.include cells/alcitrim.spice
.include benches/sensor.spice
.include benches/frame.spice
.param code=31 srch=0 vrefc=1.65 strobe=0 rstdc=1 ramp=1
viset iset 0 0
.control
set num_threads=1
save @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids] @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
+ @n.xdut.xbias.xmo3.nsg13_hv_nmos[ids]
tran 0.2u 100u uic
let ib_int = @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids]
let ib_diff = @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
let ib_cmp = @n.xdut.xbias.xmo3.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat ib_int ib_diff ib_cmp
.endc
.end
