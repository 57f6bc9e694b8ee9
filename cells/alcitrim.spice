* alcitrim: one low-current input channel (integrator cascaded with a differentiator).
* Top cell of the hard macro: wires the leaf cells and holds no devices of its own
* (architecture, sections 1, 3 and 4).
*
* Ports (architecture, section 3):
*   VDD VDDL VSS      analog supply 3.0..3.6 V; logic-pin supply 1.08..1.32 V; ground
*   IN                working electrode, the integrator's summing node (held at VCM)
*   VCM               electrode potential and both amplifiers' reference, 1.65 V
*   RST STROBE        VDDL logic: 1 = reset phase; comparator clock (trim only)
*   TRIM0..TRIM5      VDDL logic: trim code, TRIM0 the LSB
*   SEARCH            VDDL logic: 1 during a trim search, shorts the half-unit segment
*   VREFC             tester reference for the comparator
*   OUT               channel output, VCM + 2.4 MOhm x I during integrate
*   COMP              VDDL logic: 1 when OUT > VREFC at the last STROBE
*
* Leaf cells (each its own file): integrator, diff_core (diff_amp, trim_ladder), comparator,
* bias, level_up, level_down. They are supplied by the project's configuration alongside this
* file, so it includes none of them.
.subckt alcitrim VDD VDDL VSS IN VCM RST STROBE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH
+ VREFC OUT COMP
* bias: three 2 uA sinks, one per analog block
xbias VDD VSS ib_int ib_diff ib_cmp bias
* logic pins from VDDL up to VDD (design review DR8)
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
.ends alcitrim
