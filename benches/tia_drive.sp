alcitrim tia_drive: the tia's headroom, output swing, power-down and settling
* One loop as in tia_loop (gear_net, IN loaded as in RANGE > 0), and a copy of the tia in an
* inverting stage (100 kOhm in, 100 kOhm back, HS = 1) whose F a 1.3 mA load pulls on.
* Figures, in order:
*   f_sink_v, s_err_mv: F, and S's move from zero input, while gear 7 sinks 1.3 mA;
*                       s_err_fs_mv the same move at full scale, 1 mA
*   f_src_v, f_src_headroom_v, s_src_err_mv: the copy asked for F = VDD - 0.4 V while it
*                       sources 1.3 mA: F, VDD - F, and its input's move from no load
*   f_snk_v, s_snk_err_mv: the copy asked for F = 0.4 V while it sinks 1.3 mA
*   tau_g1_us, tau_g7_us: a step from 45 % to 55 % of full scale with 100 ns edges; tau from
*                       the reading's error falling from 10 % to 1 % of the step
*   t01_g1_us, t01_g7_us: time from the step to the reading within 0.01 % of full scale
*   slew_g7_us, ein_g7_mv: a step from 10 % to 90 % of full scale on gear 7: time to within
*                       0.01 % of full scale, and IN's largest move from VCM
*   ipd_na, f_pd_mv, is_pd_fa: ACT = 0 and the bias sink off, IN held at VCM as the
*                       integrator holds it: the tia's supply current, F - VCM, and the current
*                       out of the tia's S pin into IN
.include cells/tia.spice
.include cells/tia_gears.spice
* supply, decoupled at the pin; vitia reads the loop's tia
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
cvdd vdd 0 1n
vitia vdd vdd_tia 0
* VCM from its buffer: about 1 kOhm and 20 pF
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 1k
cvcm vcm 0 20p
* the electrode: a current into IN (its steps at 5 us with 100 ns edges, set below) and
* its 100 pF
iin 0 in dc 0 pwl(0 0 5u 0 5.1u 0)
cel in 0 100p
cin in 0 7p
rsw in v1 2.5k
ccs v1 0 20p
* in RANGE = 0 the integrator holds IN at VCM: 1 TOhm here, 1 kOhm with ACT = 0
rhold in vcm_source 1e12
rroute in s 3.5
* vis reads the current out of the tia's S pin
vis s s_tia 0
* IB: a copy of the bias cell's output mirror, 2 uA until the power-down case
iref vdd nb 2u
xmb nb nb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xmo ib nb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
* the range register's outputs at VDD through a driver's 1 kOhm: gear 7 (HS = 0) until
* the control below moves them
ven1 en1_s 0 0
ven2 en2_s 0 0
ven3 en3_s 0 0
ven4 en4_s 0 0
ven5 en5_s 0 0
ven6 en6_s 0 0
ven7 en7_s 0 {vdd}
vhs hs_s 0 0
vhsb hsb_s 0 {vdd}
vact act_s 0 {vdd}
vactb actb_s 0 0
ren1 en1_s en1 1k
ren2 en2_s en2 1k
ren3 en3_s en3 1k
ren4 en4_s en4 1k
ren5 en5_s en5 1k
ren6 en6_s en6 1k
ren7 en7_s en7 1k
rhs hs_s hs 1k
rhsb hsb_s hsb 1k
ract act_s act 1k
ractb actb_s actb 1k
xtia vdd_tia 0 vcm s_tia f hs hsb act actb ib tia
* force line from the tia to the switches: 250 um of Metal3, 8 um wide, estimated
rfr f fl 1
cfr fl 0 46f
xg vdd 0 s fl gs en1 en2 en3 en4 en5 en6 en7 gear_net
* GS: rbuf's input switch and pair
cgs gs 0 0.2p
* inverting copy, HS = 1: Rfb/Rin = 1 asks F for 2 VCM - VIN; a 1.3 mA load on F to VSS
* (sourced by the tia) or from VDD (sunk)
vin vin 0 1.65
iref2 vdd nb2 2u
xmb2 nb2 nb2 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xmo2 ib2 nb2 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
rin vin so 100k
rfb so fo 100k
vhi hi 0 {vdd}
vlo lo 0 0
xo vdd 0 vcm so fo hi lo hi lo ib2 tia
ilsrc fo 0 0
ilsnk vdd fo 0
cfo fo 0 50p
.control
set num_threads=1
* Each case starts from an empty plot list, so that a failed analysis prints no figure
* rather than the last case's. Sources are altered, never the circuit reloaded.
let vsupply = @vvdd[dc]
set vsup = "$&vsupply"
* ---- headroom: gear 7 sinks up to 1.3 mA (a sweep, for convergence)
destroy all
dc iin 0 1.3m 0.1m
let np = length(v(f))
let fsink = v(f)[np-1]
let serr = (v(s)[np-1] - v(s)[0])*1e3
let serrfs = (v(s)[10] - v(s)[0])*1e3
echo "f_sink_v = $&fsink"
echo "s_err_mv = $&serr"
echo "s_err_fs_mv = $&serrfs"
* ---- output swing of the inverting copy at 1.3 mA, F asked for VDD - 0.4 V and 0.4 V
let vsrc = 3.3 - (v(vdd)[0] - 0.4)
set vinsrc = "$&vsrc"
destroy all
alter vin dc=$vinsrc
dc ilsrc 0 1.3m 0.1m
let np = length(v(fo))
let fsrc = v(fo)[np-1]
let hsrc = v(vdd)[np-1] - fsrc
let esrc = (v(so)[np-1] - v(so)[0])*1e3
echo "f_src_v = $&fsrc"
echo "f_src_headroom_v = $&hsrc"
echo "s_src_err_mv = $&esrc"
destroy all
alter vin dc=2.9
dc ilsnk 0 1.3m 0.1m
let np = length(v(fo))
let fsnk = v(fo)[np-1]
let esnk = (v(so)[np-1] - v(so)[0])*1e3
echo "f_snk_v = $&fsnk"
echo "s_snk_err_mv = $&esnk"
alter vin dc=1.65
* ---- steps of the input current at 5 us; the reading is V(S) - V(GS), as rbuf takes it
* gear 1, HS = 1
alter ven7 dc=0
alter ven1 dc=$vsup
alter vhs dc=$vsup
alter vhsb dc=0
destroy all
alter @iin[pwl] = [ 0 0.45u 5u 0.45u 5.1u 0.55u ]
tran 0.1u 32u
let rd = v(s) - v(gs)
let fin = rd[length(rd)-1]
let err = abs(rd - fin)
let e01 = 1e-4*abs(fin)*1u/(0.55u)
meas tran t01 when err=$&e01 fall=last
let ts = (t01 - 5u)*1e6
let e0 = abs(fin - rd[0])
let e10 = 0.1*e0
let e1 = 0.01*e0
meas tran t10 when err=$&e10 fall=last
meas tran t1 when err=$&e1 fall=last
let tau = (t1 - t10)/ln(10)*1e6
echo "tau_g1_us = $&tau"
echo "t01_g1_us = $&ts"
* gear 7, HS = 0
alter ven1 dc=0
alter ven7 dc=$vsup
alter vhs dc=0
alter vhsb dc=$vsup
destroy all
alter @iin[pwl] = [ 0 0.45m 5u 0.45m 5.1u 0.55m ]
tran 0.1u 32u
let rd = v(s) - v(gs)
let fin = rd[length(rd)-1]
let err = abs(rd - fin)
let e01 = 1e-4*abs(fin)*1m/(0.55m)
meas tran t01 when err=$&e01 fall=last
let ts = (t01 - 5u)*1e6
let e0 = abs(fin - rd[0])
let e10 = 0.1*e0
let e1 = 0.01*e0
meas tran t10 when err=$&e10 fall=last
meas tran t1 when err=$&e1 fall=last
let tau = (t1 - t10)/ln(10)*1e6
echo "tau_g7_us = $&tau"
echo "t01_g7_us = $&ts"
destroy all
alter @iin[pwl] = [ 0 0.1m 5u 0.1m 5.1u 0.9m ]
tran 0.1u 32u
let rd = v(s) - v(gs)
let fin = rd[length(rd)-1]
let err = abs(rd - fin)
let e01 = 1e-4*abs(fin)*1m/(0.9m)
meas tran t01 when err=$&e01 fall=last
let ts = (t01 - 5u)*1e6
let dvin = abs(v(in) - v(vcm))*1e3
meas tran einm max dvin from=5u to=32u
echo "slew_g7_us = $&ts"
echo "ein_g7_mv = $&einm"
* ---- power-down: ACT = 0, HS = 0, no gear, bias sink off, IN held at VCM
destroy all
alter @iin[pwl] = [ 0 0 5u 0 5.1u 0 ]
alter ven7 dc=0
alter vact dc=0
alter vactb dc=$vsup
alter iref dc=0
alter rhold 1k
op
let ipd = i(vitia)*1e9
let fpd = (v(f) - v(vcm))*1e3
let ispd = -i(vis)*1e15
echo "ipd_na = $&ipd"
echo "f_pd_mv = $&fpd"
echo "is_pd_fa = $&ispd"
.endc
.end
