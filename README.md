# alcitrim

alcitrim is a hard macro for an electrochemical sensor chip on IHP SG13G2 (sg13_hv MOS, rppd
resistors, cap_cmim capacitors; VDD 3.0 to 3.6 V, logic pins at 1.08 to 1.32 V, 0 to 70 C).
It is one low-current input channel that turns a working-electrode current of 10 pA to
200 nA into a level of 2.4 MOhm x I, trimmed in production to within 2 %. An integrator
(C1 = 10 pF) is cascaded with a differentiator (Cs = 20 pF into a trimmed R of about
1.2 MOhm, Cf = 1 pF), and the channel works in 100 us frames: a 50 us reset phase clears C1,
a 50 us integrate phase ramps it, and the converter downstream samples OUT at the end of each
phase. The reading is the integrate sample minus the reset sample, R x Cs / C1 x I. A trim
controller on the kit's standard cells searches the ladder's code on chip, or the tester does
it through the pins. The datasheet is [doc/datasheet.md](doc/datasheet.md).

```
                 RST                               TRIM[5:0], SEARCH (through the controller)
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
                                                                       STROBE o     |
 bias: beta multiplier + start-up --> 2 uA to each amplifier and the comparator    |
 level_up on RST, STROBE, TRIM, SEARCH (VDDL to VDD); level_down on COMP (VDD to VDDL)
 trim_sar (sg13g2 cells at VDDL): STROBE, COMP, START, SEL, RESET_N -> TRIM, SEARCH, CODE, DONE
```

## Results

From `bash .ci/run` on a clean clone of 4ee2acf on 2026-12-21, 03:38 to 04:00 UTC, with CI=true
and an empty HOME (it runs `make test`: pytest, `make layout`, then `signoff run --release` on
signoff/diff_core.toml and signoff/alcitrim.toml, each ending in SIGNOFF PASS), at the three
corners of the locked limits: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, R and C wcs) and fast
(ff, 3.6 V, 70 C, R and C bcs). "Extracted core" is the channel on transistors with diff_core's
extracted netlist (Magic's, each transistor's fingers merged) and the other blocks'
schematics with estimated wire loads; signoff calls these rows "met on the schematic" because
those blocks are not drawn. The trim rows run at 27 C at every corner. doc/results.md holds
every figure of the run and doc/datasheet.md the electrical characteristics.

| row (limit) | view | tt | slow | fast | status |
|---|---|---|---|---|---|
| gain after the tester's trim search, 27 C (2.4 MOhm +- 2 %) | extracted core | 2.3917 (code 30) | 2.4003 (code 19) | 2.3941 (code 44) | met |
| gain after the on-chip search through d_cosim (2.4 MOhm +- 2 %, tt) | extracted core and RTL | 2.3917 (code 30) | | | met |
| worst trimmed gain over 200 mismatch draws (<= 2 %) | model | 0.485 % | 0.092 % | 0.504 % | met |
| model against transistors at 100 nA (<= 0.5 %) | model and extracted core | 0.0013 % | 0.0005 % | 0.0066 % | met |
| gain drift 0 to 70 C after a 27 C trim (stretch, <= 1.5 %) | model | 0.785 % | 0.795 % | 0.773 % | met |
| input-referred noise, 1 Hz..10 kHz, from .noise (<= 25 pA; stretch 15) | extracted core | 8.58 pA | 8.19 pA | 9.28 pA | met, stretch met |
| zero-input offset, untrimmed, 3 sigma of 30 mismatch samples (+-20 pA) | extracted core | 2.68 pA | 3.62 pA | 0.47 pA | met |
| nonlinearity, 100 pA..200 nA (<= 0.3 % FS) | extracted core | 0.0043 % | 0.0029 % | 0.0116 % | met |
| phase margin, integrator, both phases and at signal (>= 50 deg) | extracted core | 92.1 | 92.4 | 91.5 | met |
| phase margin, differentiator, codes 0/32/63, both phases and at signal (>= 50 deg) | extracted core | 74.1 | 75.5 | 72.4 | met |
| phase margin, diff_amp in diff_core alone (>= 50 deg) | extracted core | 76.6 | 80.3 | 71.7 | met |
| bias start-up after a 10 us ramp (<= 20 us) | extracted core | 7.4 us | 8.0 us | 6.9 us | met |
| supply current, VDD + VDDL over a frame after power-up (<= 300 uA, tt) | extracted core | 121 uA | | | met |
| controller's self-checking bench, failed checks (0) | RTL and model | 0 of 8,840 | | | met |
| controller's outputs unknown after reset (0) | RTL | 0 | | | met |
| controller through the stock OpenROAD flow: route violations, setup and hold slack (5 % derate) | routed | 0; slow 38.8 / 0.48 ns; fast 39.4 / 0.20 ns | | | met |

The planted faults are caught: a layout tap off its strip fails diff_core's LVS, the bias
without its start-up kick fails bias_restart, a C1 of one unit fails the model's
gain_trimmed_mismatch, and the controller clocked on STROBE's rising edge fails
controller_bench. The drawn core passes the kit's DRC with no error and matches LVS; it is
244.9 x 208.5 um (51,059 um^2), with 2.0 pF of extracted wiring capacitance.

![diff_core layout](doc/diff_core_layout.png)

Noise has two figures. The 10 kHz figure above holds for a converter that band-limits OUT to
10 kHz. A converter that takes one sample a phase sees OUT's whole band, so one reading
carries about 0.50 nA rms at tt (0.39 nA slow, 0.65 nA fast), most of it int_amp's noise
between 100 kHz and 1 MHz; averaging N readings divides it by the square root of N. ngspice
has no periodic noise analysis, so both are estimates from .noise. A 10 nV/rtHz VCM source
adds 3.6 pA in 10 kHz (design review DR6). The offset above includes the converter's sampling
kick; the datasheet gives the offset in pA apart from the gain error and the error of the
reading from 10 pA to 200 nA (doc/gain_error.png), and the offset current that a resistive
electrode draws from the integrator's input offset (design review DR23).

Own rows (not locked) are met in the same run; doc/results.md lists them. Among them: the trim
with decision noise (2.3917 MOhm at tt) and at VCM 1.60 and 1.70 V (2.4003 and 2.4004 MOhm at
slow); the comparator's offset (-3.4..4.3 mV) and trip shift (within 0.019 mV) over 30
mismatch samples at every corner; the ladder's steps within 0.03 % of each corner's mean step;
supply rejection of 6.3 to 6.7 pA per mV of VDD ripple at 10 kHz.

CI's CPU time: this run took 128.2 CPU-minutes (user 126:17, sys 1:55), under the limit of
180; the comparator bench 14.7 (budget 20), trim_onchip 5.3 (6), the model 2.9 over three
corners (3 a corner), the flow 2.2 (5), and the planted faults 3.4, 1.1 and 0.1. The machine's
speed moves: the benches that did not change took 0.74 of their time in the run of 01:36 UTC
(52d4044, 195.1 CPU-minutes), so at that run's speed this one would take about 174, an
estimate. doc/design-failures.md has each bench's share. Nothing of the specification is
pending (signoff/pending).

![gain error](doc/gain_error.png)

## Commands

    make demo      # the production trim at tt on the transistor channel, then readings
    make test      # pytest, the layout, then signoff --release on every configuration

`make demo` from a clean clone of 4ee2acf (2026-12-21, 03:33 UTC, 8 cores, nothing else
running) built the layout and its extraction, then ran the trim at tt in 5.1 minutes wall
(5.1 CPU-minutes), printing a line a frame, and ended with this table (the reading is OUT's
step over 2.4 MOhm; the last column is the error less the zero-input reading):

```
trimmed code 30, comparator trip -0.195 mV from VCM, gain at 100 nA 2.3917 MOhm (-0.35 %)
offset (zero input) +1.994 pA; each reading is OUT's step over 2.4 MOhm
     current      reading       error     error less offset
   10.000 pA    11.960 pA   +1.960 pA  +19.604 %    -0.338 %
  100.000 pA   101.658 pA   +1.658 pA   +1.658 %    -0.336 %
    1.000 nA   998.583 pA   -1.417 pA   -0.142 %    -0.341 %
   10.000 nA     9.967 nA  -32.500 pA   -0.325 %    -0.345 %
  100.000 nA    99.654 nA -345.833 pA   -0.346 %    -0.348 %
  200.000 nA   199.283 nA -716.667 pA   -0.358 %    -0.359 %
```

It stops with a message and a non-zero exit when the extraction is missing, a simulation
fails or the run prints no trip, decision or code. `make test`, the command that CI runs,
took 22.0 minutes wall and 128.2 CPU-minutes on 8 cores in the run above; on 2 cores the
same CPU time would take about 65 minutes (an estimate, not run).

Outside CI, because they take too long, with their results recorded in doc/, misses too:

    make crossed        # each block's short bench at the crossed corners (doc/crossed-corners.md)
    make trim-mc        # five mismatch samples of the trim at tt (doc/trim-mc.md)
    make model-records  # the trim over every code, long noise records and full linearity
                        # sweeps on the real-number model (doc/model-records.md)
    make results        # doc/results.md from the last sign-off run
    make datasheet      # doc/datasheet.md from the last sign-off run; `python3 -m reports.plots`
                        # redraws the PNG plots (it needs matplotlib)
    python3 -m alcitrim.trim [--onchip]   # the tester's trim script, here on the model

## Pins and frame

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic pins and the trim controller |
| VSS | supply | 0 V | ground |
| IN | input | at VCM | working electrode, the integrator's summing node |
| VCM | input | 1.65 V +- 50 mV, at most 10 nV/rtHz | electrode potential and both amplifiers' reference |
| RST | input | VDDL logic | 1 in the reset phase |
| STROBE | input | VDDL logic | comparator and controller clock, in trim only (held low in normal mode) |
| TRIM0 to TRIM5 | input | VDDL logic | trim code on the pins, TRIM0 the least significant bit |
| SEARCH | input | VDDL logic | 1 during a tester's search: the half-unit segment is shorted |
| SEL | input | VDDL logic | 1: the ladder takes the controller's code; 0: the pins' |
| START | input | VDDL logic | seen high at a STROBE fall, starts the on-chip search |
| RESET_N | input | VDDL logic | the controller's asynchronous reset, active low |
| VREFC | input | VCM - 0.1 to VCM + 0.7 V | the tester's reference for the comparator |
| OUT | output | VCM to VCM + 0.6 V in range | level to the converter, VCM + 2.4 MOhm x I in integrate |
| COMP | output | VDDL logic | 1 when OUT was above VREFC at the last STROBE; 0 from power-up |
| DONE | output | VDDL logic | 1 once the on-chip search has ended, until START is seen low |
| CODE0 to CODE5 | output | VDDL logic | the searched code while DONE is 1, else 0 |

The analog channel is the subcircuit alcitrim in cells/alcitrim.spice; the controller
(rtl/trim_sar.sv) sits between the TRIM, SEARCH and SEL pins and the ladder's level shifters.

| time in the 100 us frame | event |
|---|---|
| 0 | RST rises: reset phase |
| 39.5 to 49.5 us | the converter tracks OUT; reset sample at 49.5 us |
| 50 us | RST falls: integrate phase |
| 88 us | STROBE rises, in trim only: the comparator decides OUT against VREFC |
| 89 us | STROBE falls: the controller or the tester reads COMP; the code, VREFC, START and the reference change only here |
| 89.5 to 99.5 us | the converter tracks OUT; integrate sample at 99.5 us |

R = 0.9 MOhm + (code + 0.5 x !SEARCH) x 9.524 kOhm. The production trim (alcitrim/trim.py)
bisects VREFC for the comparator's trip at zero input, sets VREFC 0.48 V above it, puts in
200 nA with SEARCH = 1 and runs a six-frame successive approximation from the MSB, on the
tester or in the controller; releasing SEARCH then switches the half unit in, which centres
the error to half a step. The converter must track OUT for 10 us before each sample; its
charge kick then leaves a few pA of offset in every reading.

## Blocks and views

The cells are hand-written SPICE, one block a file in cells/. Only the differentiator core
(diff_core: diff_amp, Cs, Cf and trim_ladder) is drawn, by a Python klayout.db script with the
kit's PCells (layout/diff_core.py), and every bench simulates its extracted netlist. The
integrator, comparator, bias and level shifters are schematics simulated with estimated wire
loads, and so are the top cell's routes. The macro has no abstract view yet. The trim
controller is synthesisable SystemVerilog taken through the kit's stock OpenROAD flow, and
acts in ngspice through d_cosim. The real-number model (model/alcitrim.sv) takes its
parameters from block runs at each corner. doc/cells.md explains each block,
doc/design_review.rst lists every design-review finding with what covers it, and
doc/design-failures.md records what failed on the way.

## Tools the project needs

- **signoff**, the machine's sign-off command, is the project's sign-off. Only a last line of
  `SIGNOFF PASS` is signed off; CI runs it at the release bars, where nothing may stand open
  (signoff/pending), and fails on anything else.
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (its compiled OSDI models), KLayout's
  Python module (klayout.db), Magic and Netgen (which signoff runs), Icarus Verilog 13
  (/usr/local/bin/iverilog and vvp, also inside ngspice's d_cosim), the OpenROAD flow scripts
  under FLOW_HOME with Yosys, OpenROAD and OpenSTA, python3 with pytest and matplotlib, GNU
  make.

## Files

cells/ (one block a file), rtl/ (the trim controller and its Icarus benches), model/ (the
real-number model, its bench, block runs and records), flow/ (the controller's OpenROAD flow),
layout/ (diff_core.py, plot.py, the finger merge), benches/ (decks, the sensor model, the
frame harness, and each bench's Python: the ngspice runner, command benches, post scripts, the
crossed-corner and trim-mismatch runs, the demo), alcitrim/ (the Python that ships with the IP:
the tester's trim script, its readout and the model tester), reports/ (the datasheet, results
document and plots), signoff/ (alcitrim.toml, diff_core.toml, the locked limits files,
pending), tests/ (pytest, cases/, faults/), doc/ (datasheet.md, cells.md, design_review.rst,
design-failures.md, results.md, model-records.md, crossed-corners.md, trim-mc.md, PNG plots),
Makefile, .ci/run.
