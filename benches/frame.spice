* frame: the channel's transient harness with the TRIM and SEARCH pins set by the deck
* .param code and srch give their levels at VDDL, through a sg13g2_buf_2's 2k as the trim
* controller's outputs drive them with SEL low; the rest is in frame_core.spice.
et0   t0_drive   0 vddl 0 {code-2*floor(code/2)}
et1   t1_drive   0 vddl 0 {floor(code/2)-2*floor(code/4)}
et2   t2_drive   0 vddl 0 {floor(code/4)-2*floor(code/8)}
et3   t3_drive   0 vddl 0 {floor(code/8)-2*floor(code/16)}
et4   t4_drive   0 vddl 0 {floor(code/16)-2*floor(code/32)}
et5   t5_drive   0 vddl 0 {floor(code/32)-2*floor(code/64)}
esrch srch_drive 0 vddl 0 {srch}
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

.include frame_core.spice
