..
   ------------------------------------------------------------------------------
   design_review.rst   review findings on the plan and their cover
   ------------------------------------------------------------------------------

=====================
ZINAP design review
=====================

The plan was reviewed twice before and during design by reviewers who saw
only the specification and the plan. Each finding below is a failing case
worked by hand from the kit's process figures, with its severity, the fix taken
(or the reason for none) and the bench or run that covers it. Results are from
schematic simulations in the ``signoff run signoff/zinap.toml`` named in
section 3, unless a row names another run.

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
     - A 75 nA sink (trim_half) is on during the search only.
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
     - The x1/4 fault aims at program_tt; the trim samples simulate only the blocks a compare needs.
     - Fault check (the x1/4 patch fails program_tt, caught); CI wall time in section 4.


2. Second review
================

Three cases came from a second reading of the plan and the specification.
They are kept as rows or benches of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with result
   * - 10
     - Compares drive the bus to a rail, where one half of every held register's write switches sees Vgs = 0. Register A, written from +10 uA, moved 212 nA (2.1 %FS) at ff_hot while E, also at +10 uA, was compared 25 times.
     - Misses droop
     - A bus clamp around park in compare cycles, from weak-inversion replicas (design note 1.10). A park switch in the clamp block ties the bus to park when no memory, input or compare is on it (design note 1.13).
     - Own rows droop_under_compares (0.159 %FS, 2.1 %FS before the clamp) and idle_park (bus within 10 mV of park after an idle cycle).
   * - 11
     - The multiplier copies are separate devices that must match its memory to 0.27 %, and only nominal devices ran the program.
     - Misses program over mismatch
     - Units of 96 um2 (NMOS) and 52 um2 (PMOS) at the register's gm/ID, with their own vref replica (design notes 1.12 and 1.16).
     - Own row program_mismatch, ten samples at +-10 uA (1.62 %FS worst of 20 values, met), and own row multiplier_copy_sigma (65.9 nA over 10 samples at tt, met).
   * - 12
     - The comparator read memories at the inverter's trip point instead of vref, an offset that moves with supply and with the number of memories selected.
     - Misses the trimmed offset
     - Fixed in the design: the inverter is coupled through a capacitor and the bus is reset to park (vref) during auto-zero.
     - Row comparator_offset_trimmed (60 nA worst of 30 samples) and own row trim_over_supply, the code found at 1.20 V kept at 1.08 V and 1.32 V with one and two zero-written registers selected (90 nA worst of 30 samples at tt, met; at the crossed corner fs_cold_low with nominal devices 105 to 107.5 nA, missed and listed in signoff/pending).


3. Review of the revised plan
=============================

One reviewer read the revised plan with the landed netlists and benches and
worked five cases by hand. The table below holds them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with result
   * - 13
     - The noise bench read gm and the hold capacitance from device parameters and pinned hold nodes by their schematic paths, so its run was voided once the register file was extracted.
     - Blocks a met row
     - gm_f comes from the bus conductance at low frequency and the loop capacitance from gm_f x tau_B. The held gates must still be pinned, because an operating point holds no sampled charge, so they are reached by the extraction's flat net names (design note 3.4).
     - Row noise on the extracted register file (23.0 to 28.6 nA over the three corners, worst at ff_hot, met).
   * - 14
     - The resized multiplier's PMOS units could not reach their gm/ID while their gates sampled the register's vref replica, and the budget left out the mobility term and the width spread.
     - Misses program over mismatch
     - M's PMOS units have their own replica (vref_m) at their own length, and the budget in design note 1.16 carries both mismatch terms and the width spread (64 nA predicted at +10 uA).
     - Own rows multiplier_copy_sigma (65.9 nA over 10 samples at tt, met) and program_mismatch (1.62 %FS worst of 20 values, met).
   * - 15
     - NMOS units in strong inversion put Mc and its cascode in triode at ss_cold, and a larger gate adds tunnelling over a two-cycle hold.
     - Misses program at ss_cold
     - Units at gm/ID 7 with 12 um cascodes. At ss_cold and IN = +10 uA the margins at the end of phase B are 72 mV (unit) and 48 mV (cascode), 2 mV under the 50 mV budget, and M's stored current moves by +19 to -38 nA over 400 ns at ff_hot (design notes 1.16 and 1.18).
     - Row program at ss_cold and ff_hot (0.83 %FS worst, at ff_hot and IN = -10 uA, met).
   * - 16
     - A model with one shared offset cannot follow M's own offset, which reaches C with weight 3/4, and a noise term left in against noiseless transients adds 55 nA.
     - Misses model_agreement
     - Offsets fitted for each kind of memory and each output of M, and no noise term against the transistors.
     - Row model_agreement on the model bench (0.261 %FS worst, at tt and IN = -10 uA, met at the three corners), and the model test in which +100 nA of M offset moves C by 75 nA.
   * - 17
     - The extracted register file, ten program samples, the model bench and more faults add at least 80 CPU-minutes to CI.
     - Wastes margin
     - The layout fault aims at LVS and the logic fault at the Icarus testbench. The model fault must aim at the model's own row, so the model bench runs its five decks side by side, and the two configurations run together.
     - CI wall time in the README (33 minutes on 8 cores, over the 30-minute aim, against 50 minutes before the model and the trim logic were added).


4. Runs
=======

Unless a row says otherwise, results are from ``make test`` on a clean clone
of commit e5781b3 on 2026-12-20 (``.ci/run``, 33 minutes on 8 cores). It ran
``signoff run signoff/regfile.toml`` and ``signoff run signoff/zinap.toml``,
and both ended in SIGNOFF PASS. Every bench that contains the register file simulated its
extraction (capacitance only), and every other block its schematic with
estimated wire loads. The figures quoted before a fix (212 nA of droop under
compares, 30.7 nA of noise, 8.39 %FS and 7.42 %FS over mismatch) come from
earlier whole runs of the schematic on 2026-12-19.
