..
   ------------------------------------------------------------------------------
   design_review.rst   review findings on the plan and their cover
   ------------------------------------------------------------------------------

=====================
ZINAP design review
=====================

The plan was reviewed four times, before and during design, by reviewers who
saw only the specification and the plan. Each finding below is a failing case
worked by hand from the kit's process figures, with its severity, the fix taken
(or the reason for none) and the bench or run that covers it. Results are from
schematic simulations in the ``signoff run signoff/zinap.toml`` named in
section 6, unless a row names another run.

1. First review
===============

Nine findings came from the first review, and the table below holds them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with result
   * - 1
     - The x1/2 and x1/4 copies took their PMOS from the bias line, so they copied the coarse memory without its phase-B correction: 20 to 38 %FS into B and C.
     - Blocks the function
     - The copies are 4:2:1 units of both memories, on both hold gates.
     - Rows multiplier_ratio (worst 22.7 nA at ff_hot) and program_tt, program (0.41 %FS; 0.83 %FS at ff_hot).
   * - 2
     - A deselected drain had no defined voltage, so hold switches lost their reverse bias (6.8 %FS of droop at ff_hot) and M's coarse gate was kicked on reselection.
     - Misses droop and program
     - Every memory drain, and every multiplier copy, parks on a line held at vref by class-AB followers.
     - Row droop (0.145 %FS at ff_hot); the droop bench prints every off write switch's Vgs at 2.5 us (NMOS halves -0.38 V or lower, PMOS gates 0.47 V or more above their terminals at ff_hot).
   * - 3
     - A compare started from whatever the bus held, so back-to-back compares integrated a running sum and the threshold moved 0.6 uA over supply.
     - Blocks conditional code and trim
     - The inverter is coupled through a capacitor and auto-zeroed during pha while the bus is reset to park, with the DAC and the compared memories connected.
     - Rows comparator_stability (91.4 degrees or more), compare_signs (0 wrong signs at every corner) and comparator_offset_trimmed (60 nA worst of 30 samples).
   * - 4
     - A sign-only search with code 8 as zero truncates, leaving up to one LSB (150 nA).
     - Misses the trimmed offset
     - A half-LSB sink (trim_half) is on during the search only.
     - Row comparator_offset_trimmed over 30 samples (60 nA worst of 30 samples). The SystemVerilog search and its cases are not built yet.
   * - 5
     - Output conductance was in no error line: 0.55 uA per transfer at 11 uS uncascoded.
     - Misses transfer and program
     - Write switches tap the bus side of the select switch, both memories are cascoded, S_IO is 286 ohm at ss_cold (scratch switch deck), multiplier selects scale with branch weight.
     - Row transfer_sd_error (0.121 %FS worst, at ss_cold); the transfer bench prints the end-of-phase-B bus at +-10 uA. A register reads 0.52 to 0.95 uS from the bus (one-register scratch bench, three corners, not committed).
   * - 6
     - Droop left out gate tunnelling: 135 pA on a 14 um2 gate at ff_hot, 5.7 %FS.
     - Misses droop
     - A 2 um2 coarse gate in strong inversion with 1.0 pF of MIM.
     - Row droop (0.145 %FS at ff_hot).
   * - 7
     - The noise and settling lines contradicted each other (22 to 38 nA against 30 nA).
     - Misses noise
     - tau_B set near 11 to 13 ns, phase B of 115 ns. The fine MIM was later raised to 2.05 pF (design note 1.11).
     - Row noise (28.6 nA worst, at ff_hot); the noise bench prints tau_B.
   * - 8
     - Minimum-length switches are off at ss_cold near 0.45 to 0.65 V.
     - Blocks the function at ss_cold
     - Switches at L 0.3 um (19 kohm um for the NMOS at ss_cold against 192 kohm um at L 0.13 um).
     - Rows transfer_sd_error and pattern at ss_cold (0.121 %FS and 0.54 %FS at ss_cold).
   * - 9
     - CPU time near the 30-minute aim, and the x1/4 fault caught by no short bench.
     - Wastes margin
     - The x1/4 fault aimed first at program_tt and now at multiplier_ratio, a far shorter row (design note 10.3); the trim samples simulate only the blocks a compare needs.
     - Fault check (the x1/4 patch fails multiplier_ratio at the three corners, caught); CI time in section 6.


2. Cases from the first landing
===============================

Three cases came from a second reading of the plan and the specification
after the first landing, and a fourth from a run of the element from a supply
ramp. They are kept as rows or benches of the project's own configuration and
numbered apart from the review findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with result
   * - C1
     - Compares drive the bus to a rail, where one half of every held register's write switches sees Vgs = 0. Register A, written from +10 uA, moved 212 nA (2.1 %FS) at ff_hot while E, also at +10 uA, was compared 25 times.
     - Misses droop
     - A bus clamp around park in compare cycles, from weak-inversion replicas (design note 1.10). A park switch in the clamp block ties the bus to park when no memory, input or compare is on it (design note 1.13).
     - Own rows droop_under_compares (0.159 %FS, 2.1 %FS before the clamp) and idle_park (bus within 10 mV of park after an idle cycle).
   * - C2
     - The multiplier copies are separate devices that must match its memory to 0.27 %, and only nominal devices ran the program.
     - Misses program over mismatch
     - Units of 96 um2 (NMOS) and 52 um2 (PMOS) at the register's gm/ID, with their own vref replica (design notes 1.12 and 1.16).
     - Own row program_mismatch, ten samples at +-10 uA (1.62 %FS worst of 20 values, met), and own row multiplier_copy_sigma (65.9 nA over 10 samples at tt, met).
   * - C3
     - The comparator read memories at the inverter's trip point instead of vref, an offset that moves with supply and with the number of memories selected.
     - Misses the trimmed offset
     - Fixed in the design: the inverter is coupled through a capacitor and the bus is reset to park (vref) during auto-zero.
     - Row comparator_offset_trimmed (60 nA worst of 30 samples) and own row trim_over_supply, the code found at 1.20 V kept at 1.08 V and 1.32 V with one and two zero-written registers selected (90 nA worst of 30 samples at tt, met; at the crossed corner fs_cold_low with nominal devices 105 to 107.5 nA, missed and listed in signoff/pending).
   * - C4
     - After a supply ramp every fine gate sits at vdd, and one clear word left each memory without J (program 37 %FS at ss_cold).
     - Blocks the function
     - vref buffered for the fine references; the reset holds the clear word in phase A for 1 us (design notes, 13).
     - Own rows program_power_up (0.495 %FS worst) and transfer_power_up (0.061 %FS worst), met in the clean-clone run of 84f5efe, with fine_reference_stability (69.0 degrees).


3. Second review
================

One reviewer read the revised plan with the landed netlists and benches and
worked five cases by hand (findings 10 to 14). The table below holds them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with result
   * - 10
     - The noise bench read gm and the hold capacitance from device parameters and pinned hold nodes by their schematic paths, so its run was voided once the register file was extracted.
     - Blocks a met row
     - gm_f comes from the bus conductance at low frequency and the loop capacitance from gm_f x tau_B. The held gates must still be pinned, because an operating point holds no sampled charge, so they are reached by the extraction's flat net names (design note 3.4).
     - Row noise on the extracted register file (23.0 to 28.6 nA over the three corners, worst at ff_hot, met).
   * - 11
     - The resized multiplier's PMOS units could not reach their gm/ID while their gates sampled the register's vref replica, and the budget left out the mobility term and the width spread.
     - Misses program over mismatch
     - M's PMOS units have their own replica (vref_m) at their own length, and the budget in design note 1.16 carries both mismatch terms and the width spread (64 nA predicted at +10 uA).
     - Own rows multiplier_copy_sigma (65.9 nA over 10 samples at tt, met) and program_mismatch (1.62 %FS worst of 20 values, met).
   * - 12
     - NMOS units in strong inversion put Mc and its cascode in triode at ss_cold, and a larger gate adds tunnelling over a two-cycle hold.
     - Misses program at ss_cold
     - Units at gm/ID 7 with 12 um cascodes. At ss_cold and IN = +10 uA the margins at the end of phase B are 72 mV (unit) and 48 mV (cascode), 2 mV under the 50 mV budget, and M's stored current moves by +19 to -38 nA over 400 ns at ff_hot (design notes 1.16 and 1.18).
     - Row program at ss_cold and ff_hot (0.83 %FS worst, at ff_hot and IN = -10 uA, met).
   * - 13
     - A model with one shared offset cannot follow M's own offset, which reaches C with weight 3/4, and a noise term left in against noiseless transients adds 55 nA.
     - Misses model_agreement
     - Offsets fitted for each kind of memory and each output of M, and no noise term against the transistors.
     - Row model_agreement on the model bench (0.261 %FS worst, at tt and IN = -10 uA, met at the three corners), and the model test in which +100 nA of M offset moves C by 75 nA.
   * - 14
     - The extracted register file, ten program samples, the model bench and more faults add at least 80 CPU-minutes to CI.
     - Wastes margin
     - The layout fault aims at LVS and the logic fault at the Icarus testbench. The model fault must aim at the model's own row, so the model bench runs its five decks side by side, and the two configurations run together.
     - CI wall time in the README (33 minutes on 8 cores, over the 30-minute aim, against 50 minutes before the model and the trim logic were added).


4. Third review
===============

The landed design was read and run at the three corners on the extracted
register file (findings 15 to 21), and the revised plan for the bias lines,
the park, the trim rows, the 10 MHz mode and the 4x4 array was then read by
one reviewer who had no part in it (findings 22 to 26). The table below holds
them. Findings 22 to 26 concern the 4x4 array, which is not built yet, so
their tests come with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with result
   * - 15
     - vcn, a 1.5 uA diode on 0.2 pF shared by every cascode, was kicked 20 to 73 mV by each bus transition and recovered over 65 to 150 ns. A held read moves 10 to 12 nA per mV of vcn, so A read after M's write moved 12 nA at tt and 22 nA at ss_cold, and the model booked that settling as droop.
     - Misses a budget, corrupts the model
     - vcn and vcp from their own branches of ibias at nine and four times the first diode current, none fed from the DAC's 150 nA line (design note 7.1). The model's droop is fitted from an idle hold (design note 6.1).
     - Own row hold_under_activity, 6.76 nA worst (ff_hot, limit 10 nA), against 9 to 22 nA before. Model rows model_agreement 0.415 %FS worst (ff_hot) and model_program 0.573 %FS, with the droop rates from the idle hold.
   * - 16
     - park followed the parked data: 133 mV above vref at ff_hot with every memory at +10 uA, which took 0.13 V of reverse bias off the hold switches' PMOS halves. The droop bench's two held signs cancelled that load.
     - Misses a budget
     - An error amplifier on vref drives the class-AB followers (design note 7.2), with its own stability row. The droop bench also runs with every memory at the held sign (design note 7.5).
     - Own rows park_load (8.78 mV worst, ff_hot, limit 10 mV) and park_stability (65.4 degrees worst, ff_hot). Row droop 0.147 %FS at ff_hot, the same-sign runs within 0.1 nA of the mixed one in design note 7.5.
   * - 17
     - The trim rows ran on a reduced bench with 0.8 pF wired onto the bus and no multiplier, which read the untrimmed offset -17.5 nA where zinap_core read +7.8 nA, and each decision came from a compare after a shortened clear.
     - A met row not measured on the product
     - The trim bench runs an element with every block, wire load and bus load of zinap_core and a decoder cut down to its words, and takes every decision from a compare that follows a full cycle (design notes 8 and 8.1).
     - One recorded run against zinap_core at tt: every case within 2.5 nA with nominal devices (design note 8.9). Rows comparator_offset_trimmed, comparator_offset_untrimmed and trim_over_supply over 30 samples: offset after trim 57.5 nA worst, offset before trim -72 to +79 nA (3 sigma about the mean), trim over supply 112.5 nA with 7 of the 30 samples over 100 nA, missed and listed in signoff/pending.
   * - 18
     - M's phase B did not settle at 10 MHz: closing M's fine write switch on a bus at the writer's coarse gate voltage kicked M by 8.7 uA at ff_hot, and 57 ns of phase B left -319 nA (program_10mhz 3.22 %FS).
     - Misses the 10 MHz stretch row
     - The decoder parks the bus in the phase gap of every write, released ahead of the delayed write drives (design note 9.1), and the 10 MHz mode writes M for two cycles (design note 9.2).
     - Stretch row program_10mhz 1.02 %FS worst (ff_hot, IN = +10 uA), met at all 27 values. The 5 MHz rows program and program_tt 0.293 %FS worst (ff_hot, IN = +10 uA).
   * - 19
     - Register A's fine plate faced B's coarse plate with 1.74 fF (about 23 nA for a full-scale write of B), and wb_n coupled 131 aF against 31 aF from wb onto gf.
     - Misses a budget
     - A TopMetal1 shield on vdd between each fine plate and the next coarse plate, and wb and wb_n placed to match on gf (design note 7.4). The register file grows to 15,834 um2.
     - Own row neighbour_write 0.810 nA worst (ff_hot, limit 5 nA). Extraction: no coupling listed from B's coarse plate, 110 aF from wb and 116 aF from wb_n.
   * - 20
     - The benches' ammeter and the input's return copied the internal vref through ideal sources, so io never left vref, and the datasheet gave io no range.
     - States less than a user needs
     - The ammeter and the input's return are fixed sources at vref's operating point (design note 9.3), and the datasheet states the io range.
     - Own row io_range 0.353 %FS worst (ff_hot, IN = -10 uA, ammeter -20 mV).
   * - 21
     - The pending list left out the multiplier bench's operating point by the transient fallback and the untraced move of A under M activity, and named an unshown cause for the crossed-corner trim item. M had no stated hold, and the model booked M's droop as gain error.
     - Records
     - Both items are listed or closed in signoff/pending with the cause a run shows. M's longest hold at each corner is in the datasheet, and the model carries M's own droop rate.
     - signoff/pending as printed by CI. M's hold 0.72, 1.47 and 0.47 us at tt, ss_cold and ff_hot in the run of bbbb9d1 (section 6); 0.73, 1.47 and 0.47 us in that of b0a869c (datasheet, section 7).
   * - 22
     - A NEWS read on the register cell as drawn joins F's drain to two buses, because select and park share one drive pair.
     - Blocks the function (array)
     - A seventh register N with its own drain, park drive and four NEWS switches, and no word that sets s_news or w_news with an rd bit.
     - Not built yet (zinap_array4x4 in signoff/pending).
   * - 23
     - The array trim's keep rule was inverted against the element's search, so every element would end at code 0 or 15.
     - Blocks the function (array)
     - The bit is cleared where the current flows into the bus, as in zinap_trim_sar.
     - Not built yet (zinap_array4x4 in signoff/pending).
   * - 24
     - In a column read-out the unselected rows switch a read register onto a bus that nothing holds, which slews to a rail in 25 ns, and a standby without a keeper lets every drain float near vss.
     - Blocks the read-out and standby rows (array)
     - Local idle where sio is set and rsel is low, and a standby keeper at vref.
     - Not built yet (zinap_array4x4 in signoff/pending).
   * - 25
     - Shared, decoupled bias lines across the array are kicked 20 to 73 mV in all 16 elements at once by a flat image.
     - Misses a budget in every element (array)
     - One bias block an element on its own ibias branch.
     - Not built yet (zinap_array4x4 in signoff/pending).
   * - 26
     - The array benches as first planned cost about 125 CPU-minutes, and the landed CI 221 to 239, over a two-core CI run's 120 minutes.
     - Misses the CPU budget and the CI limit
     - reltol 1e-3 in both configurations, checked against every figure it moves at the three corners (design note 8.7), with the trim bench kept at 1e-4. The array benches are priced in element-cycles when they are built.
     - CPU-minutes of the CI by bench in the README, 392 CPU-minutes in the run of bbbb9d1 (section 6), over the 180, listed in signoff/pending.


5. Fourth review
================

The landed element was run from a clean clone and read at the three corners
after the bias, park and trim repairs (findings 27 to 31), and one reviewer
who had no part in the revision then recomputed the revised budget lines by
hand (findings 32 to 36). The table below holds them, with the runs that
now cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with result
   * - 27
     - CI took 363 to 392 CPU-minutes in a clean-clone run, against 180 for a two-core machine's 120 minutes. 91 % of a run is device evaluation, the bench's controller is 80 of its devices, and three faults reran long benches.
     - Misses the CI limit on a two-core machine
     - Every bench priced in one table (design note 10.1). The ICW and phases reach the decoder through 1 kohm from 1 ns edges, trap, KLU and 20 ns step limits where each bench's figures allow, every change checked at the three corners (design note 10.2). The x1/4 fault aims at multiplier_ratio, and the multiplier bench costs a tenth of its former CPU (design notes 10.3 and 11.2). The trim bench runs trap with trtol 14 (design note 12.6).
     - 188 CPU-minutes of the CI in the run of section 6 (392 before), with each bench's share in the README. It is over the 180, so ci_cpu stays in signoff/pending with the attempts of design note 10.7.
   * - 28
     - multiplier_copy_sigma read 70.39 nA over ten samples, with a predicted 64 nA within a ten-sample sigma's scatter.
     - A met row misses
     - The sigma was measured over 30 samples on two seeds (59.7 and 45.3 nA, 53.0 nA pooled). Larger units cost M's settling, so the row's sample count rose to 100 with the units kept (design notes 11.3 and 11.4).
     - Own row multiplier_copy_sigma, 54.9 nA over 100 samples at tt (limit 70 nA).
   * - 29
     - trim_over_supply read 112.5 nA: each zero-written register in a compare moved the flip by -35 to -45 nA at 1.08 V.
     - A met row misses
     - The trace puts the cause in the fine write switch's charge, whose halves balance only near vref at 1.20 V; the bus voltage and the output conductance add 2 to 4 nA. The switch's halves are 1 um, and the layout follows (design notes 12.1 to 12.3).
     - Own row trim_over_supply, 92.5 nA worst of 30 samples at tt (limit 100 nA); 72.5 nA at fs_cold_low with nominal devices (design note 12.3).
   * - 30
     - Four trim samples and once the multiplier bench reached their operating point only by ngspice's transient fallback.
     - A result rests on an undefined start
     - The trim bench starts every transient with the comparator in auto-zero, and the multiplier bench in the clear's phase A (design notes 12.5 and 11.1).
     - No log of the run of section 6 holds a transient fallback, and every operating point of the trim bench's 30 samples converged by gmin stepping.
   * - 31
     - The datasheet's curves predated the repairs, make figures failed on the droop deck, and targets were given as another document's.
     - Records
     - make figures draws from the whole signoff run's logs where they are present and starts the droop plot at the deck's hold. Targets are stated in the datasheet's own terms.
     - Datasheet section 5, drawn from the run of section 6.
   * - 32
     - A register's zero error of 45 nA leaves no room beside the comparator's 100 nA, so two registers at 1.08 V read 147.5 nA on paper.
     - Misses a budget
     - At most 20 nA a register, or one memory a compare. The halved fine write switch takes the shift to about -25 nA at 1.08 V and tt and -35 to -45 nA at fs_cold_low, and the one-memory compare is not built (design note 12.3).
     - trim_over_supply met (finding 29). The 20 nA budget is missed after three attempts and stands in signoff/pending as register_zero_error.
   * - 33
     - A predicted copy sigma of 48 nA needs 1.78 times the unit area, which slows M's phase B past 22 ns at ss_cold and phase A past the fine memory's range.
     - Misses a budget
     - Measured first: the PMOS term is about 39 nA and the NMOS term 26 to 32 nA. Twice the PMOS area gave 53.4 nA with phase B at 22 to 24 ns at ss_cold, so the units were kept and the row runs 100 samples (design note 11.4).
     - M's phase-B time constant 12.1 to 15.8 ns over the three corners. Phase A leaves 2.07 uA at ss_cold against 2 uA and M holds +10 uA for 0.14 us at ff_hot against two cycles, both in signoff/pending (design note 11.5).
   * - 34
     - The element's 120 CPU-minutes cannot come from the measured levers alone, and the trim bench alone cost about 81 CPU-minutes.
     - Misses a budget
     - Priced table first (design note 10.1), then the levers, the faults' targets and the trim bench's set-up (design notes 10.2, 10.3 and 12.6).
     - The CPU table of the README from the run of section 6 (finding 27).
   * - 35
     - The array's 60 CPU-minutes are missed on the plan's own prices.
     - Misses a budget (array)
     - The element's levers are priced on the program deck at about 6 CPU-seconds an element-cycle with trap and without the bench controller (design note 10.1).
     - Not built yet (zinap_array4x4 in signoff/pending).
   * - 36
     - The program budget had no random line, so a ten-sample program passed on about 35 % of seeds with the other lines at budget.
     - Misses a budget on paper
     - Nominal error plus 3 sigma over 30 samples within 250 nA.
     - Program over 30 samples at tt: 131.0 nA at IN = -10 uA and 130.9 nA at +10 uA (design note 11.6). Own row program_mismatch 1.24 %FS worst.


6. Runs
=======

Unless a row says otherwise, the results of findings 1 to 14 and of cases C1
to C3 are from ``make test`` on a clean clone of commit e5781b3 on 2026-12-20
(``.ci/run``, 33 minutes on 8 cores). It ran
``signoff run signoff/regfile.toml`` and ``signoff run signoff/zinap.toml``,
and both ended in SIGNOFF PASS. Every bench that contains the register file simulated its
extraction (capacitance only), and every other block its schematic with
estimated wire loads. The figures quoted before a fix (212 nA of droop under
compares, 30.7 nA of noise, 8.39 %FS and 7.42 %FS over mismatch) come from
earlier whole runs of the schematic on 2026-12-19.

The results of findings 15 to 26 are from ``make test`` on a clean clone of
commit bbbb9d1 on 2026-12-20 (``.ci/run``, 59 minutes on 8 cores and
392 CPU-minutes), in which signoff/regfile.toml ended in SIGNOFF PASS and
signoff/zinap.toml in SIGNOFF OPEN, with the two missed own rows on the
pending list.

The results of findings 27 to 36 are from ``make test`` on a clean clone of
commit b0a869c on 2026-12-21 (``.ci/run``, 26.5 minutes on 8 cores and
188 CPU-minutes), in which signoff/regfile.toml and signoff/zinap.toml both
ended in SIGNOFF PASS with every row met, unless a row names a design note.
