# alcitrim

alcitrim is a hard macro for an electrochemical sensor chip on IHP SG13G2 (sg13_hv MOS, rppd
resistors, cap_cmim capacitors; VDD 3.0 to 3.6 V, 0 to 70 C). It is one low-current input
channel that turns a working-electrode current of 10 pA to 200 nA into a level of
2.4 MOhm x I, trimmed in production to within 2 %. An integrator (C1 = 10 pF) is cascaded
with a differentiator (Cs = 20 pF into a trimmed R of about 1.2 MOhm, Cf = 1 pF), and the
channel works in 100 us frames: a 50 us reset phase clears C1, a 50 us integrate phase ramps
it, and the converter downstream samples OUT at the end of each phase. The reading is the
integrate sample minus the reset sample, R x Cs / C1 x I.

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

The cells are hand-written SPICE, one block a file in cells/. The differentiator core
(diff_core: diff_amp, Cs, Cf and trim_ladder) is drawn by a Python klayout.db script with the
kit's PCells, layout/diff_core.py, and every bench simulates its extracted netlist; the other
blocks are simulated from their schematics with estimated wire loads. doc/cells.md explains
each block, doc/design_review.rst lists every design-review finding with what covers it, and
doc/design-failures.md records what failed on the way.

## Pins (subcircuit alcitrim, cells/alcitrim.spice)

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | supply of the logic pins |
| VSS | supply | 0 V | ground |
| IN | input | at VCM | working electrode, the integrator's summing node |
| VCM | input | 1.65 V +- 50 mV, at most 10 nV/rtHz | electrode potential and both amplifiers' reference |
| RST | input | VDDL logic | 1 in the reset phase |
| STROBE | input | VDDL logic | comparator clock, in trim only (held low in normal mode) |
| TRIM0 to TRIM5 | input | VDDL logic | trim code, TRIM0 the least significant bit |
| SEARCH | input | VDDL logic | 1 during a trim search: the half-unit segment is shorted |
| VREFC | input | VCM - 0.1 to VCM + 0.7 V | the tester's reference for the comparator |
| OUT | output | VCM to VCM + 0.6 V in range | level to the converter, VCM + 2.4 MOhm x I in integrate |
| COMP | output | VDDL logic | 1 when OUT was above VREFC at the last STROBE; 0 from power-up |

R = 0.9 MOhm + (code + 0.5 x !SEARCH) x 9.524 kOhm. The production trim (alcitrim/trim.py)
bisects VREFC for the comparator's trip at zero input, sets VREFC 0.48 V above it, puts in
200 nA with SEARCH = 1 and runs a six-frame successive approximation from the MSB; releasing
SEARCH then switches the half unit in, which centres the error to half a step.

The converter must track OUT for 10 us before each sample (39.5 to 49.5 us and 89.5 to
99.5 us of the frame, 2 pF discharged between samples, as the benches model it). Its charge
kick then leaves about 1.5 pA of offset in every reading; a 2 us window left 1.2 nA.

IN sits at VCM plus the integrator's input offset, so a resistive path across the electrode
(a charge-transfer resistance, or leakage) draws that offset over its resistance as signal,
which no two-sample difference removes. The offset bench prints V(IN) - VCM under mismatch at
every corner: its 3 sigma is about 1.5 mV, which draws 0.15 pA across 10 GOhm but 15 pA
across 100 MOhm. An auto-zeroed integrator is the way past it.

## Results

From `bash .ci/run` on a clean clone on 2026-12-20, 16:33 to 16:59 UTC (it runs `make test`:
pytest, `make layout`, then `signoff run` on signoff/diff_core.toml and signoff/alcitrim.toml),
at the three corners of the
locked limits: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, R and C wcs), fast (ff, 3.6 V, 70 C,
R and C bcs). Every row of signoff/alcitrim.toml simulates diff_core's extracted netlist
(Magic's, with each transistor's fingers merged) and the other blocks' schematics with
estimated wire loads; phase_margin_core simulates diff_core's extraction alone. The trim row
runs at 27 C at every corner. doc/results.md holds every figure of the run.

| row (limit) | view | tt | slow | fast | status |
|---|---|---|---|---|---|
| gain after the trim search, 27 C (2.4 MOhm +- 2 %) | extracted core | 2.3917 (code 30) | 2.4003 (code 19) | 2.3941 (code 44) | met |
| input-referred noise, 1 Hz..10 kHz, from .noise (<= 25 pA; stretch 15) | extracted core | 8.58 pA | 8.19 pA | 9.28 pA | met, stretch met |
| zero-input offset, untrimmed, 3 sigma of 30 mismatch samples (+-20 pA) | extracted core | 2.68 pA | 3.63 pA | 0.47 pA | met |
| nonlinearity, 100 pA..200 nA (<= 0.3 % FS) | extracted core | 0.0043 % | 0.0029 % | 0.0116 % | met |
| phase margin, integrator, both phases and at signal (>= 50 deg) | extracted core | 92.1 | 92.4 | 91.5 | met |
| phase margin, differentiator, codes 0/32/63, both phases and at signal (>= 50 deg) | extracted core | 74.1 | 75.5 | 72.4 | met |
| phase margin, diff_amp in diff_core alone (>= 50 deg) | extracted core | 76.6 | 80.3 | 71.7 | met |
| bias start-up after a 10 us ramp (<= 20 us) | extracted core | 7.4 us | 8.0 us | 6.9 us | met |
| supply current, VDD + VDDL over a frame (<= 300 uA, tt) | extracted core | 121 uA | | | met |
| trimmed on-chip, model agreement, mismatch gain, drift, the controller's and the flow's rows | | | | | not built yet (signoff/pending) |

The drawn core passes the kit's DRC with no error and matches LVS (219 devices, 13 ports);
it is 244.9 x 208.5 um (51,059 um^2), with 2.0 pF of extracted wiring capacitance.

![diff_core layout](doc/diff_core_layout.png)

Noise has two figures. The 10 kHz figure above holds for a converter that band-limits OUT to
10 kHz. A converter that takes one sample a phase sees OUT's whole band: by .noise over
1 Hz..100 MHz OUT carries 1.12 mV rms in integrate and 0.41 mV in reset at tt, so one reading
carries about 0.50 nA rms at tt (0.39 nA slow, 0.65 nA fast, over each corner's untrimmed
gain), most of it int_amp's noise between 100 kHz and 1 MHz; averaging N readings divides it
by the square root of N. ngspice has no periodic noise analysis, so both are estimates. A
10 nV/rtHz VCM source adds 3.6 pA in 10 kHz (design review DR6).

Own rows (not locked), same run:
- Trim: with decision noise (0.221 mV rms a decision, the preamp's output noise over its DC
  gain) 2.3917 MOhm at tt (code 30); at VCM 1.60 and 1.70 V at slow 2.4003 and 2.4004 MOhm.
  Five mismatch samples at tt (`make trim-mc`, doc/trim-mc.md): 2.3930..2.3944 MOhm.
- VCM +-50 mV: nonlinearity 0.0197 % FS (1.60 V, fast) and 0.0027 % FS (1.70 V, slow); loop
  margins at fast 91.45 and 72.43 deg; the gain at 220 nA with VCM at 1.60 V is 0.51 % under the
  gain at 100 nA at fast (0.03 % at tt), so the integrator's floor lies above 220 nA.
- V(IN) - VCM, 3 sigma of 30 mismatch samples: -1.33..1.40 mV (tt), -1.27..1.31 (slow),
  -1.42..1.53 (fast).
- Comparator, 30 mismatch samples at every corner: offset -3.4..4.3 mV, trip shift from VCM to
  VCM + 0.5 V within 0.024 mV, resolution 0.1 mV (the smallest overdrive tried), COMP held in
  every sample; STROBE pin to COMP pin 4.9..9.3 ns. COMP is 0 after power-up at every corner.
- Ladder, read at DC on the extracted core (`signoff sim signoff/alcitrim.toml ladder --corner
  tt`, slow and fast, 2026-12-20): steps 0.9997..1.0002 of each corner's own mean step, half
  unit 0.497..0.498; in units of 9.524 kOhm the steps are 0.9967 (tt), 1.0899..1.0901 (slow)
  and 0.9046..0.9051 (fast), the half unit 0.4961, 0.5418 and 0.4505. R at code 31 is
  1.2031 MOhm at tt on both the schematic and the extraction.
- OUT within 0.25 uV of its level 35 us after the reset edge at 250 nA (0.1 mV); the first
  100 nA frame after 1 uA within 1e-5 % (0.1 %); STROBE's kick under 0.02 uV (5 uV); the
  converter's sampling kick 0.3..4.4 uV in a zero-input reading (10 uV); the ladder's noise
  within 0.1 % of 4kTR.

What is not met or not built yet is listed, with its reason, in signoff/pending, which CI
prints. `make crossed` records the crossed corners in doc/crossed-corners.md.

## Commands

    make test      # pytest, the layout, then signoff on every configuration (diff_core first)
    make layout    # build/diff_core.gds from layout/diff_core.py, extracted and fingers merged
    make demo      # the production trim at typical, then the channel read at 10 pA .. 200 nA
    make crossed   # each block's short bench at the crossed corners (doc/crossed-corners.md)
    make trim-mc   # five mismatch samples of the trim at typical (doc/trim-mc.md)
    make results   # doc/results.md from the last sign-off run; `python3 -m reports.plots`
                   # redraws the PNG plots (it needs matplotlib)

`make crossed` and `make trim-mc` take too long for CI, so they stay make targets; their
results are recorded in doc/, misses too.

## Tools the project needs

- **signoff**, the machine's sign-off command, is the project's sign-off. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
  pending list (signoff/pending); `SIGNOFF FAIL` or `ERROR` fails CI.
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (its compiled OSDI models), KLayout's
  Python module (klayout.db), Magic and Netgen (which signoff runs), python3 with pytest, GNU
  make.

## Files

cells/ (one block a file), layout/ (diff_core.py, plot.py, the finger merge), benches/ (decks,
the sensor model, the frame harness, and each bench's Python: the ngspice runner, command
benches, post scripts, the crossed-corner and trim-mismatch runs), alcitrim/ (the Python that
ships with the IP: the tester's trim procedure and its readout), reports/ (the results
document and plots), signoff/ (alcitrim.toml, diff_core.toml, the locked limits files,
pending), tests/ (pytest, cases/, faults/), doc/ (cells.md, design_review.rst,
design-failures.md, results.md, crossed-corners.md, trim-mc.md, PNG plots), Makefile, .ci/run.
