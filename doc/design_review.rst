alcitrim design review
======================

alcitrim is an integrator cascaded with a differentiator, read as the difference of two samples
a frame and trimmed by a six-step search of its ladder; every fault below was found in that
design by reviews that worked concrete cases through it, first by reading the architecture
(DR1 to DR10), then on the first cut on transistors (DR11 to DR24), on the revised architecture
for the layout and the locks (DR25 to DR29, S1 to S3), on the drawn core (DR30 to DR33), on the
last release (DR34 to DR40), on the architecture of the resistive range (DR41 to DR45) and on
the datasheet's ratings (DR46).
Each finding is listed with its failing case, its severity, the fix (or the reason for none)
and the bench, row or planted fault that covers it.

Severity: **high** means a binding row could be met on paper and missed on silicon, or a
check could not fail; **medium** means a figure was wrong or missing but no binding row was
at risk; **low** means a wording or tidiness fault.

Row names are those of ``signoff/alcitrim.toml``, ``signoff/alcitrim.limits.toml`` and
``signoff/diff_core.toml``. Figures are in the README's results table, with the run that made
them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 36

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - STROBE at 99.5 us kicks OUT by 0.1 mV, 42 pA in the reading
     - high
     - STROBE only in trim, 88 to 89 us, held low in normal mode
     - own bench ``strobe_kick``, row ``strobe_kick`` (at most 5 uV); offset, linearity, noise
       and idd run in normal mode
   * - DR2
     - the search truncates: error 0 to -1 step
     - high
     - half-unit segment shorted while SEARCH = 1
     - bench ``ladder`` on diff_core, rows ``ladder_step_min``, ``ladder_step_max``,
       ``ladder_half_unit``; locked row ``gain_trimmed`` at every corner
   * - DR3
     - comparator decisions noisier and more level-dependent than booked
     - medium
     - preamp band-limited under 50 kHz, cascoded tail, bisection to 0.5 mV
     - rows ``comparator_trip_shift``, ``comparator_trip_shift_mismatch``,
       ``comparator_offset_mismatch`` (30 samples at every corner), ``gain_trimmed_decision_noise``
   * - DR4
     - the differentiator's feedback factor was misplaced, 33 deg margin
     - high
     - beta restated for both phases; GBW and second pole set from it
     - bench ``loop`` (int_amp broken at its output, diff_amp at its inverting input, both
       phases, codes 0, 32, 63), locked rows ``phase_margin_integrator``,
       ``phase_margin_differentiator``; bench ``core_loop``, locked row ``phase_margin_core``
   * - DR5
     - noise budget summed at mixed conditions
     - medium
     - int_amp's shares set at 70 C
     - bench ``noise`` at every corner with each contributor; locked rows ``noise``,
       ``noise_stretch``
   * - DR6
     - VCM noise enters as electrode current
     - medium
     - VCM pin limit of 10 nV/rtHz
     - bench ``noise`` prints ``in_vcm10_pa``; the datasheet states the pin limit and the
       figure
   * - DR7
     - over-range reads as zero with no flag
     - medium
     - the range is 200 nA; the flag comes with the resistive range
     - own bench ``overrange``, row ``overrange_next_frame``; the datasheet's over-range
       section and figures
   * - DR8
     - 1.2 V logic on 3.3 V pins
     - high
     - VDDL pin, level_up and level_down
     - every bench drives logic pins at VDDL through a source resistance; ``idd`` counts I(VDDL)
   * - DR9
     - the on-chip search read stale decisions
     - high
     - controller on STROBE's falling edge; START aligned to it
     - bench ``trim_onchip`` (START at 98 us, the reference stepped at a STROBE fall), locked
       row ``gain_trimmed_onchip``; ``controller`` checks that the ladder's code changes only
       at STROBE's fall, and the planted fault ``tests/faults/controller_rising_edge.patch``
       (the controller clocked on the rising edge) fails ``controller_bench``
   * - DR10
     - the 20 us recovery target was below the passive limit
     - low
     - OUT within 0.1 mV 35 us after the reset edge at 250 nA
     - own row ``recovery``
   * - DR11
     - trim_noise used the comparator's input-referred total, 1.24 mV instead of 0.22 mV
     - medium
     - sigma from the preamp's output noise over its DC gain
     - own bench ``trim_noise``, row ``gain_trimmed_decision_noise``
   * - DR12
     - comparator resolution and hold could not fail
     - high
     - alternating overdrives in one transient; COMP's hold as a 0/1 figure
     - bench ``comparator``, rows ``comparator_resolution``, ``comparator_resolution_mismatch``,
       ``comp_hold``, ``comp_hold_mismatch`` (30 samples at every corner)
   * - DR13
     - no estimated wire loads
     - medium
     - one capacitor per schematic net with its basis; the drawn core from extraction
     - every bench of ``signoff/alcitrim.toml`` (the loads sit in the cells)
   * - DR14
     - ideal drivers and loads in the benches
     - medium
     - source resistance on logic pins, buffer-like VCM and VREFC, a VDDL gate on COMP, the
       converter's switched sampling capacitor on OUT
     - every bench through ``benches/frame.spice``; own bench ``sample_kick``, rows
       ``sample_kick`` and ``sample_gain``
   * - DR15
     - VCM +-50 mV never run
     - medium
     - the channel at VCM 1.60 and 1.70 V
     - own rows ``nonlinearity_vcm_low``, ``nonlinearity_vcm_high``, ``floor_margin``,
       ``phase_margin_integrator_vcm``, ``phase_margin_differentiator_vcm``,
       ``gain_trimmed_vcm``
   * - DR16
     - loops analysed only at zero signal
     - medium
     - loop cases with V1 near VCM - 1.1 V and OUT near VCM + 0.5 V
     - bench ``loop`` and ``core_loop``: their at-signal cases count into the locked
       phase-margin rows, and each prints the V1 and OUT it reached
   * - DR17
     - the noise row does not describe one reading
     - medium
     - both figures printed and stated, with their conditions
     - bench ``noise`` prints ``out_int_uv``, ``out_rst_uv`` and ``reading_pa``; the README
       and the datasheet give both figures
   * - DR18
     - project files cited work requests and planning notes instead of the project's documents
     - low
     - the project's own labels; this table as doc/design_review.rst
     - reading the files
   * - DR19
     - tests too weak to catch a factor of 2
     - high
     - exact known answers, both orders, two crossings
     - tests/ (pytest): frame_post, startup_post, noise_post, phase_margin, decision_sigma
   * - DR20
     - COMP powers up undefined
     - medium
     - a defined COMP after power-up
     - bench ``startup``, own row ``comp_defined`` at every corner (and at fs, 3.0 V, 0 C in
       ``make crossed``)
   * - DR21
     - offset under mismatch ran at typical only
     - high
     - 30 samples at every corner
     - locked row ``offset``
   * - DR22
     - the loop bench cannot break the extracted core
     - high
     - break at the inverting input, found by its net
     - bench ``loop`` and ``core_loop``; tests of both netlist forms
   * - DR23
     - a resistive electrode turns the integrator's offset into current
     - medium
     - V(IN) - VCM printed under mismatch; the datasheet states the offset current; an
       auto-zeroed integrator is the way past it
     - own row ``integrator_input_offset`` (30 samples at every corner)
   * - DR24
     - ladder rows fail at crossed corners; startup stops at fs 3.0 V 0 C
     - medium
     - evenness rows against the corner's own mean step; the startup deck's integration
       settings
     - own rows ``ladder_step_even_min``, ``ladder_step_even_max``, ``ladder_half_unit_even``;
       ``make crossed`` (doc/crossed-corners.md: every bench ran at every crossing). The ladder
       bench reads R at DC with a probe current into X, so the extraction's capacitance at V1
       takes no share; the rows in units of 9.524 kOhm hold at the locked corners on the
       extracted core, and at the crossings only the half unit misses where R is at bcs and
       70 C (0.447 units; 0.496 of that corner's own mean step)
   * - DR25
     - CI must sign off the drawn core itself
     - high
     - CI runs every configuration, diff_core first; the ladder bench instantiates diff_core
     - ``make signoff`` in ``.ci/run``; planted layout fault
   * - DR26
     - the new logic rows turn CI red when the lock is copied
     - high
     - the rows listed as pending with the copy
     - signoff/pending
   * - DR27
     - Cs and Cf do not fit 250 um in one row
     - medium
     - Cs as a 2 x 2 block under one TopMetal1 plate, Cf beside it
     - layout/diff_core.py, DRC and LVS of ``signoff/diff_core.toml``
   * - DR28
     - the break at the gates on x has two forms
     - high
     - schematic: diff_amp's INN; extraction: every MOS gate on x; fail when none is found
     - tests of both forms (tests/cases/loop_schematic.spice, loop_extracted.spice); benches
       ``loop`` and ``core_loop``
   * - DR29
     - noise shares lost on the extracted core
     - medium
     - devices grouped by model and nets
     - bench ``noise``, own row ``noise_ladder_4ktr`` (0.8 to 1.2); tests on both netlist forms
   * - S1
     - the start-up bench passed a dead bias
     - high
     - start from zero (uic), last entry into the 5 % band, every output within 2 uA +- 30 %;
       in a bench of its own, a clamp to the zero-current state and its release
     - benches ``startup`` and ``restart``: rows ``startup``, ``startup_ib_min``,
       ``startup_ib_max``, ``bias_restart``; planted fault ``tests/faults/bias_no_kick.patch``
   * - S2
     - the on-chip code could not be read out
     - medium
     - a CODE[5:0] output valid while DONE is 1
     - bench ``controller`` (CODE equals the expected code after DONE, and is 0 while DONE is
       0), bench ``trim_onchip`` (CODE read and programmed on the pins)
   * - S3
     - the trimmed-gain row did not run on the extracted core
     - high
     - diff_core's layout key in ``signoff/alcitrim.toml``, so every row of it simulates the
       extracted core, the trim included
     - every locked row at every corner
   * - DR30
     - ``make demo`` exited 0 when it could not run, and printed nothing for 6 minutes
     - medium
     - the demo builds the layout and its extraction first; the demo and the trim procedure
       exit non-zero with a message on a missing netlist, a failed simulation, a missing trip,
       decision or code; one line a frame while it runs
     - tests/test_demo.py (empty and garbled runs), tests/test_trim.py (trip outside the
       window, a COMP that never changes, a missing DONE, a garbled CODE); one ``make demo``
       from a clean clone, recorded in the README
   * - DR31
     - the supply current could come from a latch's state found by the starting guesses
     - high
     - idd from a power-up, never from the guesses; the start-up bench's logic drivers rise
       with VDDL
     - bench ``idd`` (locked row ``supply_current``); one idd run without the guesses,
       recorded in doc/design-failures.md
   * - DR32
     - offset read as gain error at low current, the plot clipped those points
     - medium
     - offset in pA and gain error given apart, every point shown
     - the datasheet's table and doc/gain_error.png; ``make demo`` prints the zero-input
       reading and the error with and without it
   * - DR33
     - the release did not fit CI's CPU time
     - high
     - comparator bench cut from 48 CPU-minutes to 0.64 of its second cut's time with its
       rows, samples and corners; the bias restart in a bench of its own from the running
       point, so that its planted fault reruns a 61 us run, not a power-up; the offset
       bench's gain frame at looser bounds; the ladder's SEARCH-high sweep at code 31 only;
       decisions end at their reading; the loop bench rebuilds its circuit only where the
       phase or code changes; a CPU budget for each new bench. The last CI took 128.2
       CPU-minutes (about 174 at the speed of the run of 01:36 UTC, an estimate)
     - CI's CPU time (158, 165, 179, 197.5, 195.1 and 128.2 CPU-minutes in the six release
       runs) and each bench's share in doc/design-failures.md, with the figures that moved.
       With the resistive range in the top cell CI is over 180 again (216.3 CPU-minutes at
       12:43 UTC, 2026-12-21): listed in signoff/pending (ci_cpu)
   * - DR34
     - the on-chip path passed a part past the top of the span (2.81 MOhm, +17 %); the
       tester's path failed a good part whose right code is 0
     - high
     - both paths take one more decision where the search ends on code 0 or 63 (code 0 at
       the search's VREFC, code 63 at a VREFC scaled to one step more), fail a part only
       when its gain lies outside the span, and measure the trimmed gain at 100 nA
       afterwards, failing outside +- 2 %; the model's search does the same
     - tests/test_trim.py: both paths on synthetic parts and on the model with the fixed
       part past each end (must fail) and with the right code 0 or 63 (must pass), the end
       check's VREFC and verdicts, the +- 2 % judge in both directions
   * - DR35
     - flops powered up as SEARCHING with no bit under test never reached DONE; SEL taken
       low across a decision ended the search on a wrong code
     - high
     - a SEARCHING state that no search passes through returns to IDLE at the next fall;
       SEL low clears the controller as RESET_N does; the procedure pulses RESET_N first
       (the datasheet's trim steps say so)
     - Icarus bench rtl/tb_states.sv (all 16,384 flop states, COMP at 0 and 1) with own rows
       ``controller_states_settle`` and ``controller_states_done``; tb_trim_sar.sv drops SEL
       across each of the six decisions (locked row ``controller_bench``); the planted
       fault tests/faults/controller_rising_edge.patch; the flow run again
   * - DR36
     - the model's zero-input reading was a hundredth of the transistors' (-0.04 against
       +4.77 uV at tt)
     - medium
     - the model's phase offsets come from the transistor channel's zero-input frame at the
       corner (code 31); its zero-input reading is compared with the transistors' at the
       trimmed code
     - bench ``model``, own row ``model_zero_agreement`` (pA)
   * - DR37
     - the model's noise was taken at 27 C for every temperature; its mismatch draws sat
       around the nominal ladder, not the kit's mismatch instances' mean
     - medium
     - .noise at the corner's temperature for the readings and records, 27 C kept for the
       trim's decision noise; the draws centred on the mismatch instances' mean (fixed part,
       segments, half unit, Cs/C1)
     - bench ``model`` (prints both shifts), locked row ``gain_trimmed_mismatch``
   * - DR38
     - an empty or garbled parameter file trimmed the default model; missing tools gave
       tracebacks; ``benches.demo --help`` started a run; ``--vcm`` left the model's VCM;
       iverilog and vvp came from two places
     - medium
     - the parameter loader stops on a line that is not a name and a number and on a file
       without a parameter; alcitrim/tools.py finds Icarus (both from one folder), ngspice,
       signoff and the kit, each with a one-line message; ``--vcm`` sets the model's VCM;
       the demo takes ``--help``
     - tests/test_trim.py (empty, comment-only, binary and three-field files, a missing
       iverilog, ``--vcm``), tests/test_demo.py (``--help``, PDK_ROOT unset or wrong,
       signoff missing)
   * - DR39
     - the datasheet disagreed with itself and with its run (START's time, frame counts,
       offset typ and min, nonlinearity over the VCM runs, flow slack labels, plots, OUT's
       drop after RST rises, missing ratings and conditions); the trim bench's fast
       zero-input reading (-2.62 pA) stood unexplained against the offset bench's
     - low
     - one figure, one run, one place: the datasheet's text follows the trim script and the
       run it names; the zero-input reading at fast is explained in
       doc/design-failures.md (it moves with the trim code: -2.63 pA at code 44 and 27 C,
       +0.15 pA at code 31)
     - reports/datasheet.py and its template from the final run; tests/test_datasheet.py
   * - DR40
     - comp_hold lost its 1 mV pair in a CPU cut, and the row's text was rewritten to match
     - medium
     - the 1 mV pair is back and the row's text is as before
     - own rows ``comp_hold`` and ``comp_hold_mismatch`` (30 samples at every corner); the
       comparator bench's time in CI, against its budget of 20 CPU-minutes
   * - DR41
     - one fixed amplifier gives gear 7 38 degrees with the class-AB stage's output
       resistance
     - high
     - compensation switched with the gear: HS on gears 1 to 4 (about 6 MHz, Cf 3.3, 5.6, 10,
       22 pF), gears 5 to 7 at 50 to 70 kHz under their input poles; gear 4 on the fast side,
       because its input pole (45 kHz) lies under the slow crossover
     - bench ``tia_loop`` (each gear, C_IN of RANGE > 0), own row ``resistive_phase_margin``
       at tt; at every corner once the resistive range's rows run there (signoff/pending)
   * - DR42
     - 1 mA did not fit at slow with gears of 1 V full scale
     - high
     - Rf(k) = 850 kOhm / sqrt(10)^(k-1) (0.85 V full scale), OVR at 1.00 V under VCM, force
       switch drop at most 0.1 V at 1.3 mA
     - benches ``gears`` (own row ``gears_force_drop``), ``rrange`` (own rows
       ``rrange_ovr_full_scale``, ``rrange_ovr_missed``) and ``tia_drive`` at tt; at every
       corner and VCM 1.60 V once the resistive range's rows run there
   * - DR43
     - RANGE taken at the edge where it may change could be read as 000 for a frame
     - high
     - RANGE changes only between 10 and 90 us of a frame; a register at VDD takes it at
       RST's rise and comes up at 0; decode and enables see only the register
     - bench ``range_reg`` (power-up with RANGE = 7, changes at 10 and 90 us of a frame),
       own rows ``range_register_decode`` and ``range_register_overlap``; ``switchover``
   * - DR44
     - gear ratios meet the wiring: 1 Ohm is 0.1 % of gear 7
     - medium
     - Kelvin at both ends: tia and rbuf sense S, the gears' summing node, and rbuf reads
       G(k) through a sense switch that carries no current; gears of one unit strip
     - bench ``gears`` (ratios and nonlinearity at strip level), own rows
       ``gears_nonlinearity`` and ``rrange_gain``; the ratios' mismatch once a row holds it
       (signoff/pending); the layout, when drawn
   * - DR45
     - OVR set from a slow detector or a settling gear; the resistive range's benches cost
       more CPU than CI has
     - medium
     - the latch held clear for 10 us after RST rises; rrange and tia_loop on a deck of the
       new cells, the whole channel only for three changes; gears as one rppd a string in
       the channel. Found on the way: 1 mA stepped into range 0 drags V1 above VCM, away
       from the floor that the detector watched, so ovr watches V1's high side too. Not
       fixed: OVR set in the zero-input frame after twice full scale on gears 6 and 7, and
       the benches' CPU time (12.6 CPU-minutes at tt against 5), both in signoff/pending
     - benches ``ovr`` (own row ``ovr_clear``), ``rrange`` (``rrange_ovr_full_scale``,
       ``rrange_ovr_in_range``, ``rrange_ovr_missed``), ``switchover`` (``switch_ovr``),
       ``steps`` (``steps_right_gear_1m``), ``overrange`` (``range0_ovr_missed``); at every
       corner once the resistive range's rows run there; CI's CPU time in doc/design-failures.md
   * - DR46
     - the ratings said no bench drove the macro past its conditions; steps lifts IN above VDD
     - medium
     - ratings and pin tables: IN held within the supplies outside the macro
     - bench ``steps`` (IN's excursion, printed)

