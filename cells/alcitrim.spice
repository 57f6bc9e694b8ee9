* alcitrim: the top cell, one low-current channel; wires the leaf cells and adds route loads
* Ports (architecture, section 3); the leaf cells come from the configuration, not included.
.subckt alcitrim VDD VDDL VSS IN VCM RST STROBE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH
+ VREFC OUT COMP
* three 2 uA sinks, one a block
xbias VDD VSS ib_int ib_diff ib_cmp bias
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
* signal chain
xint  VDD VSS VCM IN v1 rst_h rst_hb ib_int integrator
xdiff VDD VSS VCM v1 OUT t0_h t1_h t2_h t3_h t4_h t5_h srch_h ib_diff diff_core
xcmp  VDD VSS OUT VREFC stb_h comp_h ib_cmp comparator
* COMP back down to VDDL
xl_comp VDDL VSS comp_h COMP level_down

* ---- estimated wire loads of the routes between blocks: parasitics, not devices.
* Metal3 at 0.183 fF/um (the kit's libs.tech/librelane/config.tcl, LAYERS_RC). Floorplan
* assumed, about 700 x 450 um: integrator (200 x 250 um) at the left edge with IN and VCM,
* diff_core (250 x 250 um) beside it, comparator (120 x 100 um) at the right edge with OUT
* and COMP; bias (80 x 80 um) under the integrator; the ten shifters in a row under
* diff_core, the logic pins on the bottom edge.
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
.ends alcitrim
