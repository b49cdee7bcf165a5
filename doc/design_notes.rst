..
   ------------------------------------------------------------------------------
   design_notes.rst   design failures met, with cause and fix
   ------------------------------------------------------------------------------

=========================
ZINAP design notes
=========================

Each note records a failure met while the circuits and benches were designed,
its cause and its fix. Figures are from schematic simulations at the corner
named, run with ``signoff sim`` or with plain ngspice on the kit's models. A
figure from a scratch deck that is not in the project says so.

1. Circuits
===========

1.1 Fine write switch charge
----------------------------

The first register read back -136 nA at tt for every input. The fine write
switch had an NMOS of 2 um and a PMOS of 1 um, and its charge is the one error
that phase B does not correct. Equal halves (2 um each) bring the constant
error to -12 nA at tt. What is left moves with the corner (-50 nA at ss_cold,
+77 nA at ff_hot in a one-register scratch deck), and it is signal-independent, so
the example program cancels most of it.

1.2 Cascode margins in phase A
------------------------------

One vcn cannot give every NMOS device 50 mV of saturation margin in phase A,
because the drain sits at Vgs(Mc), which runs from about 0.44 V at 10 uA to
0.57 V at 30 uA. The best split found leaves the NMOS cascode 16 mV at
ss_cold for IN = -10 uA and in triode at tt and ff_hot. Phase A only has to
land within the fine memory's range, and every phase-B and read margin at
ss_cold is 53 mV or more, so the sizes were kept (Mcn W 16 um, L 0.3 um).

1.3 Wide single-finger devices
------------------------------

An NMOS of W 20 um and L 1 um in one finger carried 84 uA where ten 2 um
fingers at the same bias carried 46 uA, so the first park follower sat three
times off its level shift. Every ratio in the bias block is now a count of
identical fingers.

1.4 Mirror outputs high from channel-length modulation
------------------------------------------------------

The NMOS mirror outputs of the bias block read 12 to 14 % high, because their
drains sit at 0.6 to 0.75 V against 0.3 V on the reference. The vref and DAC
sinks now have cascodes on vcn. The same cause made each trim DAC sink unit
carry 183 nA against 153 nA in the bias diode, so code 8 gave -257 nA instead
of zero. The DAC sink has its own cascode, and code 8 now gives -25 nA at tt.

1.5 Park pull-down at ss_cold
-----------------------------

The gate of the PMOS pull-down follower sat only 50 to 60 mV above ground at
ss_cold (vref 0.49 V less a Vsg). The level-shift PMOS has its body on its
source, and the gate's sink is a weak-inversion copy of the DAC diode.

1.6 Output conductance at ff_hot
--------------------------------

A register read 1.25 uS from the bus at ff_hot for IN = -10 uA, because the
PMOS cascode left saturation. The vcp diode was widened from 0.4 um to 0.5 um,
which lifts vcp by about 40 mV and brings the worst case to 0.95 uS.

1.7 Multiplier units and J
--------------------------

Scaling both multiplier memories by two in W and L halved their mismatch but
left the fine memory at about 10 uA at ss_cold, because J is set by the vref
replica drawn at L 0.5 um. Only the coarse units are scaled (W 1 um, L 2 um),
since their current is set by the bus. The x1/2 + x1/4 copy then holds
0.75 x1 within 5 nA at every corner with nominal devices, but misses by 76 to
441 nA over five mismatch samples at tt. This is listed as an open item.

1.8 Unwritten memories load the park line
-----------------------------------------

At power-up an unwritten coarse gate settles near 0.07 V in the operating
point, so Mc is off and each fine memory pushes its 20 uA into park. With six
registers and M unwritten, park rose to 0.89 V against 0.66 V for vref. Every
bench now starts with a clear cycle, in which all seven memories write
together from an empty bus and each stores zero, as a controller does after
reset.

1.9 Operating point with floating hold nodes
--------------------------------------------

The operating point of the whole core failed (gmin and source stepping, then
the transient operating point) once several registers were in phase A. The
hold nodes of the other memories connect only through off switches and gate
tunnelling, about 1e-12 S, and Newton steps drove them far enough to give NaN
in the device model. ``rshunt=1e12`` in the simulator options converges it in
seconds. It leaks 0.5 pA from a hold node at 0.5 V, which moves a held current
by well under 1 nA over 5 us.

1.10 Bus at a rail during compares
----------------------------------

During a compare the bus integrates the net current from park, and a
full-scale current takes it to a rail within about 50 ns. The write switches
of every held register are tapped on the bus side of its select switch, so one
half of each then sees a Vgs of zero. Register A, written from +10 uA, moved
by 212 nA (2.1 %FS against 1 %FS) while register E, also written from +10 uA,
was compared 25 times (5 us at ff_hot, droop_compare bench). The bus clamp
(zinap_bus_clamp) copies two weak-inversion replica diodes whose sources sit
on park, at a fifteenth of their width-to-length ratio. In a scratch DC sweep
it carries about 6 nA net at park, which the trim removes with the rest of the
offset, and holds 10 uA within 0.25 to 0.35 V of park at every corner. With it
the worse of the two held registers (B, written from -10 uA) moved by 21 nA
(0.21 %FS). The clamps are enabled only in compare cycles, because in phase A
the bus sits up to 0.2 V below vref by design.

1.11 Sampled noise at ff_hot
----------------------------

The noise bench gave 30.7 nA at ff_hot with a 1.63 pF fine hold capacitor
(limit 30 nA). Most of it is the channel noise of the fine write switch,
raised by the light damping of the phase-B loop. Doubling that switch's width
changed nothing (30.6 nA). A fine MIM of 37 um x 37 um (2.05 pF) lengthens
tau_B to 11.6 ns at ff_hot (12.3 ns at tt, 13.3 ns at ss_cold) and gives
28.7 nA. The multiplier's fine capacitor follows the register's.

1.12 Multiplier offset from the fine write switch
-------------------------------------------------

The multiplier's x1 read was 145 nA off, against about 15 nA for a register,
because its fine write switch had a PMOS of half the NMOS width. With equal
halves it reads 18 nA off, and the example program at tt drops from 1.2 %FS
to 0.25 %FS. This is the first recorded attempt on the program's mismatch
row, which went from 8.39 %FS to 7.42 %FS at its worst sample: the copy
mismatch of the x1/2 and x1/4 branches still dominates (76 to 441 nA over five
samples in the multiplier bench).

2. Benches
==========

2.1 Comparator loop break
-------------------------

The auto-zero loop cannot be broken in series at the cell's inner nets from a
deck. The comparator bench injects an AC current at each inverter's input and
output in two runs and takes the return ratio of each inverter's
low-frequency gm from the resulting two-port. A first version removed the
whole Y21 - Y12 at every frequency and reported 461 degrees at ss_cold,
because the long devices' transcapacitances went with gm. The bench checks
its arithmetic on two ideal loops of known margin (90.52 and 70.88 degrees)
and reports zero if either is off by more than 1 degree.

2.2 Trim bisection against the source resistance
------------------------------------------------

The search and the bisection disagreed while the input source's 100 Mohm
returned to ground, because the operating-point bus voltage then depended on
the test current. The source now returns to vref and steps on at 0 to 1 ns.

2.3 ngspice control pitfalls
----------------------------

Vectors made with ``let`` live in the plot of the last analysis, so a loop
over analyses keeps its state in the ``const`` plot or in ``set`` variables.
``alter`` on a PWL source is lost at ``reset``, so the trim search uses
``alterparam``. A row parameter must appear literally as ``{name}`` in a deck
(for example ``.param fclk = {fclk_mhz}``).

3. Layout
=========

The register file is drawn by ``layout/zinap_regfile.py`` (``make layout``).
One register cell of 66.0 um by 38.2 um holds the coarse plate (26 um square,
bottom plate on vss) beside the fine plate (37 um square, bottom plate on
vdd), with the 14 devices in two rows underneath. Six cells are placed in a
row. Figures below are from ``signoff run signoff/regfile.toml`` and
``signoff sim`` on the extracted register file, as each note says.

3.1 Plate packing and area
--------------------------

LVS reports the register file at 15,146 um2, over the plan's 14,000 um2. The
fine plate sets the cell height (37 um and the Metal5 enclosure of 0.6 um at
both edges), and the coarse plate beside it leaves a strip of about 11 um by
26 um that only the plate vias use, because no Via4 may sit within 0.81 um of
a MIM. Two square plates of 26 um and 37 um with their enclosures and spacing
cannot fit the 2,333 um2 per register that 14,000 um2 allows, so no cell that
is repeated six times meets the line. A tiling that stacks two fine plates
against three coarse plates (74 um against 78 um) would, but its cells would
no longer be identical. The area is listed as an open item.

3.2 Plate coupling between neighbours
-------------------------------------

The extraction gives 1.7 fF between one register's fine top plate and the
next register's coarse top plate, whose TopMetal1 edges face each other 2.1 um
apart along 26 um. A write that moves the neighbour's coarse gate from -10 to
+10 uA (about 140 mV) shifts the held fine gate by about 0.12 mV, which is
about 23 nA of held current at the fine memory's 200 uS. No shield was drawn,
because a grounded TopMetal1 strip between the plates needs 4.9 um of gap. The
pattern bench, in which each register holds while the others are written, gave
0.22 %FS at tt on the extracted register file against 0.27 %FS on the
schematic, so the coupling does not show at that level.

3.3 Bench time
--------------

The register-file bench (36 cycles after the clear) took 5.3 minutes at tt
with a 1 ns step and 4.5 minutes with 2 ns, with every read within 0.2 nA of
the other. The step was kept at 2 ns. Most of the time goes to the switching
of the kit's logic cells, not to the step.

3.4 Inner-node probes on the extraction
---------------------------------------

With the register file's layout key set, the droop bench stopped with "no such
vector as v(xcore.xregfile.xa.d)" at ff_hot, and its run was voided. The
extracted register file is one flat subcircuit whose inner nets carry other
names, so the saved and measured hold-node voltages of registers A and B are
gone. The noise bench reads device parameters and pins hold nodes in the same
way. Neither bench was changed here, and both rows are listed as open until
they probe only nets that the layout labels.
