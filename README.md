# alcitrim

alcitrim is a hard macro for an electrochemical sensor chip on IHP SG13G2 (sg13_hv MOS, rppd
resistors, cap_cmim capacitors; VDD 3.0 to 3.6 V, logic pins at 1.08 to 1.32 V, 0 to 70 C).
It is one low-current input channel with two ranges, chosen on the RANGE pins:

- **Range 0, 10 pA to 200 nA** (the specification's range, signed off at every corner): a
  working-electrode current becomes a level of 2.4 MOhm x I at OUT, trimmed in production to
  within 2 %. An integrator (C1 = 10 pF) is cascaded with a differentiator (Cs = 20 pF into a
  trimmed R of about 1.2 MOhm, Cf = 1 pF). A trim controller on the kit's standard cells
  searches the ladder's code on chip, or the tester does it through the pins.
- **Ranges 1 to 7, 1 uA to 1 mA** (the resistive range, a first cut on transistors, signed
  off at typical only): a transimpedance amplifier sinks the current through one of seven
  gears, Rf(k) = 850 kOhm / sqrt(10)^(k-1), full scale 1 uA x sqrt(10)^(k-1), and rbuf gives
  Rf(k) x I at OUTR. OVR flags a frame whose reading is void from over-range, in either range.

The channel works in 100 us frames: a 50 us reset phase and a 50 us integrate phase, and the
converter downstream samples OUT (or OUTR) at the end of each phase. The reading is the
integrate sample minus the reset sample. A switching rule in the host (alcitrim/ranging.py)
picks the range from each frame's reading and OVR. The datasheet is
[doc/datasheet.md](doc/datasheet.md); its section on the resistive range is not written yet
(signoff/pending).

```
                 RST                               TRIM[5:0], SEARCH (through the controller)
                  |                                    |
             +----o----+  reset switch (TG)        +---o----------------+
             |         |                           | R: trim_ladder     |
             +---||----+  C1 10 pF                 | 0.9..1.5 MOhm      |
             |         |                           +---||---------------+  Cf 1 pF
 IN o--+-----+--(-)\   |   V1        Cs 20 pF      |                    |
       |        |   >--+---------------||---------X+--(-)\               |
       |    VCM-(+)/ int_amp  |                       |   >-------------+---o OUT
       |                      |               VCM----(+)/ diff_amp      |
       |                      |                                        +--(+)\
       |                      |                         VREFC o-------(-)/ comparator --o COMP
       |                      |                                        STROBE o
       |                      +--> ovr: V1 (RANGE 0) or GS (RANGE > 0) past its threshold
       |                              sets a latch, held clear 10 us after RST rises ----o OVR
       |    S (2 Ohm route)
       +-----[ tia_gears: Rf(k) || Cf(k), k = 1..7, 850 kOhm / sqrt(10)^(k-1) ]
       |        force switches G(k) to F, sense switches G(k) to GS
       |        RANGE[2:0] --> range register (taken at RST's rise) --> EN1..EN7, HS
       +-----(-)\
      VCM----(+)/ tia --o F   (compensation set by HS: gears 1-4 fast, 5-7 slow)
       S, GS --> rbuf (GS in reset, S in integrate) ---------------------------------o OUTR
 bias: beta multiplier + start-up, 2 uA to each amplifier and the comparator; ACT (RANGE > 0)
       powers the integrator down and the tia and rbuf up
 level_up on RST, STROBE, TRIM, SEARCH, RANGE (VDDL to VDD); level_down on COMP and OVR
 trim_sar (sg13g2 cells at VDDL): STROBE, COMP, START, SEL, RESET_N -> TRIM, SEARCH, CODE, DONE
```
## Results

From `bash .ci/run` on a clean clone of 75022ec on 2026-12-21, 13:29 to 14:06 UTC, with CI=true
and an empty HOME. It runs `make test`: pytest, `make layout`, then `signoff run --release` on
signoff/diff_core.toml and signoff/alcitrim.toml, each ending in SIGNOFF PASS (80 of 80 rows
of alcitrim). The release bars let no row stand open; the parts of the resistive range that
are not built yet, and the figures not met, are listed in signoff/pending, which CI prints.
doc/results.md holds every figure of the run and doc/datasheet.md the electrical
characteristics of range 0.

Views: "extracted core" is the channel on transistors with diff_core's extracted netlist
(Magic's, each transistor's fingers merged) and every other block's schematic with junction
areas and estimated wire loads, the resistive range's cells included and idle (RANGE = 0);
signoff calls these rows "met on the schematic" because those blocks are not drawn.
"Schematic" is a block or a deck of blocks on its schematic.

### Range 0 (the specification's rows)

At the three corners of the locked limits: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, R and C
wcs) and fast (ff, 3.6 V, 70 C, R and C bcs). The trim rows run at 27 C at every corner.

| row (limit) | view | tt | slow | fast | status |
|---|---|---|---|---|---|
| gain after the tester's trim search, 27 C (2.4 MOhm +- 2 %) | extracted core | 2.3917 (code 30) | 2.4003 (code 19) | 2.3941 (code 44) | met |
| gain after the on-chip search through d_cosim (2.4 MOhm +- 2 %, tt) | extracted core and RTL | 2.3917 (code 30) | | | met |
| worst trimmed gain over 200 mismatch draws (<= 2 %) | model | 0.496 % | 0.202 % | 0.182 % | met |
| model against transistors at 100 nA (<= 0.5 %) | model and extracted core | 0.0041 % | 0.0032 % | 0.0082 % | met |
| gain drift 0 to 70 C after a 27 C trim (stretch, <= 1.5 %) | model | 0.785 % | 0.795 % | 0.773 % | met |
| input-referred noise, 1 Hz..10 kHz, from .noise (<= 25 pA; stretch 15) | extracted core | 8.76 pA | 8.38 pA | 9.46 pA | met, stretch met |
| zero-input offset, untrimmed, 3 sigma of 30 mismatch samples (+-20 pA) | extracted core | 2.42 pA | 2.96 pA | 0.38 pA | met |
| nonlinearity, 100 pA..200 nA (<= 0.3 % FS) | extracted core | 0.0045 % | 0.0031 % | 0.0120 % | met |
| phase margin, integrator, both phases and at signal (>= 50 deg) | extracted core | 92.1 | 92.3 | 91.5 | met |
| phase margin, differentiator, codes 0/32/63, both phases and at signal (>= 50 deg) | extracted core | 73.9 | 75.3 | 72.3 | met |
| phase margin, diff_amp in diff_core alone (>= 50 deg) | extracted core | 76.6 | 80.3 | 71.7 | met |
| bias start-up after a 10 us ramp (<= 20 us) | extracted core | 7.5 us | 8.0 us | 7.1 us | met |
| supply current, VDD + VDDL over a frame after power-up (<= 300 uA, tt) | extracted core | 125 uA | | | met |
| controller's self-checking bench, failed checks (0) | RTL and model | 0 of 8,869 | | | met |
| controller's outputs unknown after reset (0) | RTL | 0 | | | met |
| controller through the stock OpenROAD flow: route violations, setup and hold slack (5 % derate) | routed | 0; slow 38.8 / 0.49 ns; fast 39.4 / 0.21 ns | | | met |

Against the release, which had no resistive range, the noise rose by 0.18 to 0.19 pA at each
corner: the gears' summing node S, its route and the tia's input add capacitance to IN. The
gears' leakage into IN with RANGE = 0 and every gear switch open is 0.13 pA at 70 C (fast;
own row, at most 1 pA). The other figures moved too, with the larger top cell and with the
model's repairs (design review DR36 and DR37); doc/results.md has each.

### Ranges 1 to 7 (own rows, at tt only)

The resistive range's first cut, on transistors at tt (3.3 V, 27 C); its corners, mismatch,
model, datasheet section and layout follow (signoff/pending). "New cells" is a deck of tia,
tia_gears, rbuf and ovr with IN loaded as in RANGE > 0 (100 pF electrode, the integrator's
input and the routes); "channel" is the whole macro as in range 0's rows.

| row (limit) | view | bench | tt | status |
|---|---|---|---|---|
| each gear's gain after a two-point calibration of gear 1 (zero and 200 nA), worst of seven (+-1 %) | new cells | rrange | 0.072 % | met |
| each gear's zero-input reading, worst of seven (+-0.1 % FS) | new cells | rrange | 0.0008 % FS | met |
| each gear's nonlinearity, 10 to 100 % of full scale, at strip level (<= 0.1 % FS) | schematic | gears | 0.00002 % FS | met |
| tia's phase margin, worst gear, C_IN as in RANGE > 0 (>= 50 deg) | schematic | tia_loop | 65.7 deg | met |
| gear 1 and gear 7 reading's time constant after a 45 to 55 % step (<= 5 us) | schematic | tia_drive | 2.67 / 2.07 us | met |
| gear 7's force switch drop at 1.3 mA (<= 100 mV) | schematic | gears | 65.9 mV | met |
| gears' leakage into IN, RANGE = 0, 70 C (+-1 pA) | schematic | gears | 0.13 pA (fast) | met |
| range register: up at 0 from a ramp with RANGE = 7, takes RANGE only at RST's rise, one enable a gear | schematic | range_reg | 1 | met |
| make before break on each change k to k+1 (>= 0.5 us) | schematic | range_reg | 4.49 us | met |
| rbuf's two-sample reading of 0.85 V (+-425 uV) | schematic | rbuf | -6.8 uV | met |
| OVR held clear 10 us after RST rises with the detector tripped | schematic | ovr | 1 | met |
| frames with OVR at full scale / under full scale (0) | new cells | rrange | 0 / 0 | met |
| frames off by more than 0.5 % with OVR clear (0) | new cells | rrange | 0 | met |
| first reading after 0 to 1 at 300 nA (+-0.5 %) | channel | switchover | 0.198 % | met |
| first reading after 1 to 0 at 150 nA (+-0.5 %) | channel | switchover | -0.002 % | met |
| first reading after 6 to 7 at 0.9 of gear 6's full scale (+-0.5 %) | channel | switchover | 0.00002 % | met |
| frames in range after a change with OVR set (0) | channel | switchover | 0 | met |
| supply current in gear 1 at 300 nA (<= 300 uA) | channel | switchover | 123 uA | met |
| 10 uA stepped into range 0: OVR, gear 7, then the gear that holds it | channel | steps | gear 4 in 4 frames | met |
| 1 mA stepped into range 0: OVR, then gear 7 | channel | steps | gear 7 in 2 frames | met |
| OVR at 200 nA in range 0 (0) | channel | linearity | 0 | met |
| range 0 frames at 250 nA, 300 nA and 1 uA off by more than 0.5 % with OVR clear (0) | channel | overrange | 0 | met |
| range 0 frames at 100 nA after over-range with OVR set (0) | channel | overrange | 0 | met |

Printed with these runs, with no limit: IN's excursion from VCM is 98.6 mV in the frame of the
change 0 to 1, 39.5 mV for 1 to 0 and 542.7 mV for 6 to 7 (switchover); 2.37 V for 10 uA and
5.21 V for 1 mA stepped into range 0 (steps: the integrator cannot sink them, and IN rises
until OVR moves the channel to gear 7; the macro has no clamp or ESD device of its own on IN,
so IN is then above VDD, at 4.02 V and 6.86 V with VCM at 1.65 V: the electrode's drive must
hold it within the supplies, as the datasheet's absolute maximum ratings say); at most 3.2 mV
within full scale in the gears (rrange). At twice full scale every gear sets
OVR (rrange). One miss stands, listed in signoff/pending: in the frame at zero input right
after a frame at twice full scale on gears 6 and 7, OVR is set although the reading is right.
The noise of one reading in each gear comes from the rnoise bench, which has no row and is
not run in CI: 0.65, 1.6, 3.9, 9.4, 27, 86 and 270 nA rms on gears 1 to 7, 0.027 to 0.065 % of
each gear's full scale (OUTR's noise over 1 Hz..100 MHz at the reset and the integrate sample,
root-summed, referred to the input through Rf(k); an estimate from .noise, `signoff sim
signoff/alcitrim.toml rnoise --corner tt`, 2026-12-21, 14:15 UTC).

![gain error](doc/gain_error.png)

The planted faults are caught: a layout tap off its strip fails diff_core's LVS, the bias
without its start-up kick fails bias_restart, a C1 of one unit fails the model's
gain_trimmed_mismatch (every draw's search fails, and the row fails with its value), and the
controller clocked on STROBE's rising edge fails controller_bench. The drawn core passes the
kit's DRC with no error and matches LVS; it is 244.9 x 208.5 um (51,059 um^2), with 2.0 pF of
extracted wiring capacitance.

![diff_core layout](doc/diff_core_layout.png)

Noise has two figures. The 10 kHz figure above holds for a converter that band-limits OUT to
10 kHz. A converter that takes one sample a phase sees OUT's whole band, so one reading
carries 0.50 nA rms at tt (0.40 nA slow, 0.66 nA fast), most of it int_amp's noise between
100 kHz and 1 MHz; averaging N readings divides it by the square root of N. ngspice has no
periodic noise analysis, so both are estimates from .noise. A 10 nV/rtHz VCM source adds
3.6 pA in 10 kHz (design review DR6). The offset above includes the converter's sampling kick;
the datasheet gives the offset in pA apart from the gain error and the error of the reading
from 10 pA to 200 nA (doc/gain_error.png), and the offset current that a resistive electrode
draws from the integrator's input offset (design review DR23).

Own rows (not locked) are met in the same run; doc/results.md lists them. Among them: the trim
with decision noise (2.3917 MOhm at tt) and at VCM 1.60 and 1.70 V (2.4003 MOhm at slow); the
comparator's offset (-3.4..4.3 mV) and trip shift (within 0.019 mV) over 30 mismatch samples at
every corner; the ladder's steps within 0.03 % of each corner's mean step; supply rejection of
6.4 to 6.8 pA per mV of VDD ripple at 10 kHz; the model's zero-input reading within 1.5 pA of
the transistors'.
## Commands

    make demo      # the production trim at tt on the transistor channel, then a staircase
                   # from 10 pA to 1 mA and back through both ranges under the switching rule
    make test      # pytest, the layout, then signoff --release on every configuration

`make demo` from a clean clone of 75022ec (2026-12-21, 14:07 UTC, 8 cores, nothing else
running) built the layout and its extraction, ran the trim at tt one line a frame, and walked
the staircase, in 6.2 minutes wall (16.2 CPU-minutes; the resistive range's frames run beside
the trim on 7 workers). Each staircase frame is simulated from its own operating point at its
current and range; the gears read through the two-point calibration of gear 1 (zero and
200 nA), range 0 through the trimmed gain. A new RANGE takes effect in the frame after next,
so each change shows as two frames in the old range; the first frame in a new range is read by
the switchover bench, not here. The error column is the reading against the current, offset
included (about 2 pA in range 0, so +20 % at 10 pA). It ended with:

```
trimmed code 30, comparator trip -0.586 mV from VCM, gain at 100 nA 2.3917 MOhm (-0.35 %)
staircase under the switching rule (each frame from its operating point; gears through gear 1's two-point calibration):
frame   1    10.000 pA  range 0  reading   11.986 pA     +19.862 %
frame   2   100.000 pA  range 0  reading  101.999 pA      +1.999 %
frame   3     1.000 nA  range 0  reading    1.002 nA      +0.199 %
frame   4    10.000 nA  range 0  reading   10.002 nA      +0.022 %
frame   5   100.000 nA  range 0  reading   99.999 nA      -0.001 %
frame   6     1.000 uA  range 0  reading  233.135 pA     void (OVR)
frame   7     1.000 uA  range 0  reading  233.135 pA     void (OVR)
frame   8     1.000 uA  range 7  reading  999.322 nA      -0.068 %
frame   9     1.000 uA  range 7  reading  999.322 nA      -0.068 %
frame  10     1.000 uA  range 2  reading    1.001 uA      +0.074 %
frame  11    10.000 uA  range 2  reading   11.218 uA     void (OVR)
frame  12    10.000 uA  range 2  reading   11.218 uA     void (OVR)
frame  13    10.000 uA  range 7  reading    9.993 uA      -0.067 %
frame  14    10.000 uA  range 7  reading    9.993 uA      -0.067 %
frame  15    10.000 uA  range 4  reading   10.007 uA      +0.073 %
frame  16   100.000 uA  range 4  reading  112.109 uA     void (OVR)
frame  17   100.000 uA  range 4  reading  112.109 uA     void (OVR)
frame  18   100.000 uA  range 7  reading   99.933 uA      -0.067 %
frame  19   100.000 uA  range 7  reading   99.933 uA      -0.067 %
frame  20   100.000 uA  range 6  reading  100.070 uA      +0.070 %
frame  21     1.000 mA  range 6  reading    1.096 mA     void (OVR)
frame  22     1.000 mA  range 6  reading    1.096 mA     void (OVR)
frame  23     1.000 mA  range 7  reading  999.330 uA      -0.067 %
frame  24   100.000 uA  range 7  reading   99.933 uA      -0.067 %
frame  25   100.000 uA  range 7  reading   99.933 uA      -0.067 %
frame  26   100.000 uA  range 6  reading  100.070 uA      +0.070 %
frame  27    10.000 uA  range 6  reading   10.007 uA      +0.070 %
frame  28    10.000 uA  range 6  reading   10.007 uA      +0.070 %
frame  29    10.000 uA  range 4  reading   10.007 uA      +0.073 %
frame  30     1.000 uA  range 4  reading    1.001 uA      +0.073 %
frame  31     1.000 uA  range 4  reading    1.001 uA      +0.073 %
frame  32     1.000 uA  range 2  reading    1.001 uA      +0.074 %
frame  33   100.000 nA  range 2  reading  100.092 nA      +0.092 %
frame  34   100.000 nA  range 2  reading  100.092 nA      +0.092 %
frame  35   100.000 nA  range 0  reading   99.999 nA      -0.001 %
frame  36    10.000 nA  range 0  reading   10.002 nA      +0.022 %
frame  37     1.000 nA  range 0  reading    1.002 nA      +0.199 %
frame  38   100.000 pA  range 0  reading  101.999 pA      +1.999 %
frame  39    10.000 pA  range 0  reading   11.986 pA     +19.862 %
```

It stops with a message and a non-zero exit when the extraction is missing, a simulation
fails or the run prints no trip, decision or code; `python3 -m benches.demo --help` prints its
usage. `make test`, the command that CI runs, took 36.7 minutes wall on 8 cores in the run
above.

Outside CI, because they take too long, with their results recorded in doc/, misses too
(crossed-corners.md, trim-mc.md and model-records.md were recorded on 2026-12-20, on the
channel before the resistive range, and have not been run again):

    make crossed        # each block's short bench at the crossed corners (doc/crossed-corners.md)
    make trim-mc        # five mismatch samples of the trim at tt (doc/trim-mc.md)
    make model-records  # the trim over every code, long noise records and full linearity
                        # sweeps on the real-number model (doc/model-records.md)
    make nodesets       # the benches' starting guesses for the operating point, after a change
                        # of a cell, the harness or the layout
    make results        # doc/results.md from the last sign-off run
    make datasheet      # doc/datasheet.md from the last sign-off run; `python3 -m reports.plots`
                        # redraws the PNG plots (it needs matplotlib)
    python3 -m alcitrim.trim [--onchip]   # the tester's trim script, here on the model
    signoff sim signoff/alcitrim.toml BENCH --corner tt   # one bench at one corner

## Pins and frame

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic pins and the trim controller |
| VSS | supply | 0 V | ground |
| IN | input | at VCM; held between VSS and VDD outside the macro (no clamp inside) | working electrode: the integrator's summing node in range 0, the gears' summing node S (through a 2 Ohm route) in ranges 1 to 7 |
| VCM | input | 1.65 V +- 50 mV, at most 10 nV/rtHz | electrode potential and the amplifiers' reference |
| RST | input | VDDL logic | 1 in the reset phase |
| STROBE | input | VDDL logic | comparator and controller clock, in trim only (held low in normal mode) |
| TRIM0 to TRIM5 | input | VDDL logic | trim code on the pins, TRIM0 the least significant bit |
| SEARCH | input | VDDL logic | 1 during a tester's search: the half-unit segment is shorted |
| SEL | input | VDDL logic | 1: the ladder takes the controller's code; 0: the pins' |
| START | input | VDDL logic | seen high at a STROBE fall, starts the on-chip search |
| RESET_N | input | VDDL logic | the controller's asynchronous reset, active low |
| VREFC | input | VCM - 0.1 to VCM + 0.7 V | the tester's reference for the comparator |
| RANGE0 to RANGE2 | input | VDDL logic | 0: range 0 at OUT; 1 to 7: gear k at OUTR. Taken into the range register at RST's rise; change them only between 10 and 90 us of a frame |
| OUT | output | VCM to VCM + 0.6 V in range | range 0's level to the converter, VCM + 2.4 MOhm x I in integrate. For about 5 us after RST rises it drops toward VSS (the reset edge throws V1 up and the differentiator's amplifier rails low), then settles to VCM before the reset sample |
| OUTR | output | VCM - 1.0 V to VCM | the resistive range's level: integrate sample minus reset sample = Rf(k) x I. At VSS while RANGE = 0 |
| OVR | output | VDDL logic | 1 when the frame's reading is void from over-range; held clear for 10 us after RST rises, read with the integrate sample |
| COMP | output | VDDL logic | 1 when OUT was above VREFC at the last STROBE; 0 from power-up |
| DONE | output | VDDL logic | 1 once the on-chip search has ended, until START is seen low |
| CODE0 to CODE5 | output | VDDL logic | the searched code while DONE is 1, else 0 |

The analog channel is the subcircuit alcitrim in cells/alcitrim.spice; the controller
(rtl/trim_sar.sv) sits between the TRIM, SEARCH and SEL pins and the ladder's level shifters.

| time in the 100 us frame | event |
|---|---|
| 0 | RST rises: reset phase; the range register takes RANGE; OVR is cleared and held clear until 10 us |
| 10 to 90 us | RANGE may change (for the next frame) |
| 39.5 to 49.5 us | the converter tracks OUT or OUTR; reset sample at 49.5 us |
| 50 us | RST falls: integrate phase |
| 88 us | STROBE rises, in trim only: the comparator decides OUT against VREFC |
| 89 us | STROBE falls: the controller or the tester reads COMP; the code, VREFC, START and the reference change only here |
| 89.5 to 99.5 us | the converter tracks OUT or OUTR; integrate sample and OVR at 99.5 us |

R = 0.9 MOhm + (code + 0.5 x !SEARCH) x 9.524 kOhm. The production trim (alcitrim/trim.py)
pulses RESET_N first, bisects VREFC for the comparator's trip at zero input, sets VREFC 0.48 V
above it, puts in 200 nA with SEARCH = 1 and runs a six-frame successive approximation from
the MSB, on the tester or in the controller; a search that ends on code 0 or 63 takes one
frame more to check that the part lies inside the span. Releasing SEARCH then switches the
half unit in, which centres the error to half a step, and two frames at 100 nA measure the
trimmed gain: a part outside 2.4 MOhm +- 2 % fails. The converter must track OUT for 10 us
before each sample; its charge kick then leaves a few pA of offset in every reading.

The switching rule (alcitrim/ranging.py, `next_range`): on OVR the next range is gear 7, whose
reading then picks the most sensitive range whose full scale holds the current with a margin
(at most 0.8 of full scale); a reading past 0.9 of its own range's full scale moves up the
same way, and one that the pick puts in a more sensitive range moves down. Between 0.8 and 0.9
of full scale the range stays, so that a current at a boundary does not switch back and
forth. The rule acts on one frame's reading for the frame after next: the host sets RANGE
between 10 and 90 us of the next frame, and the register takes it at the RST rise after that.
The first frame in the new range reads right (the switchover rows in the results above).
## Blocks and views

The cells are hand-written SPICE, one block a file in cells/. Only the differentiator core
(diff_core: diff_amp, Cs, Cf and trim_ladder) is drawn, by a Python klayout.db script with the
kit's PCells (layout/diff_core.py), and every bench of the channel simulates its extracted
netlist. The integrator, comparator, bias and level shifters, and the resistive range's tia,
tia_gears (with the range register), rbuf and ovr, are schematics simulated with junction
areas and estimated wire loads, and so are the top cell's routes. The macro has no abstract
view yet. The trim controller is synthesisable SystemVerilog taken through the kit's stock
OpenROAD flow, and acts in ngspice through d_cosim. The real-number model (model/alcitrim.sv)
takes its parameters from block runs at each corner; it covers range 0 only. doc/cells.md
explains each block, doc/design_review.rst lists every design-review finding with what covers
it, and doc/design-failures.md records what failed on the way.

## Tools the project needs

- **signoff**, the machine's sign-off command, is the project's sign-off. Only a last line of
  `SIGNOFF PASS` is signed off; CI runs it at the release bars (`signoff run --release`),
  where no row may stand open in signoff/pending, and fails on anything else.
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (its compiled OSDI models), KLayout's
  Python module (klayout.db), Magic and Netgen (which signoff runs), Icarus Verilog 13
  (/usr/local/bin/iverilog and vvp, also inside ngspice's d_cosim), the OpenROAD flow scripts
  under FLOW_HOME with Yosys, OpenROAD and OpenSTA, python3 with pytest and matplotlib, GNU
  make.

## Files

cells/ (one block a file), rtl/ (the trim controller and its Icarus benches), model/ (the
real-number model, its bench, block runs and records), flow/ (the controller's OpenROAD flow),
layout/ (diff_core.py, plot.py, the finger merge), benches/ (decks, the sensor model, the
frame harness and its starting guesses, and each bench's Python: the ngspice runner, command
benches, post scripts, the crossed-corner and trim-mismatch runs, the demo), alcitrim/ (the
Python that ships with the IP: the tester's trim script, its readout, the switching rule and
the model tester), reports/ (the datasheet, results document and plots), signoff/
(alcitrim.toml, diff_core.toml, the locked limits files, pending), tests/ (pytest, cases/,
faults/), doc/ (datasheet.md, cells.md, design_review.rst, design-failures.md, results.md,
model-records.md, crossed-corners.md, trim-mc.md, PNG plots), Makefile, .ci/run.
## CI's bookkeeping

This part is for the project's own upkeep, not for a user of the macro.

**What CI runs.** `.ci/run` installs what the tests use (make from Debian; pytest and
matplotlib from PyPI), checks the tools that come with the machine, runs `make test`, prints
signoff/pending and fails unless each configuration's sign-off log ends in SIGNOFF PASS. It
passes with an empty HOME.

**Planted faults.** Four patches under tests/faults/, each applied by signoff to a copy of the
project: a layout tap off its strip (diff_core: LVS), the bias without its start-up kick
(bias_restart), a C1 of one unit (gain_trimmed_mismatch) and the controller clocked on
STROBE's rising edge (controller_bench). Each must make its row fail; in the run above all
four did, in 230 s wall for alcitrim's three and 7 s for diff_core's.

**CPU time.** The run above took 36.7 minutes wall and 227.8 CPU-minutes (user 225:25, sys
2:25) on 8 cores, over the limit of 180 that lets 2 cores finish within CI's 120 minutes; on 2
cores the same CPU time would take about 115 minutes wall (an estimate, not run). It is
listed in signoff/pending (ci_cpu). The top cell with the resistive range costs each channel
deck about half again of its time: offset 58.1 CPU-minutes (28.7 in the release of 03:38 UTC),
trim 37.7 (23.7), comparator 18.7 (14.7; its budget is 20), overrange 15.6 (6.1, now at the
configuration's reltol), linearity 9.9 (7.3), strobe_kick 9.1 (4.6), trim_onchip 8.9 (5.3;
budget 6), loop 8.8 (6.3), model 7.9 (2.9), trim_noise 6.3 (3.7), sample_kick 5.6 (2.3),
switchover 4.6, steps 3.4, rrange 3.3, noise 3.2, startup 3.2, flow 3.1 (2.2; budget 5),
ladder 2.3, floor 1.8, restart 1.2, the rest under 1 each, the planted faults 6.2 (from the
run folders' file times). The resistive range's benches took 12.6 CPU-minutes at tt against
their budget of 5 (signoff/pending, resistive_benches_cpu).

**Machine speed.** The same work takes different CPU time from run to run: the flow, whose
work has not changed, took 2.6, 4.0, 2.9 and 3.1 CPU-minutes in the clean-clone runs of
09:18, 11:42, 12:43 and 13:29 UTC, and the whole run 171.0, 229.9, 216.3 and 227.8
CPU-minutes (the earlier runs on earlier commits; doc/design-failures.md has each). The
clean-clone CI of e1186e2 (this README's first form, 14:18 to 14:52 UTC) was green as well,
with every figure of doc/results.md the same but the model's own CPU time, in 33.5 minutes
wall and 206.7 CPU-minutes (user 204:28, sys 2:13).
