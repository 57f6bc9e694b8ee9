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

.include frame_core.spice
