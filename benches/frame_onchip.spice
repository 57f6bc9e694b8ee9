* frame_onchip: the channel with the trim controller in the loop (d_cosim, Icarus)
* The controller's outputs, not the bench, drive the macro's TRIM and SEARCH pins; the bench
* drives the controller's pins. Parameters beside frame_core.spice's: sel, the pins' code
* (pincode) and SEARCH (pinsrch), and tstart (START's rise); the deck's first lines give the
* d_cosim model trimsar, with the controller's compiled image by its absolute path.

* ---- tester pins at VDDL, 10 ns edges, through 2k
* the controller's reset: held high at t = 0 and pulsed low (Icarus misses a reset low at 0)
vrstn  rstn_drive  0 PULSE({vddl} 0 0.2u 10n 10n 0.5u 1)
vstart start_drive 0 PULSE(0 {vddl} {tstart} 10n 10n 1 2)
vsel   sel_drive   0 {vddl*sel}
vp0    p0_drive    0 {vddl*(pincode-2*floor(pincode/2))}
vp1    p1_drive    0 {vddl*(floor(pincode/2)-2*floor(pincode/4))}
vp2    p2_drive    0 {vddl*(floor(pincode/4)-2*floor(pincode/8))}
vp3    p3_drive    0 {vddl*(floor(pincode/8)-2*floor(pincode/16))}
vp4    p4_drive    0 {vddl*(floor(pincode/16)-2*floor(pincode/32))}
vp5    p5_drive    0 {vddl*(floor(pincode/32)-2*floor(pincode/64))}
vpsrch psrch_drive 0 {vddl*pinsrch}
rrstn  rstn_drive  rstn  2k
rstart start_drive start 2k
rsel   sel_drive   sel   2k
rp0    p0_drive    p0    2k
rp1    p1_drive    p1    2k
rp2    p2_drive    p2    2k
rp3    p3_drive    p3    2k
rp4    p4_drive    p4    2k
rp5    p5_drive    p5    2k
rpsrch psrch_drive psrch 2k
* controller input pins: sg13g2 gate and 100 um of Metal2
cstb   stb   0 20f
crstn  rstn  0 20f
cstart start 0 20f
csel   sel   0 20f
cp0    p0    0 20f
cp1    p1    0 20f
cp2    p2    0 20f
cp3    p3    0 20f
cp4    p4    0 20f
cp5    p5    0 20f
cpsrch psrch 0 20f

* ---- the controller: bridges at VDDL, the RTL in Icarus
aadc [stb rstn start comp sel p5 p4 p3 p2 p1 p0 psrch]
+ [d_stb d_rstn d_start d_comp d_sel d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_psrch] adcvddl
actl [d_stb d_rstn d_start d_comp d_sel d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_psrch]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_srch] trimsar
adac [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_srch]
+ [c5_drive c4_drive c3_drive c2_drive c1_drive c0_drive done_drive
+ t5_drive t4_drive t3_drive t2_drive t1_drive t0_drive srch_drive] dacvddl
* thresholds at half of VDDL: the defaults 0.1/0.9 V leave inputs between them unknown
.model adcvddl adc_bridge in_low={vddl/2} in_high={vddl/2}
.model dacvddl dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.2n t_fall=0.2n
* controller outputs: sg13g2_buf_2 at 1.2 V, 1.1..1.4 ns/pF over ln 2 (typical Liberty)
rt0   t0_drive   t0   2k
rt1   t1_drive   t1   2k
rt2   t2_drive   t2   2k
rt3   t3_drive   t3   2k
rt4   t4_drive   t4   2k
rt5   t5_drive   t5   2k
rsrch srch_drive srch 2k
* the routes from the driving gates to the pins: 100 um of Metal2 at 0.169 fF/um each (estimate;
* the kit's libs.tech/librelane/config.tcl, LAYERS_RC). Without them a pin node held only its
* shifter's gate, and long runs at ngspice's default reltol stopped there ('timestep too small')
cwt0   t0    0 17f
cwt1   t1    0 17f
cwt2   t2    0 17f
cwt3   t3    0 17f
cwt4   t4    0 17f
cwt5   t5    0 17f
cwsrch srch  0 17f
rc0   c0_drive   code0 2k
rc1   c1_drive   code1 2k
rc2   c2_drive   code2 2k
rc3   c3_drive   code3 2k
rc4   c4_drive   code4 2k
rc5   c5_drive   code5 2k
rdone done_drive done  2k
* CODE and DONE pins into the tester: pad, probe and cable
ccode0 code0 0 5p
ccode1 code1 0 5p
ccode2 code2 0 5p
ccode3 code3 0 5p
ccode4 code4 0 5p
ccode5 code5 0 5p
cdone  done  0 5p

.include frame_core.spice
