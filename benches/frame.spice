* frame: the common harness of the channel's transient benches (architecture, section 2).
* The deck that includes it sets .param code, srch, vrefc, strobe, rstdc, ramp and drives node iset
* (1 V = 1 nA into IN). rstdc is RST's level for .op, .ac and .noise (1 reset, 0 integrate);
* a transient starts from the frame's own reset phase whatever rstdc is. ramp=1 makes VDD and
* VDDL rise from 0 over the first 10 us (start-up bench); ramp=0 holds them.
* RST is high for 0..50 us (reset phase) and low for 50..100 us (integrate phase) of every
* 100 us frame, 10 ns edges; the operating point is taken in the reset phase. With strobe=1
* (trim) STROBE rises at 88 us and falls at 89 us of every frame; with strobe=0 (normal mode)
* it is held low (design review DR1). Logic pins swing 0..VDDL (design review DR8).
vvdd  vdd  0 dc {vdd} PWL(0 {vdd*(1-ramp)} 10u {vdd})
vvddl vddl 0 dc {vddl} PWL(0 {vddl*(1-ramp)} 10u {vddl})
vvcm  vcm  0 {vcm}
vrst  rst  0 dc {vddl*rstdc} PULSE({vddl} 0 50u 10n 10n 49.98u 100u)
vstb  stb  0 dc 0 PULSE(0 {vddl*strobe} 88u 10n 10n 0.98u 100u)
vt0   t0   0 {vddl*(code-2*floor(code/2))}
vt1   t1   0 {vddl*(floor(code/2)-2*floor(code/4))}
vt2   t2   0 {vddl*(floor(code/4)-2*floor(code/8))}
vt3   t3   0 {vddl*(floor(code/8)-2*floor(code/16))}
vt4   t4   0 {vddl*(floor(code/16)-2*floor(code/32))}
vt5   t5   0 {vddl*(floor(code/32)-2*floor(code/64))}
vsrch srch 0 {vddl*srch}
vvrefc vrefc 0 {vrefc}
xdut vdd vddl 0 in vcm rst stb t0 t1 t2 t3 t4 t5 srch vrefc out comp alcitrim
* the converter's input, 5 pF (architecture, section 1)
cout out 0 5p
xsen in 0 iset sensor
