# alcitrim review table

Each finding of the plan's design review ("alcitrim design review of the plan", DR1 to DR10)
and each case of the second review of the plan (issue 4, cases 1 to 3), with the bench, row
or fault that covers it and its status. Status words: **covered** (a bench runs it in every
sign-off run and its figure is judged by a row), **open** (not yet run in full, listed in
signoff/pending), **waits** (its part is not built yet, listed in signoff/pending). Figures
are from `signoff run signoff/alcitrim.toml` at tt, slow and fast on 2026-12-19 (worst corner
named), schematic netlists.

## Design review of the plan

| finding | what covers it | status |
|---|---|---|
| DR1 strobe kick in the integrate sample | STROBE only in trim, 88..89 us (benches/frame.spice, the trim bench); offset, linearity, idd, noise and over-range benches run in normal mode (STROBE held low); own bench strobe_kick, row strobe_kick (<= 5 uV, reading with STROBE running against without) | covered: 0.0037 uV at worst (fast) |
| DR2 the search truncates | trim_ladder's half-unit segment under SEARCH; own bench ladder (span, every one of the 63 code steps, the half unit), rows ladder_step_min, ladder_step_max, ladder_half_unit; trim bench's gain_mohm at every corner (locked row gain_trimmed) | covered: steps 0.902..1.092 units, half unit 0.451..0.542; trimmed gain 2.397..2.408 MOhm |
| DR3 comparator decision noise and level dependence | comparator preamp band-limited (34.7 kHz at tt, 42.1 kHz at fast in its unit test), cascoded tail; own bench comparator: rows comparator_trip_shift (nominal, every corner), comparator_trip_shift_mismatch and comparator_offset_mismatch (30 mismatch samples at tt, every sample <= 0.3 mV and <= 15 mV), comparator_resolution; trip bisected over VCM +- 0.1 V to 0.5 mV in alcitrim.trim; own bench trim_noise, row gain_trimmed_decision_noise: the whole trim at tt with every decision drawing its own noise (seeded Gaussian on VREFC, rms from .noise of the channel at the comparator's preamplifier output, referred to VREFC) | covered: see the results table of README; the model's decision-noise draws wait for the model |
| DR4 the differentiator's feedback factor | loop bench (alcitrim.loop_bench): each loop broken at its amplifier's output by a Tian probe, every other block in place, both phases, codes 0, 32 and 63, the integrate case with the noiseless DC path; locked rows phase_margin_integrator and phase_margin_differentiator | covered: 91.7 deg (integrator), 72.6 deg (differentiator, code 0, reset, fast) |
| DR5 noise budget at mixed conditions | noise bench at every corner (fast = 70 C) prints each contributor (noise_<block>_pa) and R's share against 4kTR (r_4ktr_pa); locked rows noise, noise_stretch | covered: 9.30 pA at fast (stretch 15 pA met); ladder 6.60 pA against 4kTR's 6.59 pA |
| DR6 VCM noise enters as electrode current | noise bench prints in_vcm10_pa, the input-referred figure for 10 nV/rtHz on VCM; the datasheet (not built yet) states the VCM pin limit | covered: 3.6 pA at every corner; the datasheet waits |
| DR7 over-range reads as zero with no flag | own bench overrange: readings at 300 nA and 1 uA, IN excursion, the next in-range frame (row overrange_next_frame, within 0.1 %) | covered: next frame within 4e-6 %; 1 uA reads under 1 mV with IN up to 327 mV; the flag waits for the resistive range |
| DR8 1.2 V logic on 3.3 V pins | level_up on RST, STROBE, TRIM, SEARCH and level_down on COMP (cells/alcitrim.spice); every bench drives logic pins 0..VDDL (benches/frame.spice); idd includes I(VDDL) | covered |
| DR9 on-chip search read stale decisions | trim_onchip with START at 98 us of a frame | waits for the controller (signoff/pending) |
| DR10 recovery target below the passive limit | own bench overrange, row recovery (OUT within 0.1 mV 35 us after the reset edge at 250 nA) | covered: within 0.03 uV at 35 us; last 0.1 mV excursion 24.2 us after the edge (slow) |

## Second review of the plan (issue 4)

| case | what covers it | status |
|---|---|---|
| 1 start-up bench passes a dead bias | startup bench starts from all nodes at zero (uic), times the last entry of every IB into its 5 % band, and prints ib_min_ua and ib_max_ua, judged by own rows startup_ib_min and startup_ib_max (2 uA +- 30 %); a dead bias also reads t_start_us = 100; the bench also clamps the core to its zero-current state for 20 us and times the restart (row bias_restart), and the planted fault tests/faults/bias_no_kick.patch (start-up kick removed) must fail that row | fixed: outputs 1.51..2.40 uA, restart within 0.23 us; the fault is caught |
| 2 the on-chip code cannot be read out | the rule (a CODE[5:0] output at VDDL, valid with DONE; trim_onchip copies it to TRIM and reads through the pins) is written into the controller's pending row | waits for the controller |
| 3 the trimmed-gain row is not run on the extracted core | the rule (from the layout issue, trim replaces diff_core by its extracted netlist at every corner and fails if that netlist is missing or older than the layout) is written into the layout's pending row | waits for the layout |
