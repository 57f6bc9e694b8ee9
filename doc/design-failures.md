# alcitrim design failures

Each failure met while building the channel: what failed, its cause, its fix. Figures name the
run that made them; "unit test" means a block deck of the first cut run in ngspice-45 on the
block alone at the corner named (those decks were not kept), "bench" a deck or command of
signoff/alcitrim.toml run with `signoff sim signoff/alcitrim.toml BENCH --corner C`
(2026-12-19 unless stated).

## Integrator (unit tests)

| what failed | cause | fix |
|---|---|---|
| open-loop gain read 86 dB instead of 96 dB | the gain deck's DC-feedback inductor (1 GH, 63 MOhm at 0.01 Hz) loaded V1 (Rout ~150 MOhm) | 1e15 H; gain read at 0.01 Hz |
| gain under 80 dB already at V1 = 0.55 V | folding nodes at 0.42 V: the cascode-bias diode (0.5u/4u) too weak | 1.2u/4u diode: folding nodes at 0.27..0.30 V; NMOS cascodes L = 2u |
| en at 1 kHz 50 nV/rtHz at fast (target 33) | flicker of the NMOS folding sinks (~50 %) and of 400 um^2 input devices (~40 %) | sink units 8u/10u, input devices 800 um^2 (Cgg 1.5 pF): 30.9 nV/rtHz at fast |
| IN leakage 2.4 pA at fast (budget 2 pA) | GIDL of a 10u reset PMOS, gate at 3.6 V, diffusion at VCM | PMOS 1u (0.25 pA); the NMOS (24u) carries the reset |
| Ron's pole only about 1x the reset crossover at slow with a 3u NMOS switch | Ron 2.4 kOhm with ~115 pF | NMOS 24u/0.5u: 423 Ohm at slow, pole 5.7x the crossover; charge injection then +2.5..+6 mV on V1, which the two-sample reading cancels |
| zero-input V1 drift 0.5 V/s (5 pA) in a transient, not in the .op leakage | ngspice's default gmin (1e-12 S) across the compiled devices' junctions: 1.65 pA each on IN | gmin = 1e-15 in the configuration's spice options, for every bench |

## Differentiator core (unit tests and the ladder bench)

| what failed | cause | fix |
|---|---|---|
| R(code 31) read 1.4 kOhm, 349 uA from VDD | ladder switches written d s g b; the kit's order is d g s b | pins reordered: 1.2010 MOhm at tt |
| ladder deck lost its results and took 50 s | every `op` makes a new current plot | results in a plot of their own, each op plot read by name and destroyed: 7 s a corner |
| code steps spread 0.888..0.918 units at fast | gate-induced drain leakage of the off PMOS switches, gates at VDD: a voltage-dependent shunt along the ladder | PMOS gates swing only to VPG (VDD less an NMOS threshold): 0.902..0.905 units |
| largest step 1.101 units at slow | with PMOS 2x NMOS the TG's conductance changed 30 % between 1.65 and 1.9 V, so binary-weighted Ron stopped being binary | PMOS 4x NMOS (6.4u/1.6u fingers): steps 1.090..1.092 at slow |
| R 0.6 % low for tens of us after a code change | the first VPG rail (three long PMOS diodes, 0.06 uA at slow) sagged to 0.8 V | NMOS follower from VDD with a small bleeder: R within 0.01 % 10 us after a change |
| reset-phase phase margin 54 deg at code 0 (tt) with GBW near 4..7 MHz | the crossover sat only about 2x above beta's zero (175..215 kHz at code 0) | tail 20 uA, wider pair, Cc 1.7 pF: GBW about 14 MHz, worst 65 deg in the unit test; the architecture's 6 MHz target is not kept |
| A0 77.5 dB at OUT = 0.3 V, fast | output stage L = 1u, mirror L = 2u | M5 40u/1.5u, mirror 16u/8u: >= 90.7 dB over 0.3..VDD-0.3 V |
| amplifier flicker 11.1 uV rms (about 4.6 pA at the input, over its 4.4 pA share) | pair 80u/2u, mirror 8u/4u | pair 160u/2u, mirror 16u/8u: 5.9 uV rms at tt |
| a netlist edit left a second, stale trim_ladder in the file | a scripted search for `.ends trim_ladder` matched `.ends trim_ladder_u1` | one definition; later edits check for duplicate names |
| a 0 V loop probe inside diff_core (an ideal element in a leaf cell) | the loop closes inside diff_core and the probe was the unit test's break point | removed; the loop bench breaks the loop in its own copy of the cell |

## Comparator, bias and level shifters (unit tests and the comparator bench)

| what failed | cause | fix |
|---|---|---|
| preamp pole near 50 kHz expected at fast with 300 kOhm and 6.9 pF | the pole tracks R x C, both 10 % low at fast | 400 kOhm loads, 6.1 pF across the outputs: 34.7 kHz tt, 42.1 kHz fast |
| bisection transients stopped ('timestep too small') at STROBE's fall under mismatch draws | many edges at once as the latch precharges; numerical | COMP read at 1.45 us, before STROBE's fall; a 122 us transient checks that COMP holds through the falls |
| a decision-time measure caught the first strobe's edge | the measure searched from time 0 | a delay on the target |
| bias start-up passed from a 10 us ramp even with the kick device removed | the ramp itself couples the core on: the test did not show a dead state | a test that holds NB at VSS for 20 us at full supply and releases it: without the kick the core stays dead (2 pA), with it the core restarts in 0.2 us |
| bias outputs -19 % slow, +28 % fast (R1 178 squares) | a PTAT-over-R reference: heat and R at bcs both raise the current | R1 185 squares: 1.87 uA tt, -24 % slow, +20 % fast |

## Benches and scripts (whole channel)

| what failed | cause | fix |
|---|---|---|
| a 200 us channel transient took 81 s (idd bench, tt) | `tran 20n`: ngspice takes the print step as the largest time step, so 10,000 points | `tran 0.2u`; edges still get their breakpoints: 18 s, the same idd to 0.01 uA |
| the noise bench's VCM figure and the loop bench's Tian algebra found no vectors | the first AC plot after .noise is not named ac1 | the plot's name is kept from `$curplot` and used as `{$plot}.vector` |
| the loop bench gave the same margin at codes 0, 32 and 63 | ngspice's `alterparam a=1 b=2` changes only the first parameter | one parameter a command |
| the loop bench's probe sources kept AC 0 | an `alterparam` of a parameter used inside a subcircuit's source did not reach it after `reset` | the probes are given their AC value by `alter` after `reset` |
| the offset read exactly 0 pA in all 30 mismatch samples | `.meas` results keep about seven digits: 1 uV at VCM, 0.4 pA of input | samples taken from the trace at full precision by alcitrim.readout (offset, linearity, over-range and strobe-kick benches) |
| a trim decision stopped with 'timestep too small' at STROBE's rise (trip search at VREFC = 1.625 V, tt) | a decision near the trip: stiff latch regeneration, numerical | second-order gear and trtol = 1 in the trim decks: the same decision completes in 18 s |
| the noise post script first grouped all ladder noise under diff_amp and missed the MOS channel noise | the ladder's instance is XR, not a name with 'lad'; the compiled MOS models name their noise parts _idid, _igig, ... without spaces | blocks by instance name; every part line of a device summed; the parts must add up to ngspice's total within 5 % or the script fails |
| 2 of 30 mismatch samples of the comparator bench stopped with 'timestep too small' at a STROBE edge (the bench's hold transient, tt) | stiff latch regeneration, numerical, as in the trim decks | the same second-order gear and trtol = 1 in the comparator bench: all 30 samples complete (`signoff sim signoff/alcitrim.toml comparator --corner tt --samples 30`) |
| the decision-noise run of the trim_noise bench stopped: "noise input source vvrefc has no AC value" | .noise needs an AC value on its input source | `alter vvrefc ac 1` before the analysis: 1.24 mV rms per decision at tt |
| doc/results.md counted the nominal offset run among the 30 mismatch samples ("31 samples") | the generator took every run folder whose name starts with the corner's | runs named `<corner>_sample_<n>` are shown apart from the nominal run |

## Layout of diff_core (2026-12-20, `signoff run signoff/diff_core.toml`)

| what failed | cause | fix |
|---|---|---|
| DRC TGO.e (ThickGateOx space 0.86 um) at 6 places along the ladder's PMOS switch row | each PCell draws its own ThickGateOx box; the rectangle over the row ended 0.1 um below the PMOS boxes' top edge and left notches | one ThickGateOx rectangle over each device row, past every PCell's box; the tap row 0.2 um higher |
| DRC NW.e1 (NWell enclosure of an n-tap in thick oxide, 0.62 um) at the input pair's TAIL well | the well enclosed its tap row by 0.5 um, enough outside thick oxide but not inside | the well's top edge 0.2 um higher, still 2.3 um from the VDD well |
| DRC M1.b (Metal1 space or notch 0.18 um) at the corners of both guard rings | each ring piece's Metal1 was drawn 0.05 um inside the piece, so abutting pieces left 0.1 um gaps | Metal1 over each whole piece, so the pieces merge |
| LVS: N1 in three nets (XM5's gate, the mirror, the pair with Rz) | a later loop in the script reused the variable that held the y of XM5's gate bar, so the Metal3 vertical for N1 began 21 um too high | the gate bar's y keeps a name of its own |
| a planted layout fault came back "not caught" in a scratch copy | its build was a bare `make layout` target; layout/ is a folder, so make called the target up to date and never redrew the GDS | `make layout` draws the GDS every time |

## Comparator, COMP and the bench harness (2026-12-20)

| what failed | cause | fix |
|---|---|---|
| a zero-input reading of 2.78 mV (1.16 nA) at tt with the converter's 2 pF sampling capacitor switched onto OUT for 2 us before each sample | OUT recovers from the 0.47 V kick on a time constant near R x Cf and settles differently in reset and integrate, so the two samples do not see it alike | a 10 us tracking window (39.5..49.5 and 89.5..99.5 us): 3.6 uV (1.5 pA) left, stated as a converter requirement |
| COMP came up at 1.2 V with a 0.2 us step and at 0 with a 0.05 us step, in the same startup deck at tt | while VDDL was below threshold, STROBE's symmetric level_up drove its output high from 2.1 to 4.6 us and the comparator decided on an unbiased preamp; the SR latch was symmetric too | level_up skewed (one PMOS twice the other, 14 fF cap_cmim to VDD and VSS) and the same skew in the SR latch; a 2x PMOS skew alone still failed at fast (COMP 1.32 V) |
| the comparator's trip bisection was quantised to 10 uV, not 2.4 uV | INP = 1.65 V + mid went into the PWL through `$&`, which prints six significant digits | INP's source sits on INN's, and the PWL carries only the difference |
| the resolution figure could not fail | `vector(n)` is 0..n-1, not zeros, so the decision flags started true; found by a planted slow preamp in a scratch run | flags start at `0 * vector(n)` |
| the overdrive run stopped with 'timestep too small' at the first strobe at fast | numerical, with a 2 us largest step | a 0.5 us largest step |
| a decision time of 80 us in one mismatch sample | the operating point left the SR latch at COMP = 1, so the first +10 mV strobe made no rise | a clearing -10 mV strobe first, and the decision times measured with a delay |
| the startup bench stopped with 'timestep too small' at 5.1 us on xdut.ib_cmp at fs, 3.0 V, 0 C (`make crossed`, first scan) | numerical, as in the latch benches; a rerun of the unchanged deck once passed | second-order gear and trtol = 1 as in the other latch benches: 7.72 us at fs, 3.0 V, 0 C |

## Benches and scripts on the extracted core (2026-12-20)

| what failed | cause | fix |
|---|---|---|
| the offset bench took 143 s at tt on the extracted diff_core against about 19 s on the schematic; 90 mismatch samples would have taken 3.5 CPU-hours | the extraction's 1,505 coupling capacitors made the Sparse solver's matrix far denser | KLU in both configurations' options: 36 s, the same offset to 0.003 pA; the noise decks select Sparse again, since KLU breaks .noise |
| the loop bench took 26 min for one corner's three VCM runs on the extracted core, and longer again under KLU | ngspice's direct Newton solve never converges there and falls back to gmin stepping for each of the 28 operating points; KLU is slower than Sparse for these .op and .ac runs | `.option noopiter sparse` in both loop benches: the same operating point (7 digits), margins within 0.01 deg |
| a missing trace file ended frame_post and startup_post in a Python traceback | only ReadoutError and PostError were caught | OSError caught too: the script's message and exit 1; tests for each |
| the noise post script counted the cap_cmim models' series resistors as "other" (0.001 pA at tt) | only the prefix "n." was stripped from the generators' names, not "r." | any device-type prefix stripped; each generator found by its instance path |
| the cells' inline `$` comments would have been read as nodes by the benches' netlist readers | fields split on blanks, the last one taken as the model | inline comments dropped before lines are joined and read; the test netlists carry them |
| a test compared inl_pct_fs with worst_residual, which it calls, and bounded the residual only by 0 < r < bump | a check with no independent answer | the residual from the leverage formula to 1e-9; worst pickers tested in both orders |
| the offset figure moved with the transient's largest step: 1.34 pA (0.1 us), 1.44 pA (0.2 us), 2.03 pA (0.4 us) at tt, nominal | the sampling kick's residue is a small difference of two settling tails, which a coarse step resolves poorly | the benches keep 0.2 us, within 0.1 pA of the finer step |
| the ladder rows in units of 9.524 kOhm missed at fast on the extracted core (smallest step 0.8987, half unit 0.4475; 0.902 and 0.451 on the schematic), and R at code 31 read 0.56 % under the schematic's at tt while the channel's gain rose 0.14 % | the bench takes the ladder's current from the source that drives V1; on the extraction that source also charges V1's own capacitance to the substrate, whose current never reaches X | a test signal on VCM (X follows it, V1 held at AC ground) failed: the ladder's common mode swung and the steps read -1.2 to 4.7 units at fast. Fixed by reading R at DC: a probe current of +-50 nA into X can leave only through the ladder, so R = d(V(x) - V(OUT)) / dI; extracted and schematic now agree (R at code 31, tt: 1.2031 MOhm on both), and fast reads 0.9046 and 0.4505 units (`signoff sim signoff/alcitrim.toml ladder --corner fast`, 2026-12-20) |
| a trim decision at code 32, fast, stopped with "the operating point could not be simulated" on the extracted core, and again in one of five mismatch samples at tt | KLU does not find that operating point; Sparse does, from the same deck (tried: noopiter, gmin 1e-12 and 1e-13, srcsteps, pivtol, pivrel, itl1 under KLU all failed) | a command bench's deck whose operating point fails is run once more with Sparse, and both logs are kept |
| the whole sign-off took 274 CPU-minutes (limit 180): offset 68, trim 62, comparator 46, loop 30 | Magic extracts each transistor finger as its own device (295 MOS for 219), and each is a model evaluation at every step | parallel fingers merged back into multi-finger devices (layout/merge_fingers.py, 2x faster transients), loop AC at ten points a decade, trim read at three currents, the VCM rows at their worst corner only, fewer bisection steps and overdrives in the comparator bench: 177 CPU-minutes under a loaded machine |
| the planted layout fault counted as no catch in the clean-clone CI run: "the fault's build failed" | its build was `make layout`, which now also runs signoff's extraction, and the extraction itself refuses a layout that does not match | the fault's build is `make gds`, the drawing alone, so that the LVS check judges it (caught, `signoff run signoff/diff_core.toml`) |
| a clean-clone CI run on 2026-12-20 took 268 CPU-minutes (limit 180; 43.5 min wall on 8 cores), against 158 the day before with the same benches: offset 72, comparator 62, trim 54, noise 17, loop 17, linearity 14 | the machine ran slower that day: the same offset run at tt took 46.5 s and, half an hour later, 34 s; and every bench read two frames a current where one serves (first and second frames of a current agreed within 0.03 uV in that run), and each operating point of the comparator and trim decks first tried a direct solve that always fails at the bias and latch nodes | one frame a current in the offset (zero, then 100 nA), linearity, floor, sample_kick and trim readings; noopiter (gmin stepping first) in the comparator bench and the trim decisions (18 % and 13 % less time, the same results); the noise bench takes ISET's transfer from its own .noise sweep instead of an AC run. Not yet enough: the clean-clone CI after these cuts took 238 CPU-minutes (41.2 min wall, 2026-12-20 12:04 UTC), while the benches left unchanged took 1.32 times as long as in the first run of the day; the operating points, which fall back to gmin stepping in every transient deck of the channel (about a quarter of an offset run), are the next place to look |
| every operating point of the channel and the comparator fell back to dynamic gmin stepping: 1,700 iterations at tt and 5,000 at fast for the offset deck's, where its whole 200 us transient takes 5,800; the loop bench (225 s at tt) and the noise bench (194 s) ran 28 and 3 such solves under Sparse, at about 20 s each on the extracted channel | the kit's PSP and r3_cmc models, compiled through OSDI, bring no Newton voltage limiting: from ngspice's all-zero start the direct solve diverges in the bias, the level shifters and the latches (each cell alone converges, the comparator with its SR latch does not). Tried and dropped: itl1 up to 500, gminfactor 30 and 100, fixed gmin steps, source stepping, gmin 1e-12 and 1e-9, partial nodesets on the bias and latch nodes (all still gmin-stepped), `.ic` with `uic` (no op, but a slower transient). KLU with a nodeset or `.ic` on a node held at 0 V by an ideal source (iset, smp) stops with "out of memory" | generated starting guesses (`make nodesets`, benches/nodesets*.spice) for every node but those held by sources, from the nominal channel with the extracted core at each corner, in the reset and integrate phases: the direct solve converges in 15 to 30 iterations, to the same results (`signoff sim` on the extracted core: offset within 0.016 pA in 30 fast samples, equal trim at tt and fast, equal comparator trips in 30 tt samples, equal margins at tt); a fast offset operating point 0.17 s instead of 13.4 s (the same deck, one quiet machine); noise at tt 12 s and loop 82 s (back on KLU, which now beats Sparse's 122 s) against 194 s and 225 s in the loaded clean-clone CI run of 12:04 UTC, a comparison across machine loads |
| a trim decision spent about 40 % of its points on STROBE's edges under trtol = 1 | trtol = 1 was the setting that carried decisions close to the trip through STROBE's edge, where the default bound stopped with 'timestep too small' | 0.1 fF from every node to ground (cshunt, far under any wire load) lets the default bound through: 27 % less time for a decision, OUT the same to 7 digits (code 32, tt); a decision that still stops is run again with trtol = 1. In the comparator bench the same options still stopped 1 to 6 of 30 fast samples at node ibn (tried: trap; trap with xmu 0.4; trtol 3 with and without cshunt; the default bound with cshunt; trap with IB as a copy of the bias cell's mirror output), and a deck cannot run again, so that bench keeps trtol = 1 |
| the trim bench with decision noise stopped: ngspice exited with a segmentation fault (clean-clone CI, 2026-12-20 15:20 UTC) | ngspice 45's .tf crashes once the harness's nodesets are in the deck (the .op before it runs) | the preamplifier's DC gain read from a 1 Hz AC point instead: 13.7442 at tt, equal to .tf's without nodesets |
| CI's CPU time over the 180 CPU-minute limit (238 on 2026-12-20 at 12:04 UTC) | the operating points' gmin stepping (above) in every channel and comparator run; trtol = 1 in the trim decisions | with the starting guesses and the decision options, the clean-clone CI of 2026-12-20 16:00 UTC (`bash .ci/run`, CI=true, empty HOME, 8 cores) took 166.6 CPU-minutes (user 164:59, sys 1:38) and 30.1 min wall: offset 51, comparator 48, trim 30, loop 9, linearity 8, overrange 7, the rest under 5 each; the one of 16:33 UTC, after a refactor that changed no deck, 159.2 CPU-minutes (user 157:41, sys 1:28) and 26.2 min wall: comparator 48, offset 38, trim 23, loop 8, linearity 7, overrange 6, the same figures. The same benches' figures moved by numerical amounts only (offset 3 sigma 3.6226 to 3.6252 pA at slow; trims, codes and margins equal). One figure moved more: the comparator bench's mean supply current, which reached 28.6, 22.0 and 35.2 uA in some mismatch samples when gmin stepping chose the operating point, reads 9.87 to 10.15 uA in every sample from the guesses; the power-up rows (startup, comp_defined) start from a supply ramp and use no guesses |

## Trim controller, on-chip trim and flow

| what failed | cause | fix |
|---|---|---|
| an on-chip trip decision took 27 s against 15 s for the same decision on the pins' harness (2,273 time points against 1,261; tt, 2026-12-20, one deck run by hand with ngspice -b, rusage) | the presence of any XSPICE event-driven instance: a single adc_bridge on a static node gave 1,935 points; the dac_bridge's edges and trtol (3) changed nothing | the tester's trip search and the final reading run on the pins' harness, where SEL is low and the controller only passes static levels; only the eight-frame search carries the bridges and d_cosim. `signoff sim signoff/alcitrim.toml trim_onchip --corner tt` went from 8.7 to 6.8 CPU-minutes on a loaded machine, with the same code (30) and gain (2.39171 MOhm) |
| the flow bench took 289 CPU-seconds (budget 5 CPU-minutes) | with NUM_CORES = 8 global placement's threads spun on 78 cells (150 CPU-seconds, 14 s wall each step) | NUM_CORES = 1: 144 CPU-seconds in the same wall time |
| `signoff run --only faults` with one fault took 49 CPU-minutes | signoff first runs the whole clean configuration as its baseline | while working, a fault's bench runs by hand on a patched copy of the project |
| the demo's reader found no line of the trim bench | signoff prints the bench's line with its `at` values (`trim tt temp=27 vcm=1.65:`), which the pattern did not allow; and `signoff sim ... trim --corner tt` ran the bench three times, for the own VCM rows at 1.60 and 1.70 V as well | the reader takes anything up to the colon (tests/test_demo.py); the demo asks for `--at vcm=1.65` |

## Comparator bench, idd and the harness (2026-12-20)

| what failed | cause | fix |
|---|---|---|
| the comparator bench took 48 CPU-minutes of CI's 180 (93 runs: nominal and 30 samples at each corner) | STROBE's edges: about 1,000 Newton iterations a rise and 900 a fall under trtol = 1, across 18 bisection runs and 11 strobes a sample; the 38 us settling windows were only 16 % of the overdrive run | each trip search starts at the preamplifier's balance point from two operating points, is steered by the latch's X - Y in the two runs before, and ends at a bracket of at most 10 uV; the second common mode starts from the first trip shifted by the balance and scaled by the gain ratio; 9 strobes in the resolution run (0.25 mV dropped: the 0.5 mV verdict cannot change), settling windows sized to each step, no last fall. 30 fast samples: 530 s against 940 s (0.56) on one machine (`signoff sim ... comparator --corner fast --samples 30`, old and new decks, 2026-12-20); trips within 14.3 uV (VCM) and 10.4 uV (VCM + 0.5 V) of the old deck's, whose steps were 19.5 and 15.6 uV; trip shift -0.016..0.026 mV against -0.023..0.023; resolution 0.1 mV and hold 1 in every sample; decision time within 0.002 ns. About 27 CPU-minutes in CI by that ratio: the 20 CPU-minute target is not met |
| looser numerics for the comparator's edges stopped runs | chgtol 3e-13 stopped 7 of 93 runs, chgtol 3e-13 with rshunt 1e12 6 of 58, chgtol 1e-13 4 of 66, trtol 7 some fast samples, all with "timestep too small", mostly at node ibn; Sparse and a 1 GOhm shunt at ibn only moved the failures | kept trtol = 1 and the default chgtol; a deck cannot run itself again |
| the comparator bench still took 24.2 CPU-minutes in CI after the cut above | the resolution run's 17 STROBE edges are two thirds of it, and its clearing strobe added two more; each edge costs about 270 time points on a rise and 210 on a fall, a quarter of them rejected | the clearing strobe replaced by a bench current source that pulls the SR latch's Q1 low through the operating point and the first 0.1 us (not in the IP); trtol set for each run in the control section: 3 in the 0.15 us trip runs (21 % fewer iterations on fast sample 7; no stop in the 93 runs of all three corners, trips within 8 uV of trtol = 1's), 1 in the resolution run, where trtol 3 stopped 2 of 30 fast samples and trtol 2 stopped 7 ("timestep too small" at ibn and xld.x). 455.6 s against 504.5 s (0.90) for `signoff sim signoff/alcitrim.toml comparator --corner fast --samples 30 -j 3` (2026-12-20); about 22 CPU-minutes in CI by that ratio, so the 20 CPU-minute target is still not met. Left untried: fewer strobes (they would change the figures), and a looser bound between edges by ngspice's stop and resume |
| the preamplifier's balance point is not the trip | the latch's own offset, 0.05 to 2.7 mV referred to the input (30 fast samples, preamplifier gain about 12) | the search is steered by X - Y at the latest time where both runs lie within 0.5 V |
| the trip at VCM + 0.5 V, predicted from the balance shift alone, was 22 uV off (fast sample 26) | the preamplifier's gain changes with the common mode | the shift scaled by the gain ratio: two runs served in 85 of 93 |
| idd came from an operating point found from the starting guesses (design review DR31) | the deck started from the harness's operating point | the supplies ramp from zero with uic: 121.14 uA with and without benches/nodesets*.spice in the deck (equal to six digits, `signoff sim signoff/alcitrim.toml idd --corner tt` on a copy without the include, 2026-12-20), against 121.144 uA from the guesses before; a third frame read 121.141 uA |
| the start-up bench's logic pins sat at 1.2 V while VDDL ramped from zero | the drivers were fixed sources | under a ramp the drivers are V(VDDL) times a 1 V pattern: t_start 7.968 / 7.402 / 6.948 us (slow, tt, fast) against 7.968 / 7.402 / 6.949 before, comp_defined 1 and t_restart unchanged |
| the behavioural drivers moved two held-supply figures at tt by nanovolts (sample_kick 3.26998 to 3.25522 uV, strobe_kick 0.0049 to 0.0006 uV) | a behavioural source changes the matrix and so the time steps | behavioural drivers only under a ramp (ramp = 1); held supplies keep plain sources: sample_kick 3.26998 uV again |
| an on-chip search stopped with 'timestep too small' at the first decision's STROBE edge (tt, after the harness split) | the decision options' default truncation bound, as in Channel.decide | the search runs again with trtol = 1, as a decision does; run_deck names a stopped transient before ngspice's exit code, so that the retry sees it |

## CI's CPU time at the release

The clean-clone CI of 2026-12-20 20:38 UTC (`bash .ci/run` on d298bd0, CI=true, empty HOME,
8 cores, signoff at the release bars) was green in 34.7 min wall and 158.1 CPU-minutes
(user 156:16, sys 1:53), under the limit of 180. By bench, from the run folders' file times
(each run is one single-threaded process): offset 31.9, comparator 24.2, trim 23.4, the
planted bias fault 18.6, loop 7.3, overrange 6.9, trim_onchip 6.9, linearity 5.9, trim_noise
4.2, ladder 4.1, strobe_kick 4.0, model 2.8 (three corners), startup 2.8, flow 2.4, the
planted C1 fault 2.1, sample_kick 2.1, noise 1.5, floor 1.1, idd 0.8, psrr 0.1, controller
and the planted controller fault under 0.1 each; the rest (pytest, layout, LVS, DRC) about 5.

The clean-clone CI of 2026-12-20 21:37 UTC (on c377941, after the comparator's second cut, the
same way) was green in 38.2 min wall and 165.1 CPU-minutes (user 163:15, sys 1:52): offset
33.2, bias fault 23.1, comparator 22.9, trim 21.7, loop 7.4, linearity 7.1, overrange 7.1,
trim_onchip 6.7, trim_noise 5.1, ladder 4.2, strobe_kick 3.6, C1 fault 3.1, startup 3.0, model
2.5 (three corners), sample_kick 2.5, flow 2.3, the rest under 1.3 each. The same benches
took up to 24 % longer than in the run before (the bias fault 23.1 against 18.6), so the
machine's speed moved between the two runs.

The clean-clone CI of 2026-12-20 23:48 UTC (on 6cdd978, after the cuts of the last section,
the same way) was green in 34.7 min wall and 179.0 CPU-minutes (user 176:36, sys 2:26):
offset 43.0, trim 32.1, comparator 16.3, bias fault 11.5, loop 9.2, overrange 8.7, linearity
8.0, diff_core's core_loop 7.1, trim_onchip 6.9, trim_noise 5.1, ladder 5.1, strobe_kick 5.0,
model 4.1, startup 3.5, C1 fault 2.8, sample_kick 2.8, flow 2.4, noise 2.0, the rest under 1.5
each. The benches that did not change took 13 to 64 % longer than at 21:37 UTC (offset 33.2
to 43.0, trim 21.7 to 32.1, model 2.5 to 4.1), so the machine ran slower again; the three
that changed took less (comparator 22.9 to 16.3, bias fault 23.1 to 11.5).

The clean-clone CI of 2026-12-21 00:46 UTC (on 4d22a1b: the same benches but for the
overrange run's last frame, the same way) was green in 41.0 min wall and 197.5 CPU-minutes
(user 194:44, sys 2:44), over the limit of 180: offset 53.0, trim 37.8, comparator 20.6, bias
fault 13.8, loop 10.7, linearity 9.8, overrange 9.1, trim_onchip 8.2, ladder 6.2, trim_noise
6.0, strobe_kick 6.0, model 4.3, startup 4.0, sample_kick 3.7, C1 fault 3.1, flow 3.1, noise
2.2, the rest under 1.8 each. Every figure in doc/results.md equals that of the run before,
but the model's own CPU time. The benches that did not change took 5 to 32 % longer than at
23:48 UTC (offset 43.0 to 53.0); across the four release runs the offset bench took 31.9,
33.2, 43.0 and 53.0 CPU-minutes for the same work. A single comparator sample's deck, run alone on the idle machine four times in a row
after this CI, took 8.5 to 11.6 CPU-seconds.

The clean-clone CI of 2026-12-21 01:36 UTC (on 52d4044: the comparator bench and the results
writer read figures with the shared reader, the simulations unchanged) was green in 42.0 min
wall and 195.1 CPU-minutes (user 192:22, sys 2:45): offset 51.5, trim 36.0, comparator 18.8,
bias fault 15.0, loop 11.2, linearity 10.6, overrange 9.3, trim_onchip 7.6, ladder 7.0,
trim_noise 6.7, strobe_kick 6.2, startup 4.3, model 3.8, flow 3.6, sample_kick 3.4, C1 fault
3.3, the rest under 2 each. Every figure in doc/results.md equals that of the run before, but
the model's own CPU time and the comparator's t_up, t_dn and iavg, which the bench no longer
prints (t_decide_ns and i_cmp_ua carry them).

| what failed | cause | fix |
|---|---|---|
| the comparator bench took 24.2 CPU-minutes in the first run and 22.9 in the second, over its budget of 20 | its STROBE edges (above) | the third cut (next section): 16.3 CPU-minutes in the CI of 23:48 UTC, on a slower machine |
| the planted bias fault took 18.6 CPU-minutes: the startup bench at each corner took about 6 minutes with the kick removed, against about 1 minute on the sound circuit | not looked into further: with the kick removed the bias stays in its zero-current state after the clamp, and the run is slow there | the startup run ends 40 us after the release (next section): 11.5 CPU-minutes in the CI of 23:48 UTC; the sound design is not changed for the fault |

## CPU budgets after the release (2026-12-20, late)

| what failed | cause | fix |
|---|---|---|
| the comparator bench took 22.9 CPU-minutes in the clean-clone CI of 21:37 UTC, over its budget of 20 | the resolution run under trtol = 1, two thirds of the bench: 17 STROBE edges, each a few hundred time points of the latch's regeneration; looser bounds stop it now and then ('timestep too small'), and in a deck bench any stop voids the run, so no looser bound could be tried with a way back | the bench is a command (benches/comparator_bench.py) that runs the same deck: its trip runs at trtol = 3 as before, its resolution run at the default bound (trtol 7); where an edge stops that run, the run alone goes again at trtol = 1 from the trip already found (1 of 93 runs: fast sample 3). The resolution run's 1 mV pair is dropped: 10 mV gives the decision time, 0.5 mV is the resolution row's bound and 0.1 mV the smallest step, and 0.5 mV now follows -10 mV directly, a recovery from 21 times its overdrive; hold is judged over the four strobes of 10 and 0.5 mV. Against the clean-clone CI of 21:37 UTC, all 93 runs (`signoff sim signoff/alcitrim.toml comparator --corner C --samples 30 -j 4`, C = fast, tt, slow, 2026-12-20 23:38 to 23:43 UTC): both trips and the trip shift equal to every printed digit, resolution 0.1 mV and hold 1 in every run, decision time within 0.026 ns, mean current within 0.0022 uA. Time: fast samples 1 to 6 with `-j 3` took 79.7 CPU-seconds against 112, 138 and 123 for the deck of c377941 (a worktree, same machine, 23:20 to 23:45 UTC), 0.64 of it |
| trim_onchip took 6.7 CPU-minutes in the same CI (budget 6) | its eight-frame search stopped at frame 2's STROBE edge (node stb, 288 us) and ran again at trtol = 1: 55 s lost and 198 s for the rerun. With an XSPICE device in the deck ngspice lowers trtol to 1 ('Reducing trtol to 1 for xspice A devices') unless the option xtrtol is set, so the search never had the decisions' default bound | xtrtol = 7 in the search's first try, the decisions' own bound; a stopped search still runs again at trtol = 1. The search deck of that CI ran through with it (13,373 time points, code 30); `signoff sim signoff/alcitrim.toml trim_onchip --corner tt` took 6.05 CPU-minutes on a machine shared with four comparator runs (2026-12-20 23:24 UTC), gain 2.39171 MOhm at code 30 as before. The decisions on a bridge in the row above ("trtol (3) changed nothing") ran under that override too; they were not run again with xtrtol |
| the planted bias fault took 23.1 CPU-minutes in the same CI (its startup bench about 8 minutes a corner, against 1 on the sound circuit) | with the kick removed the bias stays dead after the clamp, and a time point of the dead channel costs several times one of the running channel (at tt in that CI, 5,257 points in about 8 minutes against 4,684 in 1 minute) | the startup run ends 40 us after the clamp's release, twice the restart row's bound of 20 us (the sound bias restarts in 0.2 us). The fault at tt took 3.5 CPU-minutes and still fails bias_restart (40 us; a patched copy, `signoff sim signoff/alcitrim.toml startup --corner tt`, 23:35 UTC); the sound bench at tt gives t_start 7.402 us, t_restart 0.219 us and comp_defined 1, as before |
| CI took 179.0 CPU-minutes at 23:48 UTC, 1 under the limit, with the cuts above | the machine ran 13 to 64 % slower than at 21:37 UTC (above) | the overrange run ends after its ninth frame, the last one read (900 instead of 1000 us: the tenth frame fed no figure); its figures are those of the longer run, since ngspice's steps up to 900 us do not depend on the end time. Tried and dropped: (1) decision transients that start 35 or 45 us into the reset phase, leaving out what looked like a settled stretch after the operating point, cut 57 % of a decision's iterations but moved OUT at STROBE by 20 mV and flipped the decision (trip decision 5, tt): the reset phase is not settled at its operating point; (2) starting guesses for the core_loop bench from one operating point (ngspice's wrnodev) sent a signal case into true gmin stepping for over 10 minutes, against 111 s for the whole deck without them |
| CI took 197.5 CPU-minutes at 00:46 UTC and 195.1 at 01:36 UTC, over the limit of 180; the comparator bench 20.6 at 00:46 UTC, over its own budget of 20 (18.8 at 01:36 UTC); trim_onchip 8.2 and 7.6 (6.9 at 23:48 UTC), over its budget of 6 | the machine's speed (above): the same work took 1.66 times as long as in the first release run | not met. What is left to cut costs figures or checks: the offset bench's gain frame could run with a 1 us step bound (15 % fewer iterations for the offset bench, the offset within 0.001 pA on tt sample 2; not built), and the comparator's trip runs at the default bound (9 % of the bench, trips moved by up to 14 uV; not built) |
| the first cut of the comparator command lost 4 of 30 fast samples: signoff judged them failed though each rerun had completed | the bench's note on its error stream quoted ngspice's own stop message, which signoff takes for a failed simulation in a command's output | the note says where a STROBE edge stopped which run and what ran again, in the bench's words; ngspice's message stays in the kept log |
| a stop in the resolution run was rerun as a whole deck (trips and all) | the bench placed the stop by its line among the echoed figures, but ngspice writes the stop on its unbuffered error stream, which lands in the log before the buffered figures | the stop is placed by its time: past the trip runs' 0.15 us, with both trips printed and no trip run stopped (tests/test_comparator_bench.py); fast sample 5 then reran its resolution run alone |
| a 1 us step bound for the offset bench's whole run moved tt sample 2's offset from 1.83 to 9.31 pA (0.5 us: 3.44 pA) | the offset is OUT's step of a few microvolts, and coarse steps move OUT at the samples by that much | not taken; the 0.2 us bound stands (0.1 us gives 1.70 pA, and 0.1 us with reltol 1e-5 gives 1.70 pA: the figure is settled to about 0.13 pA). Only the 100 nA gain frame could take a looser bound (above) |
| doc/results.md's writer skipped a figure whose value was no number, without a word | its own reader dropped what float() refused | it reads each log with the benches' shared reader (benches/figures.py): a garbled or repeated figure stops it and nothing is written (tests/test_results_doc.py) |

## CPU cuts of 2026-12-21

Each cut was checked with `signoff sim signoff/alcitrim.toml BENCH --corner tt` (2026-12-21,
03:00 to 03:40 UTC) against the clean-clone CI of 01:36 UTC. On the idle machine at 03:03 UTC
one offset sample took 21.4 CPU-seconds alone and 20.0 to 31.4 (mean 24.2) with eight side by
side, against about 34 in that CI: the machine ran faster than then.

| what failed | cause | fix |
|---|---|---|
| CI's CPU time stayed over 180 (195.1 at 01:36 UTC), with the planted bias fault at 15.0 CPU-minutes | the fault reran the whole startup bench at each corner: 160 us from a supply ramp, of which only the 40 us after the clamp's release bear on its row; with the kick removed that run took 179 s at tt | the restart is a bench of its own (benches/restart.sp, row bias_restart): from the running operating point NB is clamped to VSS from 1 to 21 us, and the run ends 40 us after the release; a bias outside 2 uA +- 30 % before the clamp reads the whole window. The startup bench keeps the power-up rows and comp_defined, without the clamp. The fault reruns only the restart bench: 9 s at tt on a patched clone, t_restart 40 us, the row still missed. The sound restart: 0.219 us at tt and 0.201 at fast as before, 0.234 at slow (0.229 after the power-up); the restart bench took 21 s at tt, the startup bench 50 s |
| the offset bench took 51.5 CPU-minutes, a quarter of CI | its 100 nA gain frame ran at the zero frame's 0.2 us step bound, though the gain only scales the offset | the gain frame is a second run of the same deck from the same operating point, at 1 us and ngspice's default reltol (1e-3): gain 2.41257 against 2.41205 MOhm (0.02 %), offsets 1.21974 and 1.82961 pA against 1.22000 and 1.83010 (tt samples 1 and 2); 37.5 against 46.1 CPU-seconds for the two. The zero frame run alone reads the same OUT step to 3e-16 V |
| the ladder bench ran 128 sweeps a corner, 64 of them with SEARCH high | only code 31 with SEARCH high feeds a row (the half unit) | SEARCH high at code 31 alone, 65 sweeps: at tt every figure the same to the last digit, in 47 s |
| each comparator decision of the trim benches ran to 90 us, past COMP's reading at 89.5 us | the converter's tracking window opens at 89.5 us: its kick took 91 of a decision's 1,017 time points (trip decision 1, tt) | the decision ends at 89.5 us, where COMP is read; the time points before it do not move (89.5 us is a breakpoint already): 926 points, the same COMP. The trim at tt reached code 30, 2.39171 MOhm and every reading as before |
| the loop bench rebuilt the circuit (alterparam and reset, 0.9 s each) before each of its 29 analyses | its setup lines, written before every analysis, held the rebuild | it rebuilds only where RST's level or the code changes, 7 times instead of 28: every loop-gain trace at tt the same byte for byte, in 106.7 against 128.3 CPU-seconds |

The clean-clone CI of 2026-12-21 03:38 UTC (on 4ee2acf, with the cuts above) was green in
22.0 min wall and 128.2 CPU-minutes (user 126:17, sys 1:55), under the limit of 180: offset
28.7, trim 23.7, comparator 14.7, linearity 7.3, loop 6.3, overrange 6.1, trim_onchip 5.3,
strobe_kick 4.6, trim_noise 3.7, C1 fault 3.4, model 2.9, startup 2.5, sample_kick 2.3, ladder
2.2, flow 2.2, noise 1.5, floor 1.5, bias fault 1.1, restart 1.0, the rest under 1 each (from
the run folders' file times). The benches that did not change (comparator, linearity,
overrange, strobe_kick, sample_kick, model, flow, C1 fault) took 43.5 CPU-minutes against 59.0
at 01:36 UTC, 0.74 of it: the machine ran faster, and at that run's speed this one would take
about 174 CPU-minutes (an estimate, not run). Against the run of 01:36 UTC these figures moved:
the offset's 3 sigma at slow from 3.6252 to 3.6236 pA, the extremes of each corner's 30 offsets
by at most 0.0017 pA and gain_100n_mohm by up to 0.04 % (the gain frame's looser bounds);
t_restart at slow from 0.229 to 0.234 us (from the running point rather than after the
power-up); t_start at fast from 6.948 to 6.951 us (the startup deck without the clamp's switch
and source). Every other figure in doc/results.md is as before, but the model's own CPU time.

## The resistive range, first cut (2026-12-21)

Block decks of each new cell were run in ngspice-45 on the cell alone at tt, slow and fast
(the runner writes the corner's model sections as signoff does; those decks became the benches
tia_loop, tia_drive, gears, range_reg, rbuf and ovr where they were kept), then the channel with
`signoff sim signoff/alcitrim.toml BENCH --corner tt`.

| what failed | cause | fix |
|---|---|---|
| tia: 169 uA of quiescent current in the first cut | the class-AB stage's translinear replicas (MPB2, MD2) were as wide as the floating devices | replicas 2 to 2.5 times wider, MPF 1.7u, MNF 0.7u: 48 to 49 uA |
| tia: A0 of 87 dB | the output NMOS at l = 0.5u and a short mirror loading B | MNO at l = 1u, M3 and M4 at l = 10u: 97 to 100 dB with HS = 1 |
| tia: S moved 7 mV at 1.3 mA on gear 7 | the slow compensation's degeneration divides the first stage's gain by 6.5, and M4's output conductance set B | the longer mirror and a 60 um MNO: 3.0 to 3.7 mV |
| tia: gear 4 on the slow compensation settled with a 6.6 us time constant, 47 us to 0.01 % of full scale at slow | its input pole (45 kHz with C_IN = 127 pF) lies under the slow mode's crossover | HS covers gears 1 to 4 (the register decodes RANGE 1..4), Cf(4) = 22 pF: 0.45 us, 3.5 us to 0.01 % |
| tia: 40 degrees on gears 1 to 3 and 8 on gear 4 with the first Cf values (1.5, 2.7, 4.9, 0.5 pF) | those came from an ideal amplifier's formula; the loop has the class-AB stage's output resistance, the force switch's Ron and the route | Cf sized from the loop: 3.3, 5.6, 10 and 22 pF; 65.7 to 92.3 degrees over the gears at tt |
| tia: 49.7 degrees on gear 4 at slow | force switches sized for their drop alone: about 10 kOhm on gear 4 at ss, a pole near 3 MHz with Cf(4) and C_IN | force switches of gears 2, 3 and 4 widened to 2, 3 and 8 um: 68.8 degrees |
| the channel's operating point in the integrate phase had a singular matrix at the tia's pair sources | powered down, the tia left T1 and T2 with no DC path but off devices | an NMOS ties T1 to VCM while ACT is low (RD joins T2); both pair devices stay off |
| the same at the sense line GS in RANGE = 0 | every sense switch open, and rbuf's and ovr's inputs are gates and off switches | ovr holds GS at VCM while ACT is low |
| gears bench: 87 CPU-seconds | a bench amplifier gain of 1e6 sent each sweep's first point through gmin stepping | gain 1e4 (the Kelvin reading does not depend on it): 9.6 s, the same figures |
| range_reg bench: 243 CPU-seconds | ngspice's default maximum step equals tstep (10 ns) | an explicit 0.2 us maximum step |
| range_reg bench stopped with 'timestep too small' at a CLK rise | not isolated: ideal capacitors in place of the enables' cap_cmim ran through | second-order gear, trtol = 1 and a 0.2 us maximum step, as the other latch benches; the rrange bench takes the same |
| range_reg: without the latches' skew caps the stop moved into the supply ramp | the latches sit near balance at VDD of about 0.76 V | the skew caps stay |
| rbuf: 73 nA into S after ACT fell, 13 pA still 100 us later at tt | the pair's gate node and the switch node floated and were pulled to -0.42 V, so the S-side switch conducted with its gate at 0 | two PMOS hold them at VDD while ACT is low: 0.16 fA into S at fast, no charge a frame |
| rbuf: 54.5 degrees at fast | the zero resistor was 15.6 kOhm | 31 kOhm: 62.8 degrees |
| ovr: about 7 mV rms of offset | a 6 um^2 mirror under a 20 um^2 pair | a 48 um^2 mirror and an 80 um^2 pair: about 1 mV rms |
| ovr: OVR up for the first frame after power-up | the timer's capacitor hung from VSS, so D started at 0 and never cleared the latch that the detector set while the bias was starting | the capacitor hangs from VDD: D rises with the supply and clears the latch |
| ovr bench: a transient stopped with 'timestep too small' in one of 18 mismatch samples | not found; any tiny change (0.1 fF, trtol, rshunt) avoids it | the bench runs a stopped transient once more at trtol = 1, and every 0/1 figure needs a finished transient |
| the channel's transients took about twice as long with the new cells (idd 96 against 42 CPU-seconds at tt) | the channel's CPU time goes with its MOS count (250 idle MOS added to the old channel doubled a frame's time: model evaluation is most of each iteration), and the new cells add 180 MOS and switching at each RST edge | readings and decisions at ngspice's default reltol (below); every new cell held to a MOS budget; a cut of the level shifters' output buffers was tried and dropped (next row) |
| level shifters without their output buffers (four MOS each, thirteen shifters: 15 % less time in a 60 us run at tt) | the loop bench's case at signal at code 63, in the integrate phase, then failed through dynamic and true gmin stepping and source stepping with KLU, from the new starting guesses and from guesses without the shifters' nodes alike; the bench then ran on through NaN for its 30 minutes. The buffered shifter converged on the same case (69 s) | the buffers stay |
| every run of the channel failed at parse ('.nodeset syntax error') after the cells changed | the committed starting guesses named the old level shifters' nodes in expressions of the code | `make nodesets` again; the guesses' generator had itself broken when the harness was split (a relative include of frame_core.spice), and its integrate-phase solves took minutes a state by gmin stepping with the new cells: it now writes the included harness in and seeds each integrate-phase solve with the same state's reset-phase point (2.7 s for one at tt) |
| decisions that start 1 us before RST falls, or 12 us with the converter's kick kept 10.5 us before it, saved nothing | a frame's time goes to its edges (the kick, RST, STROBE), not to the quiet stretch of the reset phase: 19.2 against 21.2 CPU-seconds, OUT at STROBE the same to 10 uV | dropped; decisions run the whole frame to 89.5 us as before |
| the offset's gain from one AC point in the integrate phase, to save its 100 nA frame (27 % of the run) | the integrate phase's operating point after `reset` failed through gmin and source stepping | dropped; the gain frame stays |
| the trim bench's zero-input reading at fast (-2.62 pA) lay outside the offset bench's (0.25 to 0.43 pA) | the two read different codes and temperatures: the trim reads at the trimmed code (44 at fast) and 27 C, the offset bench at code 31 and 70 C. The offset deck at ff, 3.6 V: code 31 gives +0.15 pA at 27 C and +0.32 pA at 70 C, code 44 -2.63 pA at 27 C and -1.23 pA at 70 C, codes 0, 16 and 63 at 27 C +0.07, -0.06 and +0.59 pA (old channel, 2026-12-21). Code 44 alone stands out; with 0.05 us steps and reltol 1e-5 it reads -1.91 pA, so part of it is numerical, and the rest is not traced to its mechanism | explained here; the offset row stays the specification's untrimmed offset at code 31, and the datasheet gives the trimmed part's zero-input reading from the trim bench apart |
| rrange: the first frame read 1.4 V off at IN | its operating point, solved by gmin stepping, put the register at 0 whatever the guesses said: nothing held IN | .ic on the register's latches holds it at gear 1 while the point is solved; the latches keep it. Channel.range_frame does the same for the demo |
| rrange: OVR set in the zero-current frame after an over-range frame on gears 6 and 7 | after twice full scale the tia slews out of saturation on the slow compensation, and GS lies past the threshold when the 10 us clear ends | not fixed in this cut: the frame's reading is right, and the switching rule would step to gear 7 once more; listed in signoff/pending |

## The first clean-clone CI with the resistive range (2026-12-21, 09:18 UTC)

`bash .ci/run` on a clean clone of 3d2331a (CI=true, empty HOME, 8 cores) took 27.8 min wall and
171.0 CPU-minutes (user 169:02, sys 2:01) and failed: alcitrim's spec and faults checks.

| what failed | cause | fix |
|---|---|---|
| gain_trimmed at fast: 2.13693 MOhm, code 29 (code 44 and 2.3941 MOhm in the release); the trips moved to +6.1 mV at tt and -26.4 mV at fast | the decisions ran at ngspice's default reltol (1e-3), checked only on OUT at STROBE (within 10 uV); the latch then decided 0 with OUT 25 mV above VREFC (fast trip decision 8, VREFC 1.62422 V). At reltol 1e-4 the same deck decides 1 | decisions at the configuration's reltol (1e-4) again, with 1 us steps at most where nothing moves instead of 0.2 us: OUT at STROBE the same to the microvolt, the fast trip between 1.6493 and 1.6494 V on both settings (0.1 mV spacing), tt's decisions at codes 30 and 31 the same, 2,824 against 3,418 iterations (`ngspice -b` on the CI's decks, 2026-12-21) |
| offset: 4 of 30 fast samples stopped ('timestep too small' at 99.993 us, node t1); overrange stopped at tt and one more corner (762.6 us, node t5) | the harness drove the TRIM, SEARCH, RST, STROBE and RANGE pins through 2 kOhm into nothing but the shifters' gates: no route capacitance on the pin nodes; at reltol 1e-3 (the gain frame, and overrange's whole run) the solver stopped there | each of those pins carries its route, 17 fF (100 um of Metal2): fast samples 3, 9, 10 and 23 of the CI's offset decks then ran through. The offset's zero frame and the overrange run keep the configuration's reltol (1e-4) as in the release: at 1e-3 with the route caps, fast sample 12 still stopped (node t0) and so did overrange at tt (node t5) (`signoff sim`, 2026-12-21, 11:35 UTC), while 1e-3 would have saved about a quarter of the zero frame's time (16.4 against 22.1 s, fast sample 1). A reading run of Channel.readings that stops at 1e-3 goes once more at 1e-4 |
| tia_loop, rbuf: no value ('vector {ac1}.vx_v is not available'; 'RHS v(vdd) invalid') | the first cut of these decks was run by its own runner, not by signoff, which counts every ngspice error: tia_loop read the first AC plot's vector by its plot name inside an `if`, rbuf read v(vdd) after a `save` that left it out | tia_loop keeps the first plot's length in a variable; rbuf saves v(vdd). At tt: 65.7 degrees and -6.81 uV, as in the cells' first runs |
| range_register_decode: 0 | the bench still wanted HS for gears 1 to 3; the register decodes HS for gears 1 to 4 since gear 4 moved to the fast compensation (above) | the bench wants HS for gears 1 to 4: onehot_ok 1 at tt |
| steps: no OVR at 1 mA in range 0 (10 uA was flagged) | 1 mA is past int_amp's reach already in the reset phase: IN rose to 6.2 V and pulled V1 up to 4.2 V through the reset switch, so V1 never reached the floor that ovr watches | ovr watches V1's high side too: an NMOS from VCM with its gate on V1 pulls a 0.5 uA node low once V1 lies about an NMOS threshold above VCM, and a PMOS then drives XM3, so that the comparator's mirror pulls DET high. OVR is set 1 us into the 1 mA frame |
| the planted C1 fault gave no value (model bench: 201 of 201 trim searches failed, exit 1) | since the end-code repair a part past the trim span fails its search, and the bench stopped on any failed search instead of printing a figure | a failed part is counted (trim_failures, own row trim_failures_mismatch at most 0) and its gain at the code it ended on enters gain_trimmed_mismatch: with one unit of C1 every draw fails and the gain row fails with a value |
| `make nodesets` ran for 40 minutes; one seeded integrate-phase solve at slow ran 13 minutes in Sparse's gmin stepping before it was stopped | from the reset phase's point, KLU's direct solve failed for some slow states, and the fallback to Sparse then stepped gmin for minutes | a seeded solve runs on KLU alone; where it fails, the seed stands in as that state's guess (the generator prints a note). Guesses only cost time |
| every SAR decision of the trim (6 a search) solved its operating point by gmin stepping: 14 of a decision's 35 s (fast, code 44, 1,954 of 4,535 iterations) | the starting guesses held VREFC at the 1.65 V they were solved at, while a SAR decision sets it 0.48 V above the trip; with the guess at the deck's VREFC the same deck solves directly, 96 iterations and 19.9 s, and decides the same | benches/nodesets.py writes the guesses of VREFC and VCM as the deck's parameter plus the solved offset from it. Not a full cure: tt's SAR decision at code 24 (VREFC 2.13 V, 200 nA) still steps gmin, though the same deck solves directly at code 31 or at VREFC 1.65 V, and without the comparator's guesses it steps gmin too; not traced further. A full regeneration at 12:40 UTC left the slow integrate phase's states 0, 3 and 7 on the reset phase's point (their seeded KLU solves gave NaN, where the 10:30 run had solved 0 and 7), and the noise deck at slow then fell through gmin and source stepping to the transient op; the committed guesses keep the 10:30 run's solves with VREFC and VCM in the new form (noise at slow 56 s with no gmin stepping, loop at slow as in CI, `signoff sim`, 2026-12-21). Why a seeded solve succeeds in one run and not the next is not known |
| the loop bench's cases at signal: each of their three operating points fell back to gmin stepping (about 40 s a case at tt; the loop bench took 16.8 CPU-minutes in the CI of 11:42 UTC) | their V1 and OUT lie far from the rest state's guesses | one deck solves each case's point once and writes it (wrnodev); each case's AC runs then run in a deck of their own that takes that point as its guesses for every node that the harness guesses. A first try guessed only the macro's inner nodes and left the pins at the rest state's guesses: the differentiator's cases then found no operating point at all (NaN); the integrator case's point as the guess for the others stepped gmin again. The margins are the same to the last digit, in 115 s at tt against 148 s, and 286 s over fast and its two VCM runs against 735 s in that CI (`signoff sim`, 2026-12-21). The cases' V1 and OUT are read from the written points: the log's echo of one was split by a note on stderr (fast, VCM 1.70 V) |

## The clean-clone CIs of 11:42 and 12:43 UTC (2026-12-21)

`bash .ci/run` on clean clones (CI=true, empty HOME, 8 cores). The run of 11:42 (abf5418)
failed in 39.2 min wall and 229.9 CPU-minutes (user 227:18, sys 2:35); the run of 12:43
(a43704c) signed alcitrim off (SIGNOFF PASS, 80 of 80 rows) and failed diff_core, in 35.2 min
wall and 216.3 CPU-minutes (user 214:01, sys 2:16).

| what failed | cause | fix |
|---|---|---|
| 11:42: overrange stopped at tt and slow ('timestep too small' at 662.7 us, node t5) | a revert during a test of the offset's reltol put overrange's deck back at reltol 1e-3, which the route caps on the pins had not cured | overrange at the configuration's reltol (1e-4), as in the release: recovery 0.258, 0.269 and 0.029 uV, every OVR row met at tt, slow and fast (`signoff sim`, 2026-12-21). With 1e-3 and cshunt it stopped earlier (398 us) |
| 12:43: diff_core's core_loop gave no value (AttributeError) | the loop bench's operating-point reader had changed to read the written points, and core_loop, which shares it, still passed case names | core_loop writes each case's point at signal (wrnodev) and hands them over; V1's node name is a parameter. 76.64 degrees at tt, as before |
| CI's CPU time over 180 in both runs | the top cell now carries the resistive range (tia_gears with its register costs about a third of a channel deck's time; a profile of one offset deck took 49 s with it and 33 s without, 2026-12-21), and the machine ran slower than at 09:18: the flow, whose work did not change, took 2.6, 4.0 and 2.9 CPU-minutes in the runs of 09:18, 11:42 and 12:43 | the loop bench's cases at signal start from their own points (above). Tried and not kept: the offset deck at ngspice's default reltol with cshunt 1e-16 (0.1 fF from every node, a solver aid) ran every sample at tt and fast, in about a quarter less time for the zero frame, with the offsets moved by 0.06 pA at most at fast and the 3 sigma at tt from 2.42 to 2.48 pA, but stopped slow sample 26 at RST's fall ('timestep too small', node t5) (`signoff sim`, 2026-12-21). What is left over 180 is written in signoff/pending (ci_cpu) |

CPU-minutes a bench in the run of 12:43 (from the run folders' file times; the release run of
03:38 in brackets where the bench existed): offset 55.0 (28.7), trim 35.1 (23.7), comparator
16.9 (14.7), overrange 13.7 (6.1), linearity 9.7 (7.3), trim_onchip 8.7 (5.3), loop 8.6 (6.3),
strobe_kick 8.2 (4.6), model 7.5 (2.9), trim_noise 6.4 (3.7), sample_kick 5.3 (2.3), switchover
4.7, startup 3.4 (2.5), steps 3.2, noise 3.0 (1.5), flow 2.9 (2.2), rrange 2.8, ladder 2.0
(2.2), floor 1.7 (1.5), restart 1.2 (1.0), idd 0.7, range_reg 0.5, gears 0.3, psrr 0.2, ovr
0.2, tia_drive, tia_loop, rbuf and the controller 0.1 each; the planted faults took 5.4 min
wall. The resistive range's own benches (tia_loop, tia_drive, gears, range_reg, rbuf, ovr,
rrange, switchover, steps; rnoise has no row and CI does not run it) took 11.9 CPU-minutes at tt, against the 5 that they were
to take at tt (15 at three corners): switchover (4.7) runs the whole channel for its three
changes, steps (3.2) the whole channel for its two steps, and rrange (2.8) seven gears at
several currents on the deck of the new cells.

The clean-clone CI of 13:29 UTC (75022ec) was green: diff_core and alcitrim at SIGNOFF PASS
under `--release`, 80 of 80 rows of alcitrim, the four planted faults caught, in 36.7 min wall
and 227.8 CPU-minutes (user 225:25, sys 2:25), over the 180 (signoff/pending, ci_cpu). Its
benches: offset 58.1, trim 37.7, comparator 18.7, overrange 15.6, linearity 9.9, strobe_kick
9.1, trim_onchip 8.9, loop 8.8, model 7.9, trim_noise 6.3, sample_kick 5.6, switchover 4.6,
steps 3.4, rrange 3.3, noise 3.2, startup 3.2, flow 3.1, ladder 2.3, floor 1.8, restart 1.2,
the rest under 1 each; the planted faults 6.2.

The clean-clone CI of 14:18 UTC (e1186e2, documents only changed) was green too, every figure
of doc/results.md the same but the model's own CPU time, in 33.5 min wall and 206.7
CPU-minutes (user 204:28, sys 2:13).
