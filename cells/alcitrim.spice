* alcitrim: the top cell, one low-current channel; wires the leaf cells and adds route loads
* Ports (architecture, section 3); the leaf cells come from the configuration, not included.
.subckt alcitrim VDD VDDL VSS IN VCM RST STROBE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH
+ VREFC OUT COMP RANGE0 RANGE1 RANGE2 OUTR OVR
* 2 uA sinks, one a block; the integrator's with RANGE = 0, tia's and rbuf's with RANGE > 0
xbias VDD VSS ib_int ib_diff ib_cmp ib_tia ib_rbuf ib_ovr act actb bias
* logic pins from VDDL up to VDD (DR8)
xl_rst    VDDL VDD VSS RST    rst_h  rst_hb  level_up
xl_strobe VDDL VDD VSS STROBE stb_h  stb_hb  level_up
xl_t0     VDDL VDD VSS TRIM0  t0_h   t0_hb   level_up
xl_t1     VDDL VDD VSS TRIM1  t1_h   t1_hb   level_up
xl_t2     VDDL VDD VSS TRIM2  t2_h   t2_hb   level_up
xl_t3     VDDL VDD VSS TRIM3  t3_h   t3_hb   level_up
xl_t4     VDDL VDD VSS TRIM4  t4_h   t4_hb   level_up
xl_t5     VDDL VDD VSS TRIM5  t5_h   t5_hb   level_up
xl_srch   VDDL VDD VSS SEARCH srch_h srch_hb level_up
xl_r0     VDDL VDD VSS RANGE0 r0_h   r0_hb   level_up
xl_r1     VDDL VDD VSS RANGE1 r1_h   r1_hb   level_up
xl_r2     VDDL VDD VSS RANGE2 r2_h   r2_hb   level_up
* integrator-differentiator range; the integrator is powered down, its switch closed, in
* RANGE > 0
xint  VDD VSS VCM IN v1 rst_h rst_hb act actb ib_int integrator
xdiff VDD VSS VCM v1 OUT t0_h t1_h t2_h t3_h t4_h t5_h srch_h ib_diff diff_core
xcmp  VDD VSS OUT VREFC stb_h comp_h ib_cmp comparator
* resistive range (architecture, section 10): S is the gears' summing node, joined to IN
* by a route and sensed there by tia and rbuf (Kelvin); the register takes RANGE at RST's rise
xgears VDD VSS s f gs r0_h r1_h r2_h rst_h rst_hb act actb hs hsb tia_gears
xtia   VDD VSS VCM s f hs hsb act actb ib_tia tia
xrbuf  VDD VSS s gs OUTR rst_h rst_hb act actb ib_rbuf rbuf
xovr   VDD VSS VCM v1 gs rst_h rst_hb act actb ovr_h ib_ovr ovr
* COMP and OVR back down to VDDL
xl_comp VDDL VSS comp_h COMP level_down
xl_ovr  VDDL VSS ovr_h  OVR  level_down

* ---- estimated wire loads of the routes between blocks: parasitics, not devices.
* Metal3 at 0.183 fF/um (the kit's libs.tech/librelane/config.tcl, LAYERS_RC). Floorplan
* assumed, about 700 x 650 um: integrator (200 x 250 um) at the left edge with IN and VCM,
* diff_core (250 x 250 um) beside it, comparator (120 x 100 um) at the right edge with OUT
* and COMP; bias (80 x 80 um) under the integrator; the thirteen shifters in a row under
* diff_core, the logic pins on the bottom edge; the resistive range in a 700 x 200 um strip
* along the top: tia_gears at the left above IN, tia beside it, rbuf and ovr at the right
* with OUTR and OVR.
* 50 um, pin to the pair and C1
cwin   IN      VSS 9f
* 150 um, integrator to Cs
cwv1   v1      VSS 27f
* 250 um, diff_core to the comparator and the pin
cwout  OUT     VSS 46f
* 350 um, pin to both amplifiers
cwvcm  VCM     VSS 64f
* bias lines: 150, 300 and 550 um
cwibi  ib_int  VSS 27f
cwibd  ib_diff VSS 55f
cwibc  ib_cmp  VSS 100f
* 300 um each, shifters to the reset switch
cwrst  rst_h   VSS 55f
cwrstb rst_hb  VSS 55f
* 300 um, shifter to the comparator
cwstb  stb_h   VSS 55f
* 150 um each, shifters up into the ladder switches
cwt0   t0_h    VSS 27f
cwt1   t1_h    VSS 27f
cwt2   t2_h    VSS 27f
cwt3   t3_h    VSS 27f
cwt4   t4_h    VSS 27f
cwt5   t5_h    VSS 27f
cwsrch srch_h  VSS 27f
* 300 um, comparator to level_down; 30 um on to the pin
cwcmph comp_h  VSS 55f
cwcomp COMP    VSS 5.5f
* ---- the resistive range
* IN to S: 100 um of Metal3, 3 um wide, 0.06 Ohm/sq (estimate); 1 mA drops 2 mV on it, which
* moves the electrode's potential only, since tia and rbuf sense S itself
rws    IN      s       2
cws    s       VSS 18f
* 100 um, tia to the seven force switches
cwf    f       VSS 18f
* 600 um, the sense line along the strip to rbuf and ovr
cwgs   gs      VSS 110f
* 450 um, V1 up to ovr
cwv1o  v1      VSS 82f
* 400 um, the register's ACT to the bias, the integrator, tia, rbuf and ovr
cwact  act     VSS 73f
cwactb actb    VSS 73f
* 150 um, HS to tia
cwhs   hs      VSS 27f
cwhsb  hsb     VSS 27f
* 300 um each, shifters up to the register; RST's lines reach it along the strip
cwr0   r0_h    VSS 55f
cwr1   r1_h    VSS 55f
cwr2   r2_h    VSS 55f
* bias lines: 250, 450 and 650 um
cwibt  ib_tia  VSS 46f
cwibr  ib_rbuf VSS 82f
cwibo  ib_ovr  VSS 119f
* 100 um, rbuf to the pin; 300 um ovr to level_down, 30 um on to the pin
cwoutr OUTR    VSS 18f
cwovrh ovr_h   VSS 55f
cwovr  OVR     VSS 5.5f
.ends alcitrim
