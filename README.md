# alcitrim

alcitrim is a hard macro for an electrochemical sensor chip on IHP SG13G2 (sg13_hv MOS, rppd
resistors, cap_cmim capacitors; VDD 3.0 to 3.6 V, 0 to 70 C): one low-current input channel
that turns a working-electrode current of 10 pA to 200 nA into a level of 2.4 MOhm x I,
trimmed in production to within 2 %. An integrator (C1 = 10 pF) cascaded with a
differentiator (Cs = 20 pF into a trimmed R of about 1.2 MOhm, Cf = 1 pF) works in 100 us
frames: a 50 us reset phase clears C1, a 50 us integrate phase ramps it, and the converter
downstream reads OUT at the end of each phase; the reading is the integrate sample minus the
reset sample, R x Cs / C1 x I.

```
                 RST                               TRIM[5:0], SEARCH
                  |                                    |
             +----o----+  reset switch (TG)        +---o----------------+
             |         |                           | R: trim_ladder     |
             +---||----+  C1 10 pF                 | 0.9..1.5 MOhm      |
             |         |                           +---||---------------+  Cf 1 pF
 IN o--------+--(-)\   |   V1        Cs 20 pF      |                    |
 sensor:        |   >--+---------------||---------X+--(-)\               |
 I + 100 pF VCM-(+)/ int_amp                          |   >-------------+---o OUT
                                              VCM----(+)/ diff_amp      |
                                                                       +--(+)\
                                                        VREFC o-------(-)/ comparator --o COMP
                                                                       STROBE o
 bias: beta multiplier + start-up --> 2 uA to each amplifier and the comparator
 level_up on RST, STROBE, TRIM, SEARCH (VDDL to VDD); level_down on COMP (VDD to VDDL)
```

The cells are hand-written SPICE, one block a file in cells/ (integrator, diff_core with
diff_amp and trim_ladder, comparator, bias, level_up, level_down, and the top alcitrim). The
benches are plain ngspice decks in benches/ and command benches in alcitrim/ (the production
trim procedure, the loop-gain bench, and the scripts that read samples out of ngspice output).

## Results

First cut, schematic netlists (no layout yet), from `signoff run signoff/alcitrim.toml` (the
sign-off step of `make test`, run by `.ci/run` on a clean clone with an empty HOME; 12 min
34 s on 8 cores) on 2026-12-19 at the three corners of
the locked limits: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, R and C wcs), fast (ff, 3.6 V,
70 C, R and C bcs). The trim row runs at 27 C at every corner. The
whole table, with every figure the benches print, is in build/signoff/alcitrim/ after a run;
doc/results.md holds the table of that run.

| row (limit) | tt | slow | fast | status |
|---|---|---|---|---|
| gain after the trim search, 27 C (2.4 MOhm +- 2 %) | 2.4073 (code 31) | 2.3972 (code 19) | 2.4076 (code 45) | met |
| input-referred noise, 1 Hz..10 kHz (<= 25 pA; stretch 15) | 8.59 pA | 8.20 pA | 9.30 pA | met, stretch met |
| zero-input offset, untrimmed, 3 sigma of 30 mismatch samples at tt (+-20 pA); nominal at each corner (own row) | -0.026 pA (3 sigma); -0.008 pA | -0.002 pA | +0.223 pA | met |
| nonlinearity, 100 pA..200 nA (<= 0.3 % FS) | 0.0042 % | 0.0025 % | 0.0117 % | met |
| phase margin, integrator (>= 50 deg) | 92.3 | 92.6 | 91.7 | met |
| phase margin, differentiator, codes 0/32/63, both phases (>= 50 deg) | 74.2 | 75.6 | 72.6 | met |
| bias start-up after a 10 us ramp (<= 20 us) | 7.3 us | 7.9 us | 7.1 us | met |
| supply current, VDD + VDDL over a frame (<= 300 uA, tt) | 121 uA | | | met |
| trimmed on-chip, model agreement, mismatch gain, drift | | | | not built yet (signoff/pending) |
| own: gain after the trim with decision noise (1.24 mV rms per decision, from .noise) | 2.3883 (code 30) | | | met |

Own rows (not locked): ladder steps 0.902..1.092 units (0.9..1.1), half unit 0.451..0.542
units; comparator trip shift from VCM to VCM + 0.5 V within -0.020..0.012 mV and offset within
-2.6..3.5 mV over 30 mismatch samples at tt (0.3 mV, 15 mV); OUT 35 us after the reset edge at 250 nA within 0.03 uV of its level
(0.1 mV); the first 100 nA frame after 1 uA of over-range within 4e-6 % (0.1 %); STROBE's kick
on the reading under 0.004 uV (5 uV); every bias output 1.51..2.40 uA at 100 us (2 uA +- 30 %)
and back within 0.23 us of a release from its zero-current state (20 us). Input-referred noise
of 10 nV/rtHz on VCM: 3.6 pA (design review DR6). Over range: 300 nA reads 594 mV at tt but
210 mV at fast (C1 at bcs runs V1 into its floor), 1 uA reads under 1 mV, with IN moving up
to 327 mV; the range is 200 nA.

What is not met or not built yet is listed, with its reason, in signoff/pending, which CI
prints.

![OUT and RST over six frames at tt](doc/frames_tt.png)

![trimmed gain error from 10 pA to 200 nA at the three corners](doc/gain_error.png)

The plots are drawn by `python3 -m alcitrim.plots` from the same run (linearity bench at tt;
trim bench at tt, slow and fast).

## Commands

    make test     # python tests (pytest), then signoff run signoff/alcitrim.toml
    make demo     # the production trim at typical, then the channel read at 10 pA .. 200 nA
    make results  # doc/results.md from the last sign-off run (python3 -m alcitrim.plots
                  # redraws the PNG plots; it needs matplotlib)

`make demo` runs `signoff sim signoff/alcitrim.toml trim --corner tt` and prints, for each
current, the reading, the gain and its error against 2.4 MOhm x I.

## Tools the project needs

- **signoff**, the machine's sign-off command, is the project's sign-off. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
  pending list (signoff/pending); `SIGNOFF FAIL` or `ERROR` fails CI.
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (its compiled OSDI models), python3 with
  pytest, GNU make.

## Files

cells/ (one block a file), benches/ (decks, the sensor model and the frame harness),
alcitrim/ (python: readout, trim procedure, command benches and post scripts), signoff/
(alcitrim.toml, the locked alcitrim.limits.toml, pending), tests/ (pytest, cases/, faults/),
doc/ (review.md, design-failures.md, results.md), Makefile, .ci/run.
