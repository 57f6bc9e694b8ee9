alcitrim design review
======================

alcitrim is an integrator cascaded with a differentiator, read as the difference of two samples
a frame and trimmed by a six-step search of its ladder; every fault below was found in that
design by reviews that worked concrete cases through it, first by reading the architecture
(DR1 to DR10), then on the first cut on transistors (DR11 to DR24), on the revised architecture
for the layout and the locks (DR25 to DR29, S1 to S3) and on the drawn core (DR30 to DR33).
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
       runs) and each bench's share in doc/design-failures.md, with the figures that moved
