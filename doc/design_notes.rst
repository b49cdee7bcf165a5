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
reset. Section 13 replaces that start with the reset from power-up.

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

1.13 Bus floating between programs
----------------------------------

With no memory, no input and no compare on the bus, nothing held the bus, and
after a compare it stayed where the compare left it. In the compare bench at tt
the bus sat 108 mV above park at the end of the compare of C. The decoder now
makes an idle drive and its complement (kit NOR and NAND cells over the s bits
of A to F and M, sio and cmp), and the bus clamp block holds a park switch
sized as a register's select switch. After one idle cycle the bus is 6 uV from
park (compare bench, tt, schematic), which is the own row idle_park. With the
switch in place, at tt the transfer bench gives 0.0065 %FS, the program
0.30 %FS at IN = -10 uA and 0.25 %FS at +10 uA, and the compare sequence no
wrong sign.

1.14 A joint clear zeroes only the sum
--------------------------------------

In the clear word every coarse gate and every fine gate of A to F shares the
bus, so the memories write their sum to zero and each keeps its own mismatch.
In the trim bench at tt, mismatch sample 19, register A read about +155 nA and
A with B about -290 nA after a joint clear. A register that must hold zero is
written from the empty bus on its own. A program overwrites every register
before it reads it, so the program rows are not affected.

1.15 Zero-written registers in a compare
----------------------------------------

A register written from the empty bus on its own adds about +30 nA to the bus
in a compare (trim bench, tt, nominal devices, code 8: flip at -15 nA with no
register, -45 nA with A, -73 nA with A and B). With the 1.20 V code kept, the
worst of the four supply cases was 92.6 nA at 1.08 V with two registers
selected, against 100 nA, with nominal devices and the schematic register
file.

With the extracted register file the trim bench was run over the 30 fixed-seed
mismatch samples at tt on commit 883a9cf with

``signoff sim signoff/zinap.toml trim --corner tt --samples 30 --out build/sim_trim30 -j 2``

and every sample meets both limits. The results are given in the table below.
The supply cases are bisected in 10 nA steps, so the flip of sample 15 lies
between 90 and 100 nA.

.. table:: Trim over 30 mismatch samples at tt, extracted register file

   ===========================  ===========  =================  ==========
   Figure                       Limit        Worst              Where
   ===========================  ===========  =================  ==========
   offset after trim            100 nA       70 nA (code 7)     sample 16
   offset over supply           100 nA       95 nA              sample 15
   offset before trim           reported     -24.5 nA mean,     all
                                             27.4 nA sigma
   ===========================  ===========  =================  ==========

The worst supply case is 1.08 V with A and B selected in 26 of the 30
samples, and 1.32 V with A and B in the four whose trimmed flip is positive.
A second selected register moves the flip by -5 to -25 nA at 1.08 V and by +5
to +25 nA at 1.32 V. The search picked code 7 for samples 13 and 16, whose flips at
code 8 were -72.5 and -67.5 nA, and code 8 for every other sample. The nominal
run on the same commit gives code 8, -17.5 nA before trim, 15 nA after and
65 nA over supply.

1.16 Multiplier matching
------------------------

The x1/2 and x1/4 copies of M must follow its x1 output, and every unit is a
separate device, so the copy error is set by unit mismatch. The units are now
long devices at the register's gm/ID, with matching bought by area. The fine
units take their gate voltage in phase A from their own replica (vref_m in the
bias block, two fine units and two unit cascodes at 10 uA), so J stays at
20 uA although their L differs from the register's. The unit gates hold M
without MIM, and the fine reference switch has the coarse write's width. The
replica's 10 uA raises the program's power at tt from 247 uW to 257 uW.

The units of the final design are listed below.

============  ============  ========  ===============  ==========================
Unit          W x L (um)    Area      gm/ID at 5 uA    Source of the size
============  ============  ========  ===============  ==========================
Coarse NMOS   6 x 16        96 um2    7                gmid_nmos, L 16
NMOS cascode  12 x 0.3      3.6 um2   above 15         margin at ss_cold (1.18)
Fine PMOS     13 x 4        52 um2    10               gmid_pmos, L 4
PMOS cascode  4 x 0.3       1.2 um2   above 14         as before
============  ============  ========  ===============  ==========================

The copy error of x1/2 + x1/4 against 0.75 x1 is sqrt(5.25) x I_unit x
(gm/ID x sigma_VT + sigma_beta) for each device type, with the two types and
the geometry spreads added as squares. The kit's mismatch library gives
sigma_VT of 3.9 mV um (NMOS) and 2.2 mV um (PMOS) over sqrt(WL), sigma_beta of
0.5 % um and 0.33 % um over sqrt(WL), and a spread of 4 nm in W and 2 nm in L
on every device. The terms for the final units are given below in nA of copy
error. The NMOS column is taken at 5 uA a unit (IN = 0) and, in parentheses,
at 7.5 uA a unit and gm/ID about 5.7, where IN = +10 uA in the multiplier
testbench puts it.

==================  ===============  ===========
Term                NMOS             PMOS
==================  ===============  ===========
Threshold           31.9 (39.0)      35.0
Mobility            5.8 (8.8)        5.2
Width spread        7.6 (11.5)       3.5
Length spread       1.4 (2.1)        5.7
==================  ===============  ===========

The prediction is 56 nA at IN = 0 and 64 nA at IN = +10 uA, against 70 nA.
Three attempts are recorded, and each copy sigma below is the sample sigma of
copy_error_na (the signed error at the IN of the five where it is largest) in
the multiplier testbench over 10 fixed-seed samples at tt, on the schematic.

=======  ===========================  ==============  =========================
Attempt  Units (NMOS, PMOS)           Copy sigma      Program over mismatch
=======  ===========================  ==============  =========================
1        1 x 2, 2 x 0.5 (note 1.12)   76 to 441 nA    7.42 %FS, 5 samples
2        4.5 x 12, 13 x 4             73.6 nA         not run
3        6 x 16, 13 x 4               65.9 nA         1.29 %FS, 10 samples
=======  ===========================  ==============  =========================

Attempt 1 gave the spread of five samples, not a sigma. Attempt 2 predicted
66 nA at IN = 0 and 77 nA at +10 uA. In attempt 3 the sample sigma was
33.7 nA at IN = -10 uA, 51.6 nA at IN = 0 and 62.7 nA at +10 uA, which follows
the prediction. The same 10 seeds gave 64.2 nA at ss_cold and 72.4 nA at
ff_hot, so the copy row holds at tt with little margin and would not hold at
ff_hot. The program over mismatch (``signoff sim signoff/zinap.toml program
--corner tt --samples 10 --at iin_ua=-10,10``) gave 0.06 to 1.29 %FS over
its 20 values, with the worst at IN = -10 uA, sample 1.

The larger gates cost settling and hold. M's coarse gate has 5.3 pF and its
fine gate 2.8 pF at tt. In the multiplier testbench at ss_cold, phase A leaves
up to 4.3 uA for phase B to take, above the fine memory's budgeted +-2 uA, and
the fine current still moved by at most 26 nA in the last 20 ns of phase B (a
scratch copy of the testbench with probes added). Gate tunnelling at ff_hot is
527 pA into a coarse unit at 5 uA (1.04 nA at 7.5 uA) and 174 pA out of a fine
unit, from a scratch DC sweep of one unit of each kind. Over a two-cycle hold
(400 ns) this moves the coarse current by -9 to -66 nA and the fine current by
-28 nA, and the two partly cancel in the stored current, which moves by +19 to
-38 nA. The program at ff_hot went from 0.57 %FS at IN = -10 uA and 0.56 %FS
at IN = 0 with the attempt-1 multiplier (a scratch run of the earlier netlist)
to 0.94 %FS and 0.77 %FS.


In the clean-clone run of ``.ci/run`` on commit 0499501 the copy sigma over
the same ten seeds was 70.4 nA at tt, over the 70 nA of the row, with the
multiplier unchanged. The bias block had gained devices for its new branches
and its park driver (section 7), and each sample draws every device of the
netlist in turn, so the ten samples most likely differ from those above. That
has not been shown by a run. Ten samples give the sigma to about 23 %, and the
prediction of 64 nA lies 9 % under the limit, so the row is listed as missed
and the units are not resized yet. Section 11 gives the sigma over 30
samples on two seeds and the row's margin.

1.17 Fine reference kick in the multiplier testbench
----------------------------------------------------

The first run of the resized multiplier drove the bus to -0.09 V in its first
write at tt. The multiplier testbench had no clear cycle, so the fine gate
started 150 mV from vref_m, and connecting its 2.8 pF kicked the replica node
by 60 mV. The replica recovers with about (2.8 pF + its own gates) / gm, near
40 ns at 10 uA, so J reached only 8 uA in phase A and the coarse memory had
to sink less than nothing. The testbench now starts with a clear cycle, like
the others, and M's fine reference switch has the coarse write switch's width
(W 4 um NMOS, 2 um PMOS), which its rewritten charge allows. At ss_cold the
first writes after the clear still find J near 12 uA in phase A, and the
fine memory takes the difference in phase B. The program testbench starts
with every hold node defined in the operating point, so it does not see this
(until section 13, which starts every bench from a supply ramp).

1.18 Coarse unit margin at ss_cold
----------------------------------

With the register's quarter cascode (W 4 um) on every coarse unit, the
coarse unit had no saturation margin (vds 0.273 V against vdsat 0.274 V) at
the end of phase B for IN = +10 uA at ss_cold, because a long unit at about
gm/ID 5.7 has a larger vdsat than the register's L 1 um memory. Cascodes of
W 12 um raise its drain, and the margins at the end of phase B at ss_cold are
now 72 mV (coarse unit), 48 mV (NMOS cascode), 70 mV (fine unit) and 215 mV
(PMOS cascode) at IN = +10 uA. At IN = -10 uA they are 296, 54, 103 and
127 mV, with the coarse unit nearly off because of note 1.17.

1.19 Program at 10 MHz after the multiplier sizing
--------------------------------------------------

The stretch row program_10mhz was met at 1.73 %FS before the multiplier was
sized for matching. In the clean-clone run of 2026-12-20 it missed at ff_hot,
3.22 %FS worst at IN = -10 uA, with 3 of its 27 values over 2.5 %FS, while the
5 MHz rows were met at every corner (0.83 %FS worst).

At the end of phase A the bus sits at the writer's coarse gate voltage. When
M's fine write switch closes, that charge is shared with M's fine gate, which
kicks M by 8.7 uA at ff_hot. M's fine loop has a tau_B of 15.2 ns, and the
57 ns of phase B at 10 MHz leave -319 nA of the kick. The larger unit gates of
M also do not settle within the 25 ns of phase A at 10 MHz.

The decoder now parks the bus in the gap between the phases of every write
(note 9.1), and the 10 MHz mode writes M for two cycles (note 9.2). The row's
figures after both changes are in section 9.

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

2.4 Trim bench operating point
------------------------------

The trim bench's operating point converged only through the transient
fallback at mismatch sample 19 (gmin and source stepping failed in each of its
13 runs, about 4.8 s an operating point). The comparator's in1 and in2 were
floating there, because az was low at t = 0. The bench now holds az high for
the first nanosecond, so the operating point sees the comparator in auto-zero
with every hold node defined, while all registers are in phase A of a clear.
The compare cycle follows a shortened clear of 40 ns. Sample 19 and the
nominal run now converge by dynamic gmin stepping with no fallback. From
section 13 on, the bench starts from a supply ramp instead.

2.5 Short phase B in a bench write
----------------------------------

A first version of the trim bench wrote zero into A with a phase B of 75 ns,
and A then added about 110 nA to the bus in a compare at tt. With a phase B of
195 ns it added 20 nA. The writes in the trim bench keep the 5 MHz cycle
(phase B from 70 to 185 ns).

2.6 Trim bisection windows
--------------------------

The supply passes were first centred on the trimmed flip, 30 nA lower for
every selected register. With the extracted register file at tt and nominal
devices the second register added +7.5 nA at 1.32 V, so that flip fell in the
edge step of its window. The bench then widened to +-1.5 uA in 10 further runs
of three cycles each, and one sample took 5 min 19 s of CPU against 3 min 22 s
without the widening.

Each supply pass now starts from the nearest case already measured (1.32 V
with A from 1.08 V with A, 1.32 V with A and B from 1.32 V with A, and 1.08 V
with A and B 30 nA below 1.08 V with A). A flip in an edge step is searched
again around that edge over four times the width with two more steps, and only
then over +-1.5 uA. Over the 30 samples at tt the supply passes never widened.
Samples 13 and 16 widened once at code 8 because their search ended at code 7.
The run took 110 min of CPU, 3 min 40 s a sample.


2.7 Multiplier bench operating point
------------------------------------

In the clean-clone run of 2026-12-20 an operating point of the multiplier
bench converged only through ngspice's transient fallback (a sign-off
note). The bench starts with a clear cycle, and its figures met both of its
rows. The start has not been reworked yet, so a node may be unsettled at
t = 0 in that run. The bench now starts in the clear's phase A (note
11.1), and from section 13 on from a supply ramp through the reset.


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
extracted register file is one flat subcircuit whose inner nets carry the
schematic's names with the hierarchy folded in (xa_gc for xa.gc), and the
devices are renumbered, so neither schematic paths nor device parameters
reach it. The noise bench read gm and the hold capacitance from the devices
and pinned the hold nodes by their schematic paths.

The noise bench now takes gm_f from the bus conductance at low frequency and
the loop capacitance from gm_f x tau_B. It still has to pin the held gates,
because an operating point holds no sampled charge, and it reaches them by the
extraction's flat names, as the droop bench does for its hold-node prints. On
the extracted register file the noise is 28.9 nA at ff_hot (24.7 to 28.9 nA
over the three corners, limit 30 nA) and the droop 0.15 %FS at ff_hot
(``signoff sim signoff/zinap.toml noise --corner tt,ss_cold,ff_hot`` and
``droop --corner ff_hot``). Both benches now need the extraction and fail with
``--schematic``.

3.5 Metal5 between the plates
-----------------------------

The Metal5 bottom plates of the coarse and fine MIMs are both wider than 10 um
and run side by side over 27 um, inside a cell and across the edge to the next
cell, so Mn.f asks for 0.6 um between them. The fine MIM (37 um square) starts
1.8 um from the coarse MIM, and its Metal5 ends 0.6 um short of the cell edge.
Its Vmim array sits 0.2 um left of centre, so that its TopMetal1 stays 1.68 um
from the shield, which is 1.68 um wide and 1.67 um from the next cell's coarse
TopMetal1. The extraction of commit a9ce2c3 (``signoff extract
signoff/regfile.toml zinap_regfile``) gives 1.72 fF between a register's own
coarse and fine top plates.

The kit's KLayout deck as installed does not report Mn.e or Mn.f between two
lines that are both over the rule's width (an open issue of the kit, "Mn.{e,f}:
doesn't account for spacing between metals that reach width threshold"). It
measures each metal against its own wide part. On a test layout with two
20 um Metal5 plates 0.3 um apart, and a 20 um plate 0.3 um from a 1 um line,
the kit's run_drc.py reports M5.f for the second pair only. signoff's drc runs
that deck, so neither signoff nor CI checks these two rules between two such
lines, the plates among them. A KLayout space check with projection, which
takes each metal's pairs closer than the rule over more than its run and keeps
those beside a part over its width, was run once on the layout of commit
a9ce2c3, outside CI, and found none on Metal1 to Metal5. The kit's deck
(run_drc.py without density) reports no error on the same layout.


4. Crossed corners
==================

The locked corners pair the slow process with the low supply and the cold end,
and the fast process with the high supply and the hot end. The specification's
ranges also allow the crossings below, which ``corners/crossings.toml`` adds to
the locked corners. It lies outside ``signoff/`` so CI never runs it, and
``make crossings`` runs each block's shortest bench there with
``signoff sim``. These runs are records and gate nothing.

.. table:: Crossed corners

   ==============  =======  ======  ======  ==============
   Corner          Process  Supply  Temp    Res, cap
   ==============  =======  ======  ======  ==============
   ss_hot_low      ss       1.08 V  85 C    typical
   ff_cold_high    ff       1.32 V  0 C     typical
   ff_hot_low      ff       1.08 V  85 C    typical
   sf_cold_low     sf       1.08 V  0 C     typical
   sf_hot_low      sf       1.08 V  85 C    typical
   fs_cold_low     fs       1.08 V  0 C     typical
   fs_hot_low      fs       1.08 V  85 C    typical
   tt_rc_wcs       tt       1.2 V   27 C    wcs
   tt_rc_bcs       tt       1.2 V   27 C    bcs
   ==============  =======  ======  ======  ==============

The benches are transfer for the register file, the decoder and the I/O
switch, multiplier for the multiplier, comparator and compare for the
comparator and the bus clamp, trim (nominal devices) for the DAC, and droop at
the four hot crossings. The bias block is in every bench.

The results below are from the extracted register file with every other block
on the schematic and nominal devices. The rows at tt, ss_cold and ff_hot come
from the sign-off configuration and the others from the crossed corners. The
runs were made with the commands below, each with ``-j 1``. The transfer runs
at the seven crossings other than ss_hot_low and ff_hot_low ran on commit
fd213d8, the comparator runs and the compare run at the crossings on 883a9cf,
and the rest on d2103f8. These commits differ only in the trim bench, the
reading of idle_park_uv and the notes.

::

   signoff sim corners/crossings.toml transfer --corner ff_cold_high,sf_cold_low,sf_hot_low,fs_cold_low,fs_hot_low,tt_rc_wcs,tt_rc_bcs --out build/sim_x_transfer
   signoff sim corners/crossings.toml transfer --corner ss_hot_low,ff_hot_low --samples 0 --out build/sim_x_transfer_hot
   signoff sim signoff/zinap.toml comparator --corner tt,ss_cold,ff_hot --out build/sim_comparator3
   signoff sim corners/crossings.toml comparator --corner CROSS_ALL --out build/sim_x_comparator
   signoff sim signoff/zinap.toml compare --corner ss_cold,ff_hot --out build/sim_compare2b
   signoff sim corners/crossings.toml compare --corner CROSS_ALL --out build/sim_x_compare
   signoff sim corners/crossings.toml droop --corner CROSS_HOT --samples 0 --out build/sim_x_droop
   signoff sim corners/crossings.toml trim --corner CROSS_ALL --samples 0 --out build/sim_x_trim_a (and _b)
   signoff sim corners/crossings.toml multiplier --corner CROSS_ALL --samples 0 --out build/sim_x_mult -j 6

CROSS_ALL and CROSS_HOT stand for the lists of the same names in the
Makefile. The trim runs split the nine crossings over two output folders. The
multiplier runs were made on commit c30adca, with the multiplier sized for
matching (note 1.16).

The results are given in the table below. Every figure meets its limit except
the trim over supply at fs_cold_low.

.. table:: Crossed-corner results

   ============  ==========  =================  ================  ====================
   Corner        Bench       Figure             Limit             Result
   ============  ==========  =================  ================  ====================
   ss_hot_low    transfer    sd_error_pct       at most 0.5 %FS   0.079, met
   ff_cold_high  transfer    sd_error_pct       at most 0.5 %FS   0.033, met
   ff_hot_low    transfer    sd_error_pct       at most 0.5 %FS   0.014, met
   sf_cold_low   transfer    sd_error_pct       at most 0.5 %FS   0.045, met
   sf_hot_low    transfer    sd_error_pct       at most 0.5 %FS   0.043, met
   fs_cold_low   transfer    sd_error_pct       at most 0.5 %FS   0.057, met
   fs_hot_low    transfer    sd_error_pct       at most 0.5 %FS   0.056, met
   tt_rc_wcs     transfer    sd_error_pct       at most 0.5 %FS   0.028, met
   tt_rc_bcs     transfer    sd_error_pct       at most 0.5 %FS   0.016, met
   ss_cold       compare     wrong_signs        at most 0         0, met
   ss_cold       compare     idle_park_uv       at most 10000 uV  8.1, met
   ff_hot        compare     wrong_signs        at most 0         0, met
   ff_hot        compare     idle_park_uv       at most 10000 uV  8.0, met
   ss_hot_low    compare     wrong_signs        at most 0         0, met
   ss_hot_low    compare     idle_park_uv       at most 10000 uV  1.6, met
   ff_cold_high  compare     wrong_signs        at most 0         0, met
   ff_cold_high  compare     idle_park_uv       at most 10000 uV  11.2, met
   ff_hot_low    compare     wrong_signs        at most 0         0, met
   ff_hot_low    compare     idle_park_uv       at most 10000 uV  4.1, met
   sf_cold_low   compare     wrong_signs        at most 0         0, met
   sf_cold_low   compare     idle_park_uv       at most 10000 uV  2.4, met
   sf_hot_low    compare     wrong_signs        at most 0         0, met
   sf_hot_low    compare     idle_park_uv       at most 10000 uV  4.2, met
   fs_cold_low   compare     wrong_signs        at most 0         0, met
   fs_cold_low   compare     idle_park_uv       at most 10000 uV  0.7, met
   fs_hot_low    compare     wrong_signs        at most 0         0, met
   fs_hot_low    compare     idle_park_uv       at most 10000 uV  0.3, met
   tt_rc_wcs     compare     wrong_signs        at most 0         0, met
   tt_rc_wcs     compare     idle_park_uv       at most 10000 uV  2.2, met
   tt_rc_bcs     compare     wrong_signs        at most 0         0, met
   tt_rc_bcs     compare     idle_park_uv       at most 10000 uV  2.5, met
   tt            comparator  phase_margin_deg   at least 60 deg   93.1, met
   ss_cold       comparator  phase_margin_deg   at least 60 deg   96.1, met
   ff_hot        comparator  phase_margin_deg   at least 60 deg   91.4, met
   ss_hot_low    comparator  phase_margin_deg   at least 60 deg   95.8, met
   ff_cold_high  comparator  phase_margin_deg   at least 60 deg   91.8, met
   ff_hot_low    comparator  phase_margin_deg   at least 60 deg   93.6, met
   sf_cold_low   comparator  phase_margin_deg   at least 60 deg   91.9, met
   sf_hot_low    comparator  phase_margin_deg   at least 60 deg   93.1, met
   fs_cold_low   comparator  phase_margin_deg   at least 60 deg   96.3, met
   fs_hot_low    comparator  phase_margin_deg   at least 60 deg   95.9, met
   tt_rc_wcs     comparator  phase_margin_deg   at least 60 deg   94.2, met
   tt_rc_bcs     comparator  phase_margin_deg   at least 60 deg   92.1, met
   ss_hot_low    droop       droop_pct          at most 1 %FS     0.057, met
   ff_hot_low    droop       droop_pct          at most 1 %FS     0.135, met
   sf_hot_low    droop       droop_pct          at most 1 %FS     0.116, met
   fs_hot_low    droop       droop_pct          at most 1 %FS     0.092, met
   ss_hot_low    trim        offset_after_na    at most 100 nA    5, met
   ss_hot_low    trim        offset_supply_na   at most 100 nA    45, met
   ff_cold_high  trim        offset_after_na    at most 100 nA    35, met
   ff_cold_high  trim        offset_supply_na   at most 100 nA    65, met
   ff_hot_low    trim        offset_after_na    at most 100 nA    25, met
   ff_hot_low    trim        offset_supply_na   at most 100 nA    55, met
   sf_cold_low   trim        offset_after_na    at most 100 nA    5, met
   sf_cold_low   trim        offset_supply_na   at most 100 nA    25, met
   sf_hot_low    trim        offset_after_na    at most 100 nA    20, met
   sf_hot_low    trim        offset_supply_na   at most 100 nA    25, met
   fs_cold_low   trim        offset_after_na    at most 100 nA    15, met
   fs_cold_low   trim        offset_supply_na   at most 100 nA    105 to 107.5, missed
   fs_hot_low    trim        offset_after_na    at most 100 nA    20, met
   fs_hot_low    trim        offset_supply_na   at most 100 nA    95 to 97.5, met
   tt_rc_wcs     trim        offset_after_na    at most 100 nA    15, met
   tt_rc_wcs     trim        offset_supply_na   at most 100 nA    65, met
   tt_rc_bcs     trim        offset_after_na    at most 100 nA    20, met
   tt_rc_bcs     trim        offset_supply_na   at most 100 nA    70, met
   ss_hot_low    multiplier  mult_error_max_na  at most 40 nA     3.7, met
   ff_cold_high  multiplier  mult_error_max_na  at most 40 nA     9.2, met
   ff_hot_low    multiplier  mult_error_max_na  at most 40 nA     17.3, met
   sf_cold_low   multiplier  mult_error_max_na  at most 40 nA     3.8, met
   sf_hot_low    multiplier  mult_error_max_na  at most 40 nA     6.4, met
   fs_cold_low   multiplier  mult_error_max_na  at most 40 nA     6.0, met
   fs_hot_low    multiplier  mult_error_max_na  at most 40 nA     11.9, met
   tt_rc_wcs     multiplier  mult_error_max_na  at most 40 nA     3.4, met
   tt_rc_bcs     multiplier  mult_error_max_na  at most 40 nA     3.4, met
   ============  ==========  =================  ================  ====================

The trim bench finds its code at the corner's own supply and then moves the
supply to 1.08 V and 1.32 V. The search picks code 8 at every crossing. Its supply cases are bisected in 10 nA steps, so
the two figures nearest the limit were checked by a scratch rerun of that case
alone, from the same netlist in plain ngspice with the input stepped by
2.5 nA. At fs_cold_low the worst case is 1.08 V with A and B selected, and the
flip lies between -107.5 and -105 nA, which misses 100 nA. At fs_hot_low the
same case lies between -97.5 and -95 nA. Going from A alone to A and B at
1.08 V moves the flip by -45 nA at fs_cold_low and -35 nA at fs_hot_low,
against -25 nA at tt with nominal devices. This is the zero error of a
zero-written register, which grows at the fs crossings. It belongs to the
register and is most likely the fine write switch charge of note 1.1, which
moves with the corner. It has not been traced further. The register is not
changed here, so the miss is listed as an open item. The trim over supply has not
been run over mismatch samples at any crossing.

On the schematic register file the transfer bench gave 0.030 %FS
at ss_hot_low and 0.0099 %FS at ff_hot_low.


5. Trim logic
=============

The trim search is one SystemVerilog module. Its testbench and reset test run
in Icarus 13 against a behavioural comparator and DAC, the stock
OpenROAD flow places and routes it, and the trim bench runs the same RTL inside
ngspice through d_cosim against the transistor comparator and DAC. Figures are
from ``signoff sim signoff/zinap.toml sar_bench sar_flow`` and
``signoff sim signoff/zinap.toml trim``.

5.1 Unknown bits in Icarus
--------------------------

The reset test first counted every check as unknown, because Icarus 13
returned 1 from ``$isunknown`` on any concatenation, even a fully known one.
The test now finds unknown bits by reduction (``(^{...}) === 1'bx``). Icarus
also has no unpacked structs, so the testbench keeps its cases in parallel
arrays.

5.2 Hold uncertainty in the stock flow
--------------------------------------

A clock uncertainty of 0.25 ns set without ``-setup`` applied to hold as
well, and the flow added 18 delay cells for 10 flip-flops, 1.2 ns of them on
the cmp_out path. That input arrives 195 ns into the 200 ns cycle, so the
delay cells ate a quarter of its window. The uncertainty is now set for each
check, 0.25 ns for setup and 0.05 ns for hold, and the flow adds no delay cell.
The worst slack is then the hold slack, 0.382 ns at the slow corner and 0.132 ns
at the fast one, with setup slack of 4.28 and 4.57 ns.

5.3 d_cosim after a reset
-------------------------

The trim bench's bisections rerun the circuit with ``reset``. The Icarus
engine cannot restart, and after a reset the d_cosim instance came back with no
ports and only a warning. The logic and its bridges therefore sit under
``.if (search == 1)``, and the control section sets search to 0 after the
search run, so every bisection run drives the code from static sources.
ngspice also cuts trtol to 1 when XSPICE devices are present, which doubled
the time steps of one variant of the bench. The search run is short, so the
bench keeps the default there.

In the first clean-clone run with the logic in the bench, the search run's
operating point converged only by ngspice's transient fallback in 9 of the 30
samples, because cmp was held high there to put the comparator in auto-zero,
which also connected the DAC and the clamps. The search run now holds cmp low
and forces az high for the first nanosecond through a kit OR gate, as the
static branch does, and sample 1, one of the nine, then converged directly with
the same code and offsets.

5.4 Bisection inside one transient
----------------------------------

A variant of the trim bench stopped one transient after each decision and
stepped the input for the next compare cycle, in place of a fresh run for each
bisection step. It cut the nominal sample from 128 s to 79 s of CPU, but every
offset read about 7.5 nA higher, and sample 6's trim over supply moved from 90
to 107.5 nA. The variant differed in three ways: cmp was high in the operating
point, az came from a buffered pha through an AND gate, and the compares ran
back to back with the DAC connected. A run with one fresh transient for each
step under the same variant gave the same shift, so the stepping is not its
cause. The cause has not been traced. The bench keeps the fresh run for each
bisection step, driven as before, and the shift is listed as an open item
because it bears on trim_over_supply, whose worst sample has 10 nA of margin. The bench that
replaced it, in which every decision follows a full cycle, is described in
section 8.


6. Model
========

The model's parameters are fitted by the model bench from one 28-cycle block
transient through zinap_core at IN = -10, 0 and +10 uA, which ends in an idle
hold, the noise bench's deck and the example program at the same three inputs.
Figures are from ``signoff sim signoff/zinap.toml model --corner tt`` (and
ss_cold, ff_hot) on the extracted register file.

6.1 Droop from an idle hold
---------------------------

The first fit took its droop rate from A read again five cycles after M was
written from it and read at each weight. A moved by 10.6 nA/us at tt,
19.8 nA/us at ss_cold and 8.4 nA/us at ff_hot (A holding -10 uA), several
times the deselected droop of about 3 nA/us at ff_hot in the droop bench.
Every bus transition of those cycles kicks vcn, and a read moves 10 to 12 nA
for each mV of vcn, so the difference measured the settling of the bias line
(architecture, section 5, bias lines) and not leakage. The same rate was also
applied to M's x1/2 and x1/4 reads, so M's own droop was booked as gain error.

The block transient now ends in an idle hold of six cycles (1.2 us) in which
the phases are stopped and no memory is written. A is read before and after
it, eight cycles apart with one read of M between. M's x1 output is read one
cycle after M's write and again after the hold, ten cycles (2 us) apart with
only reads of M's other outputs and of A between. M has no MIM
and its unit gates tunnel, so the model carries its own rate for M, which each
output takes in its weight, and the x1/2 and x1/4 reads are corrected with it.
At tt A moved by -10.2 nA across M's write and reads and by -2.1 nA over the
following 1.6 us of idle hold.

The fitted rates and M's longest hold (the hold after which M's x1 read has
moved by 20 nA at the fitted rate) are given below.

.. table:: Droop rates and M's hold

   =========  ============  ============  ==============
   Corner     Register      M (x1)        M's hold
   =========  ============  ============  ==============
   tt         -1.31 nA/us   -27.1 nA/us   0.74 us
   ss_cold    -4.37 nA/us   -12.1 nA/us   1.65 us
   ff_hot     -0.06 nA/us   -41.4 nA/us   0.48 us
   =========  ============  ============  ==============

M's x1 read moved by 54, 24 and 83 nA over the 2 us between its reads at tt,
ss_cold and ff_hot, so each hold lies inside the run and assumes a droop
linear in time. In the example program M is read one cycle after its write,
well within 0.48 us at both clock rates. The register rates at tt and ss_cold
exceed the one at ff_hot, where leakage is largest, so part of them is most
likely slow settling after the writes ahead of the hold, which the hold does
not separate. The model books the rates as measured. Model agreement with the
rates above is 0.22 %FS at tt, 0.23 %FS at ss_cold and 0.20 %FS at ff_hot, and
the model's own program error 0.29, 0.22 and 0.79 %FS (``signoff sim
signoff/zinap.toml model --corner tt,ss_cold,ff_hot`` on commit dc22dbe). The
Sobel edge map at tt is 1.83 % rms from the ideal one (``signoff sim
signoff/zinap.toml sobel --corner tt``, same commit).

6.2 Ratio error of the x1/4 output
----------------------------------

M's x1/4 output has the largest ratio error, -0.40 % at ff_hot against
-0.22 % for x1/2 and -0.14 % at tt. It lies well inside the multiplier_ratio
row, but it is the main gain term of the program on the model at ff_hot,
where the model's own program error is largest (0.79 %FS after the refit,
0.75 %FS before).

6.3 Bench time
--------------

The model bench took 5.6 to 5.9 minutes of CPU at each corner before the
droop refit, over the plan's share of about 4. The three transistor programs take about 175 s and the block
transient about 150 s. The planted fault aimed at the model's own row runs the
bench again at each corner, so the model adds about 34 CPU-minutes to CI.
Dropping the x1 reads from the block transient would save about 22 s a corner
and lose the fit of M's x1 offset, so they were kept.

In the first clean-clone run the faults ran side by side after the rows, and
the model's fault was the last to end, 10.4 minutes after they started,
because the bench ran its five decks one after the other. The bench now runs
them side by side, each ngspice on one thread, which took the model bench at tt
from about 5.7 to 2.3 minutes of wall time with the same figures.

The refit lengthens the block transient from 20 to 28 cycles, stops the
phases in the six hold cycles and runs it with a 2 ns step in place of 1 ns.
Every deck also takes vref's operating point for the ammeter (note 9.3). At
tt the bench took 790 CPU-s on a machine shared with other runs (blocks
343 s, programs 131, 131 and 159 s, noise 26 s). The unchanged program decks
took 2.4 times their CPU above and the block transient 2.3 times. Run side by
side in plain ngspice on the tt netlist, the old 20-cycle block deck took
329 CPU-s and the new one 344 CPU-s, so the refit adds 15 CPU-s (5 %) to the
block transient and the ammeter's operating point about 18 CPU-s over the five
decks. The bench is therefore about 4 % over its CPU before the refit, and the
fault that reruns it adds the same at every corner.


7. Bias lines, park and plate coupling
======================================

Each cascode line now has its own branch of ibias. vcp is a PMOS diode of four
0.5u/2u fingers on an 8 uA sink, and vcn is an NMOS diode of nine 0.3u/8u
fingers fed about 13.5 uA by a PMOS mirror of its own 2 uA line. Neither line
takes current from the trim DAC's 150 nA line any more. park is driven by an
error amplifier on vref (a PMOS pair on an 8 uA tail with a long NMOS mirror)
that moves the level-shift node of the class-AB followers, with 2.4 pF on its
output as the dominant pole. Each register's fine plate is shielded from the
next register's coarse plate by a TopMetal1 strip on vdd, and wb and wb_n
cross the fine gate's wiring in matched places.

Figures in this section are from ``signoff sim signoff/zinap.toml BENCH`` on
the extracted register file with every other block on its schematic and
nominal devices, unless a note names a scratch deck. Scratch decks ran the
bias block alone in plain ngspice on the kit's models with a DC load on park.

The table below gives the bias block's branches at tt.

.. table:: Bias branches at tt

   =================  ===============  ===============  ===========================
   Branch             Before           Now              Source
   =================  ===============  ===============  ===========================
   vcp diode          2 uA             8 uA             ibias sink, 16 fingers
   vcn diode          1.5 uA           13.5 uA          own PMOS line, 2 uA
   Park amplifier     none             8.4 uA           own PMOS line
   Park level shifts  3.0 uA           3.2 uA           trim DAC lines, as before
   Park followers     10 to 15 uA      14.5 uA          ratio of eight to the shifts
   =================  ===============  ===============  ===========================

7.1 Cascode lines kicked by the bus
-----------------------------------

vcn was a 1.5 uA diode on 0.2 pF fed from the trim DAC's 150 nA line, and
every bus transition kicked it 20 to 73 mV through the cascodes' overlap
capacitance, with a tail of 65 to 150 ns (design review, third round, finding
15). vcn now runs at nine and vcp at four times their first diode current, at
the same current density per finger, to keep the DC levels that the cascode
margins of notes 1.2, 1.6 and 1.18 were designed for. A first cut with eight
vcn fingers raised vcn by 29 mV at tt, 18 mV at ss_cold and 36 mV at ff_hot
(scratch deck), because the line's sink has no cascode and carries 5 to 20 %
more than its 2 uA over the corners, as the sinks of note 1.4 did. A cascode
on vcn would make vcn bias its own feed, which has a second stable state at
zero, so the diode has nine fingers instead. vcn is then 0.688, 0.714 and
0.686 V at tt, ss_cold and ff_hot (0.689, 0.722 and 0.686 V before), and vdd -
vcp is 0.757, 0.789 and 0.717 V as before (scratch deck). At ss_cold vcn is 8
mV lower, which moves about 8 mV of drain margin from each coarse memory to
its cascode. The margins of notes 1.2 and 1.18 were not measured again.

In the hold bench two registers hold +10 and -10 uA and are read before and
after ten cycles of M writes and reads. The table below gives the larger of
the two moves, which includes the droop over the 2.4 us between the reads. At
ff_hot it is B's droop (about -14.8 nA over 5.2 us in the droop bench). The
design review gives 9 to 22 nA for the same case before the change.

.. table:: Held move under M activity (hold_under_activity, at most 10 nA)

   ========  ==========  ==========  ==========
   Corner    A (+10 uA)  B (-10 uA)  Figure
   ========  ==========  ==========  ==========
   tt        +2.89 nA    -0.36 nA    2.89 nA
   ss_cold   +1.50 nA    +0.28 nA    1.50 nA
   ff_hot    +4.08 nA    -6.76 nA    6.76 nA
   ========  ==========  ==========  ==========

The runs were ``signoff sim signoff/zinap.toml hold --corner tt`` (and
ss_cold, ff_hot) on commit 7bd6326. Each took 343 to 409 CPU-seconds for its
34 cycles. Runs on f688a43 and 46a35f8, with the drive lines in their first
balanced places, gave the same figures within 0.02 nA.

7.2 Park driver offset
----------------------

The open-loop followers let park follow the parked data by 133 mV at ff_hot
(design review, third round, finding 16). The first driver with feedback (a
PMOS pair on 4 uA with a 2u/2u NMOS mirror, the followers and level shifts as
before) left park 10 mV below vref at tt and 23 mV at ff_hot with no load, and
106 mV above it at ss_cold with 77.5 uA into park (scratch deck). Three causes
were found. The mirror's drains sit 0.3 to 0.5 V apart, and a wide mirror
carried 8 to 12 % more on the output side even at L 4. The two level-shift
currents differ by 0.1 to 0.36 uA, and the amplifier must carry the
difference. The PMOS follower (48u/1u) cannot sink 77.5 uA at ss_cold with its
gate at 0 V and park at 0.49 V.

The mirror is now one 2u/8u device a side, strongly inverted, the pair is
64u/1u on an 8 uA tail (gm/ID about 22, so a level-shift difference of 0.36 uA
costs 3.8 mV), and both followers are short and twice as wide with their level
shifts scaled with them (NMOS 32u/0.5u, PMOS 192u/0.5u). Every node of the
driver is biased from ibias, so it has no self-biased node and no start-up
circuit. The driver draws 26 uA at tt (tail 8.4 uA, level shifts 3.2 uA,
followers 14.5 uA), over the plan's 20 uA for the park followers. The table
below gives park against vref in the hold bench, with every memory parked at
+10 uA, at -10 uA and with none after the clear (same runs as in 7.1). The
memories draw current out of park when they hold +10 uA.

.. table:: Park against vref (park_load, at most 10 mV)

   ========  ==========  ==========  ==========  ==========
   Corner    None        All +10 uA  All -10 uA  Figure
   ========  ==========  ==========  ==========  ==========
   tt        -2.21 mV    -3.73 mV    -0.91 mV    3.73 mV
   ss_cold   +1.60 mV    +0.19 mV    +6.61 mV    6.61 mV
   ff_hot    -6.39 mV    -8.77 mV    -5.08 mV    8.77 mV
   ========  ==========  ==========  ==========  ==========

At ff_hot most of the figure is the level-shift difference of 0.36 uA, which
the amplifier's 95 uS turns into about 4 mV with no load, so the row is met
there with 1.2 mV to spare. At ss_cold with 77.5 uA into park the PMOS
follower's gate is near 0 V and the loop gain falls to 6.5.

7.3 Park loop stability
-----------------------

The park_loop bench breaks the loop between the driver's output and its sense
input (a separate pin of zinap_park_driver, joined to park in the bias block)
and takes the loop gain from one run with a series voltage and one with a
shunt current at the break, T = (Tv Ti - 1) / (Tv + Ti + 2). The driver is
loaded as in the core: the extracted register file and the multiplier with
every memory parked, the bus on park through the idle switch with the
comparator, the DAC and the I/O switch on it, the core's wire estimates and
park's own MIM. The hold gates are pinned off, and a DC load of 0, +77.5 and
-77.5 uA on park stands in for the parked data in three runs. The same
arithmetic on the comparator bench's two known loops gives 90.52 and 70.88
degrees, and the bench reports no margin if either is off by more than 1
degree.

With 0.6 pF on the amplifier's output the margin was 37 to 48 degrees at tt at
15 to 16 MHz, and with 1.2 pF 53 to 60 degrees at 10 MHz (scratch copies of
the park_loop run at tt). 2.4 pF (a 40 um square MIM) gives the figures below.
The runs were ``signoff sim signoff/zinap.toml park_loop --corner
tt,ss_cold,ff_hot`` on commit 75a77df (61 CPU-seconds for the three), and
1e35da0 gave the same figures within 0.01 degree.

.. table:: Park loop (park_stability, at least 60 degrees)

   ========  ===============  ===============  ===============  =============
   Corner    None             77.5 uA in       77.5 uA out      Unity gain
   ========  ===============  ===============  ===============  =============
   tt        67.5 deg, 56     67.9 deg, 60     71.8 deg, 28     5.7 to 6.2 MHz
   ss_cold   70.2 deg, 37     84.3 deg, 6.5    73.4 deg, 33     3.8 to 5.7 MHz
   ff_hot    65.4 deg, 53     65.8 deg, 64     71.8 deg, 16     5.2 to 6.1 MHz
   ========  ===============  ===============  ===============  =============

Each entry gives the phase margin and the loop gain at 1 kHz. The bench also
prints park's distance from vref with the DC load. It agrees with the hold
bench within 0.25 mV, so the parked memories' drains and the DC load stand in
for each other at DC.

7.4 Plate and drive-line coupling
---------------------------------

The extraction gave 1.74 fF between a register's fine top plate and the next
register's coarse top plate, whose TopMetal1 edges faced each other 2.1 um
apart. In the hold bench with the new bias block and this layout, register A
moved -20.6 nA at tt when B was written from -10 to +10 uA (commit 6a8b906). A
TopMetal1 strip on vdd, 1.68 um wide and at least 1.67 um from each plate,
now stands between them, with a column of TopVia1 onto the fine plate's Metal5
bottom plate (note 3.5 gives the plates' present places). It
widens the cell from 66.0 to 69.0 um, so the register file is 414.0 um by 38.2
um, 15,834 um2 as LVS reports it (15,146 um2 before), against the plan's
14,000 um2.

wb and wb_n run on Metal3 beside wa and wa_n, and wb_n's gate track crossed
the gf riser on its way to Swfp, so wb_n coupled 131 aF and wb 31 aF onto gf.
The gf riser now also runs down across wb's gate track, and wb lies at x
14.2 um, nearer the gf taps of the write switches, with wb_n at 12.6 um. The
places were set by extraction, as the table below shows.

.. table:: Drive-line places tried (couplings onto xa_gf, extraction)

   =====================================  ========  ========  ==========
   wb, wb_n (x, um)                       wb_a      wb_n_a    Difference
   =====================================  ========  ========  ==========
   12.6, 13.4 (before)                    31 aF     131 aF    +100 aF
   12.6, 13.4, riser across wb's track    77 aF     131 aF    +54 aF
   13.4, 12.6, riser across wb's track    93 aF     116 aF    +23 aF
   14.2, 12.6, riser across wb's track    110 aF    116 aF    +6 aF
   15.0, 12.6, riser across wb's track    279 aF    116 aF    -163 aF
   21.3, 23.8, straddling the riser       913 aF    912 aF    -1 aF
   =====================================  ========  ========  ==========

The last row was the first balance (commit a4ed159). It met the 20 aF but
raised both couplings seven- to thirty-fold, so the lines went back beside wa
(commit 7bd6326).

The couplings were read from ``signoff extract signoff/regfile.toml
zinap_regfile``, which writes ``build/extracted/zinap_regfile.spice``, by
taking the capacitor lines between the two nets (for example ``Cw580 wb_a
xa_gf 1.095e-16``). Every register gives the same values. The smallest
coupling the extraction lists is 1.34 aF, and it lists none at all between
nets of two different registers.

.. table:: Extracted couplings onto register A's fine gate

   ==============================  ============  ============
   Coupling                        Before        At 7bd6326
   ==============================  ============  ============
   B's coarse plate (xb_gc)        1.74 fF       not listed
   wb_a                            31 aF         110 aF
   wb_n_a                          131 aF        116 aF
   wb_n_a less wb_a                100 aF        6 aF
   A's own coarse plate (xa_gc)    1.79 fF       1.79 fF
   ==============================  ============  ============

A's own coarse plate coupled 1.79 fF across the 1.5 um then between the two
plates of one cell (1.72 fF across 1.8 um in the present layout, note 3.5). It
is written in the same cycle as the fine gate is sampled, so it is part of
every register's transfer and is not shielded.

In the hold bench A holds +10 uA and B is written from -10 to +10 uA. A then
moved 0.72 nA at tt, 0.40 nA at ss_cold and 1.04 nA at ff_hot
(neighbour_write, at most 5 nA, same runs as in 7.1).

``signoff run signoff/regfile.toml -j 1`` on commit 7bd6326 passed, with DRC
clean, an LVS match and regfile_sd_error at 0.025, 0.017 and 0.054 %FS at tt,
ss_cold and ff_hot (at most 0.5 %FS). The planted fault fine_tap_on_drain,
regenerated for the moved lines, still fails LVS. The run took 768 CPU-
seconds. The same run on 1e35da0, with the drive lines straddling the gf
riser, gave the same figures within 0.001 %FS.

7.5 Droop with same-sign data
-----------------------------

The droop bench now runs three times at ff_hot: A at +10 uA and B at -10 uA
with the others at zero, every memory at +10 uA, and every memory at -10 uA.
It is written by ``benches/gen/droop.py``, and each run writes every memory in
cycles 1 to 7 and reads A and B 26 cycles apart. The first run keeps the
hold-node prints at 2.5 us and the waveform file. The table below gives the
moves over 5.2 us from the run ``signoff sim signoff/zinap.toml droop --corner
ff_hot`` on commit b2fedba (968 CPU-seconds). The same run on 1e35da0, with
the drive lines straddling the gf riser, gave the same figures within 0.03 nA.

.. table:: Droop at ff_hot (droop, at most 1 %FS)

   ===============  ==========  ==========
   Run              A           B
   ===============  ==========  ==========
   Mixed            +8.83 nA    -14.63 nA
   All at +10 uA    +8.82 nA    +8.72 nA
   All at -10 uA    -14.60 nA   -14.64 nA
   ===============  ==========  ==========

droop_pct is the largest of the six, 0.146 %FS. With park held by the driver
the sign of the other memories moves a held register by less than 0.1 nA.
Before the driver the two held signs loaded park in opposite directions and
cancelled (design review, third round, finding 16).

7.6 Supply power and bench time
-------------------------------

The program bench at tt gives 296 to 298 uW over IN = -10, 0 and +10 uA (263
uW before), so the bias block adds about 34 uW: 12.5 uA for the vcn line and
diode, 6 uA for vcp, 8.4 uA for the park amplifier and about 1.7 uA more in
the followers and level shifts. That is 17 uW over the plan's budget of 280 uW
and 25 % under the specification's 400 uW. At ff_hot it is 348 to 349 uW.

The table below gives the other rows that the bias block feeds, rerun after
the change on the extracted register file. Commits 46a35f8, 251bd3f and
1e35da0 have the drive lines straddling the gf riser, and the comparator and
multiplier benches hold no register file. The program runs used ``--samples 0
--at fclk_mhz=5 --at iin_ua=-10,0,10``.

.. table:: Rows rerun after the bias change

   ===========  ========  ====================  =================  ===========  ==========
   Bench        Corner    Figure                Value              Commit       CPU-s
   ===========  ========  ====================  =================  ===========  ==========
   program      tt        error_pct             0.04, 0.10, 0.21   7bd6326      295
   program      ff_hot    error_pct             0.18, 0.02, 0.21   7bd6326      247
   transfer     tt        sd_error_pct          0.017              75a77df      334
   transfer     ss_cold   sd_error_pct          0.015              251bd3f      674 (two)
   transfer     ff_hot    sd_error_pct          0.049              251bd3f
   noise        tt        noise_na              25.4               75a77df      37 (three)
   noise        ss_cold   noise_na              23.3               75a77df
   noise        ff_hot    noise_na              28.0               75a77df
   comparator   tt        phase_margin_deg      95.0               46a35f8      5 (three)
   comparator   ss_cold   phase_margin_deg      95.1               46a35f8
   comparator   ff_hot    phase_margin_deg      93.5               46a35f8
   compare      tt        wrong_signs           0                  75a77df      167
   compare      tt        idle_park_uv          3.3                75a77df
   multiplier   tt        mult_error_max_na     2.8                1e35da0      51
   ===========  ========  ====================  =================  ===========  ==========

At tt the program's C at IN = 0 is -10.4 nA on 7bd6326 and was -12.1 nA with
the drive lines straddling the gf riser (1e35da0). A run on 7314080, whose
circuits are those of 1e35da0, with the register file drawn as before (``--at
iin_ua=0``, GDS rebuilt from the earlier layout script for that run only) gave
-1.8 nA. The two shielded layouts differ tenfold in drive-line coupling and
agree within 2 nA, so the change comes with the shield or the wider cell. The
cause was not traced.

Compare and the multiplier were not rerun at ss_cold and ff_hot, and no
crossed corner, mismatch sample, trim or model run was made.

The hold bench takes 343 to 433 CPU-seconds a corner (10 to 13 a cycle), and
the droop bench at ff_hot 968 to 1,090 CPU-seconds for its three runs of 36
cycles, against 293 CPU-seconds for the single 31-cycle run at tt before.


8. Trim on the element's bus and simulation time
================================================

The trim rows (comparator_offset_trimmed, comparator_offset_untrimmed and
trim_over_supply) come from ``benches/trim.sp``. It simulates the element of
``benches/include/trim_bus.sp``, which holds the blocks and estimated wire
loads of zinap_core with the decoder cut down to the cells that the bench's
words use: the clear word, writes of A and B, and compares. The multiplier is
on the bus and parked after the clear, the I/O switch is open with the pixel
source (100 Mohm, 0.5 pF) on io, and ``cest_bus`` and the drive-line loads are
those of zinap_core. The test current of the bisections enters the bus from an
ideal source that adds no load.

Each sample takes three transients at tt, each starting from the clear word.

.. table:: Transients of one trim sample

   ===  ======  ==============================================  ===========================
   Run  Supply  Words after the clear                           Cases bisected
   ===  ======  ==============================================  ===========================
   0    1.20 V  start, four compares of the search, then the    trimmed flip, then code 8
                bench's compares                                where the code is not 8
   1    1.08 V  write A, write B, compares                      A, then A and B
   2    1.32 V  write A, write B, compares                      A, then A and B
   ===  ======  ==============================================  ===========================

A transient stops at every cycle edge from the bench's first compare on. The
control section reads cmp_out at 195 ns of the compare that ended, sets the
test current for the next compare with ``alter`` and resumes, so every
decision comes from a compare that follows a full cycle, as a tester's
compare does. The search in run 0 is zinap_trim_sar in Icarus through
d_cosim, after reset, the clear word and start with no memory and no input on
the bus, at 1.20 V and 27 C. Its compare bit and the bench's are ORed into the
ICW's cmp bit by a kit gate. Where the code found is not 8, the logic is then
held in reset, which gives code 8 with the search sink off, for the untrimmed
offset. The windows follow note 2.6, with three changes. The trimmed flip
comes first, centred on zero with 5 steps over +-80 nA. The flip at code 8 is
centred on the trimmed flip plus (code - 8) x 150 nA with 4 steps over
+-40 nA, and 1.32 V with A is centred on the trimmed flip.

8.1 Reduced element against zinap_core
--------------------------------------

``benches/trim_compare.sp`` runs the same body on either element with two more
steps in every bisection, so the trimmed flip is resolved to 1.25 nA and the
supply cases to 2.5 nA. The two runs below were made on commit 5ab490a at tt
with nominal devices and reltol 1e-3, from a copy of the crossed-corner
configuration with the same options and benches, and correspond to

``signoff sim corners/crossings.toml trim_compare --corner tt --samples 0 --at core=0,1``

The flips of the two elements are compared in the table below (extracted
register file, every other block from its schematic).

.. table:: Trim flips of the reduced element and of zinap_core, tt, nominal devices

   ==========================  ============  ===============  ==========
   Case                        zinap_core    Reduced element  Difference
   ==========================  ============  ===============  ==========
   1.20 V, search's code (8)   +3.1 nA       -0.6 nA          3.8 nA
   1.08 V, A                   -28.1 nA      -24.4 nA         3.8 nA
   1.08 V, A and B             -56.9 nA      -53.1 nA         3.8 nA
   1.32 V, A                   +9.4 nA       +10.6 nA         1.3 nA
   1.32 V, A and B             +15.6 nA      +16.9 nA         1.3 nA
   ==========================  ============  ===============  ==========

Every case agrees within 3.8 nA. The search found code 8 on both. Both
elements ran at the same tolerance, so the comparison holds although reltol
1e-3 reads the trimmed flip low (note 8.3). The core
run took 237 CPU-seconds and the reduced one 148. With the trim bench's own
steps (commit 9231f8b, same options) zinap_core read +2.5 nA at code 8 and
47.5 nA over supply, and the reduced element -2.5 nA and 52.5 nA. The earlier
bench, with 0.8 pF wired onto the bus and no multiplier, read -17.5 nA at
code 8 and 65 nA over supply at reltol 1e-4 (note 1.15).

8.2 Compare history
-------------------

A decision depends on the compares before it. In the core run with the
trim bench's own steps, the first compare with A and B selected at 1.08 V
read low at -52.5 nA, while the run with finer steps read high at -53.1 nA and
at -55.6 nA in its fourth and fifth compares of that case, so the two flips
were -47.5 and -56.9 nA. The first of these compares was the first after B's
select closed again. The tester's compares carry the same history, and the
bench keeps it, so a supply case is uncertain by at least 3 nA beyond its
bisection step.

8.3 Bench time
--------------

The earlier bench took 128 CPU-seconds for a nominal sample at reltol 1e-4
(note 5.4), with a fresh transient and operating point for each of its 21
bisection steps. The present bench has three operating points a sample and
about 28 cycles of 200 ns, but its element has 367 transistors against about
265, so a cycle costs more. The CPU of one nominal sample at tt is given in
the table below (``signoff sim signoff/zinap.toml trim --corner tt --samples 0
-j 1`` under ``/usr/bin/time``, on a machine shared with other runs).

.. table:: CPU of one nominal trim sample at tt

   ==============================  ===========  =======  ==================
   Bench                           Options      CPU      Commit
   ==============================  ===========  =======  ==================
   fresh transient for each step   reltol 1e-4  128 s    (note 5.4)
   one transient a run             reltol 1e-4  176 s    5ab490a
   one transient a run             reltol 1e-3  102 s    9231f8b
   ==============================  ===========  =======  ==================

Four set-up choices were priced on scratch copies of the generated deck in
plain ngspice. ngspice cuts trtol to 1 wherever XSPICE devices are present,
and the search transient (clear and four compares) then took 42 s at
reltol 1e-3. ``option xtrtol=7`` keeps the default for it and took 21 s with the
same code. Issuing phb only in the cycles that write took five static compare
cycles from 40 s to 34 s at reltol 1e-4, and reltol 1e-3 took them to 22 s.
A maximum step of 10 ns in place of 4 ns gave the same flips in every case and
no saving (150 s against 147 s with the finer steps of note 8.1), because the
steps cluster at the phase edges.

reltol 1e-3 is not accurate enough for this bench. Run 0 alone, with the
finer steps of note 8.1 and nominal devices at tt, read the trimmed flip at
-0.6 nA with reltol 1e-3 and at +6.9 nA with both 1e-4 and 1e-5 (scratch
copies of the generated deck of commit 5ab490a that differ only in reltol).
The supply cases read the same at 1e-3 and 1e-4 with the bench's own steps.
The bench therefore sets reltol 1e-4 in its control section from commit
63b80d0, where the configuration sets 1e-3 (note 8.7), and a nominal sample
costs about 176 CPU-seconds. That is over the earlier bench's 128 s and over
the aim of about 60 s, because the bus now carries the whole element's load.

8.4 Trim over 30 samples
------------------------

The trim bench was run over the 30 fixed-seed mismatch samples at tt on
commit 5ab490a, with reltol 1e-3 in the configuration and in the bench, with

``signoff sim signoff/zinap.toml trim --corner tt --samples 30 --out build/sim_trim30 -j 1``

and every sample meets both limits. The results are given in the table below
(extracted register file, every other block from its schematic).

.. table:: Trim over 30 mismatch samples at tt, commit 5ab490a, reltol 1e-3

   ===========================  ===========  =================  ==========
   Figure                       Limit        Result             Where
   ===========================  ===========  =================  ==========
   offset after trim            100 nA       67.5 nA (code 8)   sample 23
   offset over supply           100 nA       97.5 nA            sample 3
   offset before trim           reported     +9.5 nA mean,      all
                                             81.0 nA 3 sigma
   ===========================  ===========  =================  ==========

The search kept code 8 in every sample. The worst supply case is 1.08 V with
A and B in sample 3, whose flip went from -27.5 nA trimmed to -52.5 nA with A
and -97.5 nA with A and B. The run took 3,249 CPU-seconds, 108 s a sample.
Samples are not comparable by number with note 1.15, because the element now
has more devices to draw. The bench of commit 63b80d0 runs at reltol 1e-4 and
has not been run over the 30 samples, which would take about 88 CPU-minutes.
Note 8.3 shows a 7.5 nA difference between the two tolerances in the trimmed
flip at tt, so the supply figure of sample 3 is within that of the limit.

8.5 Crossed corners
-------------------

The two fs crossings nearest the limit in section 4 were run again on the
present bench, on commit 63b80d0 with nominal devices, with

``signoff sim corners/crossings.toml trim --corner fs_cold_low,fs_hot_low --samples 0 --out build/sim_x_trim -j 1``

which took 223 CPU-seconds for both. The flips of each case are given in the
table below. The search runs at the corner's own supply (1.08 V) and kept
code 8 at both.

.. table:: Trim flips at the fs crossings, nominal devices

   ===========  =======  ========  ========  =============  ========  =============
   Corner       Limit    Trimmed   1.08 V A  1.08 V A, B    1.32 V A  1.32 V A, B
   ===========  =======  ========  ========  =============  ========  =============
   fs_cold_low  100 nA   +2.5 nA   -52.5 nA  -107.5 nA      -12.5 nA  -27.5 nA
   fs_hot_low   100 nA   +2.5 nA   -42.5 nA  -77.5 nA       -12.5 nA  -7.5 nA
   ===========  =======  ========  ========  =============  ========  =============

The trim over supply still misses at fs_cold_low with 107.5 nA. Each
zero-written register selected at 1.08 V moves the flip by about -55 nA there
and by about -35 to -45 nA at fs_hot_low, against -25 to -30 nA at tt
(note 8.1), so the miss comes from the zero error of the registers, not from
the comparator or the trim. The registers are not changed here, and the miss
stays an open item.

8.6 The earlier bisection shift
-------------------------------

Note 5.4 records a variant that read every offset about 7.5 nA higher when its
bisection steps ran in one transient. Three runs of the reduced element at tt
with nominal devices, code 8 and steps of 1.25 nA over +-80 nA, all at
reltol 1e-3, compare the ways a decision can be reached. Two of them are
scratch decks made from the generated deck of commit 5ab490a, with a fresh
transient and operating point for each step.

.. table:: Flip at code 8 by the compare that precedes the decision

   ==================================================  ==========
   Decision taken in                                   Flip
   ==================================================  ==========
   one transient, after the search's four compares     -0.6 nA
   a fresh transient, first compare after full clear   +3.1 nA
   a fresh transient, first compare after 40 ns clear  +1.9 nA
   ==================================================  ==========

The compares before a decision move it by up to 3.8 nA here (note 8.2), and
the shortened clear of the earlier bench by 1.3 nA. Neither accounts for the
7.5 nA of note 5.4, and the bench of that note no longer exists, so its cause
is not known. The present bench takes every decision as the tester does, in a
compare that follows other full cycles.

8.7 Simulation tolerance
------------------------

Both configurations now set ``method=gear reltol=1e-3 rshunt=1e12`` in place
of reltol 1e-4. Each figure that the change can move was simulated with both
values on commit 5ab490a, whose decks other than the trim bench's are those of
e5781b3. The runs at 1e-3 used copies of the configurations that differ only
in reltol, with

``signoff sim CONFIG BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 1``

(the program with ``--at fclk_mhz=5 --at iin_ua=-10,0,10``, the droop at
ff_hot alone), and the runs at 1e-4 are the price runs of note 8.8 at tt and
the same commands at ss_cold and ff_hot. The results are given in the table
below. The register file is the extraction in every bench that holds it.

.. table:: Figures at reltol 1e-4 and 1e-3

   ==================================== ================== ========== ==========
   Figure                               Corner, IN         1e-4       1e-3
   ==================================== ================== ========== ==========
   program error_pct (%FS)              tt, -10 uA         0.4147     0.4114
   program error_pct (%FS)              tt, +0 uA          0.2658     0.2614
   program error_pct (%FS)              tt, +10 uA         0.1863     0.1835
   program error_pct (%FS)              ss_cold, -10 uA    0.2437     0.2388
   program error_pct (%FS)              ss_cold, +0 uA     0.0982     0.0907
   program error_pct (%FS)              ss_cold, +10 uA    0.0997     0.0993
   program error_pct (%FS)              ff_hot, -10 uA     0.8272     0.8537
   program error_pct (%FS)              ff_hot, +0 uA      0.5720     0.5807
   program error_pct (%FS)              ff_hot, +10 uA     0.4277     0.4130
   transfer sd_error_pct (%FS)          tt                 0.0184     0.0188
   transfer sd_error_pct (%FS)          ss_cold            0.1211     0.1210
   transfer sd_error_pct (%FS)          ff_hot             0.0763     0.0798
   pattern error_pct (%FS)              tt                 0.2622     0.2671
   pattern error_pct (%FS)              ss_cold            0.5443     0.5426
   pattern error_pct (%FS)              ff_hot             0.4415     0.4484
   noise noise_na (nA)                  tt                 25.61      25.61
   noise noise_na (nA)                  ss_cold            22.98      22.98
   noise noise_na (nA)                  ff_hot             28.58      28.58
   droop droop_pct (%FS)                ff_hot             0.1448     0.1450
   compare wrong_signs                  tt                 0          0
   compare wrong_signs                  ss_cold            0          0
   compare wrong_signs                  ff_hot             0          0
   compare idle_park_uv (uV)            tt                 1.8        2.0
   compare idle_park_uv (uV)            ss_cold            7.0        7.2
   compare idle_park_uv (uV)            ff_hot             7.7        7.7
   multiplier mult_error_max_na (nA)    tt                 3.43       2.90
   multiplier mult_error_max_na (nA)    ss_cold            1.88       2.20
   multiplier mult_error_max_na (nA)    ff_hot             22.70      22.71
   regfile sd_error_pct (%FS)           tt                 0.0592     0.0596
   regfile sd_error_pct (%FS)           ss_cold            0.1391     0.1400
   regfile sd_error_pct (%FS)           ff_hot             0.0584     0.0595
   ==================================== ================== ========== ==========

Every figure moves by at most 0.027 %FS where it is given in %FS (the
program at ff_hot and -10 uA), by 0.53 nA in the multiplier ratio and by
0.2 uV in the idle park, and the program's power by at most 0.07 uW. The
noise is the same to the last digit, because it comes from .noise at an
operating point. The trim bench is the exception (note 8.3) and keeps
reltol 1e-4 in its own control section. No other option was tried on these
benches. trtol, chgtol and the matrix solver stay at their defaults, and no
bench's maximum step was changed, because each is set by the deck's own tran
line.

8.8 CPU of the CI
-----------------

Every bench was priced once at tt on commit 5ab490a (with the configuration's
reltol 1e-4 of that time) with

``/usr/bin/time -f "%U %S %e" signoff sim signoff/zinap.toml BENCH --corner tt --samples 0 --out build/price_BENCH -j 1``

(the program at ``--at fclk_mhz=5 --at iin_ua=-10`` alone, the register file
from ``signoff/regfile.toml``). The machine was shared with other runs, and the
program took 100 CPU-seconds here against 79 s on an idle machine. The model
and Sobel benches were not priced, because each runs its block decks side by
side. The model's share is the 5.7 CPU-minutes a corner of note 6.3, and the
Sobel bench's is estimated from its block decks alone. The runs of each bench
in CI are counted from the configuration: the program runs 27 times for the
program row (program_tt and power share its runs at tt), 27 times at 10 MHz,
20 times for program_mismatch and 9 times for the x1/4 fault, and the trim
bench runs its 30 samples and its nominal run at each corner. The ratio is
the CPU at reltol 1e-3 over that at 1e-4 for the same runs at the three
corners (note 8.7). In the table below a run's CPU is in seconds at tt and
reltol 1e-4, and the present and chosen set-ups are in CPU-minutes. The chosen
set-up is reltol 1e-3 in both configurations with the trim bench of this
section at reltol 1e-4.

.. table:: CPU of the CI by bench, CPU-minutes at the prices measured here

   ============== ===== ========= ========== ====== ========== ==========================
   Bench          Runs  CPU a run Present    Ratio  Chosen     Source of the ratio
   ============== ===== ========= ========== ====== ========== ==========================
   program        83    100       138.7      0.58   80.2       measured
   trim           33    128       70.4       1.38   96.8       note 5.4, 176 s at 1e-4
   model          6     342       34.2       0.58   19.8       note 6.3, program ratio
   transfer       6     375       37.5       0.61   23.0       measured
   regfile        3     317       15.8       0.63   10.0       measured
   pattern        3     253       12.7       0.67   8.5        measured
   multiplier     13    47        10.2       1.01   10.2       measured
   compare        3     163       8.2        0.66   5.4        measured
   droop_compare  1     390       6.5        0.54   3.5        droop ratio
   droop          1     279       4.7        0.54   2.5        measured at ff_hot
   sobel          1     165       2.8        0.58   1.6        estimated, program ratio
   sar_flow       1     115       1.9        1.00   1.9        no simulation
   noise          3     22        1.1        0.79   0.9        measured
   comparator     3     2         0.1        1.00   0.1        ac only
   sar_bench      2     2         0.1        1.00   0.1        Icarus
   total                          345               265
   ============== ===== ========= ========== ====== ========== ==========================

The prices sum to 345 CPU-minutes for the present set-up against the 230
and 239 measured in the two clean-clone runs, so they read about 1.47
times high, from the shared machine and from the 10 MHz runs, which are
counted at the 5 MHz price. Scaled by the same factor, the set-up chosen here
comes to about 180 CPU-minutes, with the trim bench the largest share.
With the trim bench at reltol 1e-3 as well it would be about 155. The
program's tran line caps its step at 1 ns, and a cap of 5 ns cut a run from
79 s to 70 s while moving error_pct by 0.009 %FS (Tool notes for ZINAP,
ngspice). The program deck keeps its 1 ns cap.


8.9 Trim over 30 samples on the merged element
----------------------------------------------

In the clean-clone run of ``.ci/run`` on commit 0499501, with the bias lines
of section 7, the phase-gap park of note 9.1 in the decoder and in the
reduced element, and the trim bench at reltol 1e-4, the trim rows over the 30
samples at tt gave the figures below.

.. table:: Trim over 30 samples at tt, commit 0499501

   ===========================  ===========  =================  ==========
   Figure                       Limit        Result             Where
   ===========================  ===========  =================  ==========
   offset after trim            100 nA       57.5 nA (code 8)   sample 9
   offset over supply           100 nA       112.5 nA           sample 26
   offset before trim           reported     -72 to +79 nA,     all
                                             3 sigma about
                                             the mean
   ===========================  ===========  =================  ==========

Seven of the 30 samples exceed 100 nA over supply, every one at 1.08 V with A
and B selected. In sample 26 the flip went from -32.5 nA trimmed to -77.5 nA
with A and -112.5 nA with A and B at 1.08 V. The same comparison as in note
8.1, rerun on the merged element at reltol 1e-4 with nominal devices
(``signoff sim corners/crossings.toml trim_compare --corner tt --samples 0
--at core=0,1`` on the tree of commit 0499501, 385 CPU-seconds for both),
agrees within 2.5 nA in every case, as the table below shows.

.. table:: Trim flips of the merged reduced element and zinap_core, tt, nominal devices

   ==========================  ============  ===============  ==========
   Case                        zinap_core    Reduced element  Difference
   ==========================  ============  ===============  ==========
   1.20 V, search's code (8)   +6.9 nA       +6.9 nA          0.0 nA
   1.08 V, A                   -36.9 nA      -34.4 nA         2.5 nA
   1.08 V, A and B             -75.6 nA      -73.1 nA         2.5 nA
   1.32 V, A                   +10.6 nA      +10.6 nA         0.0 nA
   1.32 V, A and B             +14.4 nA      +14.4 nA         0.0 nA
   ==========================  ============  ===============  ==========

Each zero-written register selected at 1.08 V now moves the flip by about
-39 nA with nominal devices, against -24 to -29 nA on commit 5ab490a (note
8.1). The bias lines and the phase-gap park both change how a register is
written from the empty bus, and which of them moved it has not been traced.
The row is listed as missed, and no attempt at the registers' zero error at
1.08 V has been made yet. In the same run the operating point of the 1.08 V
transient converged only by ngspice's transient fallback in samples 1, 8, 22
and 28, after gmin and source stepping failed. Their figures lie within the
spread of the other samples, and the cause has not been traced.

8.10 CPU of the CI, measured
----------------------------

The clean-clone run of ``.ci/run`` on commit 0499501 took 387 CPU-minutes
(57 minutes on 8 cores), against the 180 projected in note 8.8 before the rows
of sections 7 and 9 were added. The trim bench at reltol 1e-4 on the larger
element, the hold bench and the droop bench's three runs account for most of
the difference, and the projection's scale factor of 1.47 did not hold. The
program deck then took KLU and a 2 ns step cap (a run at tt from 67 to 53
CPU-seconds, error_pct at IN = -10 uA moved by 0.0002, 0.0005 and 0.0027 %FS
at tt, ss_cold and ff_hot in plain ngspice on that run's decks). A 5 ns cap
stopped at ibias with a time step too small. The README gives the CPU by
bench of the run it names, and the item stays open.


9. 10 MHz mode and io range
===========================

The 10 MHz mode runs the cycle of the architecture, section 4, at 100 ns, with
one rule of its own: a write of M holds its word (w_m, s_m1 and the source's s
bits) for two cycles. The bus is parked in the phase gap of every write at
both clock rates. Figures below are from the extracted register file with
every other block on the schematic and nominal devices.

9.1 Phase-gap park
------------------

The decoder asserts idle while any w bit is set and neither phase is high, as
well as when nothing touches the bus. The idle switch of the bus clamp then
ties the bus to park between the phases, so a fine write switch closes on a
bus near vref. Each phase term falls with the raw phase at the decoder's
input and rises only after the buffered phase has fallen through four more
stages. A kit delay gate (sg13g2_dlygate4sd3_1) ahead of each phase buffer
holds every write drive back, so idle is released before a write switch
closes and is asserted after it has opened.

A first version used the shorter sg13g2_dlygate4sd1_1 ahead of the phase
buffers and a two-stage buffer for the late phase. At ff_hot idle_n then rose
only 32 ps before wb_n_m fell and idle rose 90 ps after wa_m fell (50 %
crossings, scratch deck). The longer delay gate and a four-stage late phase
gave the margins below.

The margins are measured in M's write (cycle 2) of the program at 10 MHz and
IN = -10 uA, at the 50 % crossings, with a scratch copy of the program bench
that adds the crossing measures (the tree of commit 610e211).

.. table:: Phase-gap park timing at 10 MHz

   ======================================  =========  ========
   Edges                                   ss_cold    ff_hot
   ======================================  =========  ========
   wa_m falls, then idle rises             353 ps     149 ps
   wa_n_m rises, then idle_n falls         620 ps     270 ps
   idle falls, then wb_m rises             645 ps     380 ps
   idle_n rises, then wb_n_m falls         350 ps     260 ps
   wb_m falls, then idle rises             397 ps     176 ps
   wb_n_m rises, then idle_n falls         640 ps     280 ps
   idle falls, then wa_b rises (cycle 4)   689 ps     402 ps
   idle_n rises, then wa_n_b falls         360 ps     260 ps
   bus against park as wb_n_m falls        +0.2 mV    -15.4 mV
   ======================================  =========  ========

Each edge pair keeps its order at both corners. At ff_hot the 5 ns gap
leaves the bus 15 mV from park when the fine write switch closes.

At 5 MHz the park lasts about 10 ns a write. The program rows stay met at
every corner, 0.77 %FS worst (ff_hot, IN = -10 uA) against 0.83 %FS before the
park, and the supply power at tt is 263 to 264 uW over the nine inputs
(``signoff sim signoff/zinap.toml program --corner tt,ss_cold,ff_hot
--samples 0 --at fclk_mhz=5 --at iin_ua=-10,...,10`` on commit 610e211, 163
CPU-s a run on a shared machine).
At tt the transfer bench gave 0.018 %FS and the compare bench no wrong sign
with the bus 3.5 uV from park after the idle cycle (``signoff sim
signoff/zinap.toml transfer compare --corner tt --samples 0`` on commit
69a043c). The pattern, noise, droop and droop_compare benches and the planted
faults were not rerun with the park.

9.2 Two-cycle write of M
------------------------

With the phase-gap park, M's write at 10 MHz still moved by about 85 nA
between one and two cycles, well over the 20 nA that the mode allows. At
ff_hot and IN = -10 uA the program gave 1.31 %FS with a one-cycle write of M
and 0.67 %FS with a two-cycle write, so C moved by 64 nA, which is M's move
times its weight of 3/4 in C. These two runs used a scratch copy of the bias
block outside the project with eight times the vcn diode current (its mirror
and diode each given m = 8), because the committed bias block is being
reworked elsewhere, and the decoder still had the two-stage late phase of the
first version above. With the committed bias block the two-cycle write gave
1.05 %FS at ff_hot and 0.50 %FS at ss_cold for the same input.

The program bench writes M for two cycles whenever fclk_mhz is above 7.5
(parameter m_extra), so its 10 MHz program takes eight cycles. The 5 MHz
program is unchanged.

The row program_10mhz with the committed bias block gave the results below
(``signoff sim signoff/zinap.toml program --corner ff_hot,ss_cold --samples 0
--at fclk_mhz=10 --at iin_ua=-10,...,10`` on commit f7186aa, 164 CPU-s a run).
Every value is met. The nine values at tt were not run here.

.. table:: Program error at 10 MHz with the two-cycle write of M

   ========  =========  =========
   IN        ss_cold    ff_hot
   ========  =========  =========
   -10 uA    0.501 %FS  1.049 %FS
   -7.5 uA   0.300 %FS  0.854 %FS
   -5 uA     0.130 %FS  0.669 %FS
   -2.5 uA   0.025 %FS  0.474 %FS
   0         0.171 %FS  0.280 %FS
   +2.5 uA   0.310 %FS  0.099 %FS
   +5 uA     0.448 %FS  0.074 %FS
   +7.5 uA   0.585 %FS  0.241 %FS
   +10 uA    0.749 %FS  0.408 %FS
   ========  =========  =========

9.3 io range
------------

The testbench's ammeter and the input source's return are fixed sources. A
control section in the harness takes v(vref) from an operating point of the
same netlist, sets both sources to it with ``alterparam`` and resets the
circuit, so the value survives the resets of the transfer bench. The
io_range deck moves the ammeter by meter_mv from that value, and the input's
return stays at it. The operating point and the reset cost 3.7 CPU-s a deck
at tt (6.0 s against 2.3 s for reading the same netlist alone, plain ngspice
on a program run's deck). The value at each corner is given below.

.. table:: vref at the operating point

   =========  ========
   Corner     vref
   =========  ========
   tt         662.7 mV
   ss_cold    494.5 mV
   ff_hot     850.4 mV
   =========  ========

The row io_range runs the program at 5 MHz and IN = -10 uA with the ammeter
20 mV below and above vref. The results are from
``signoff sim signoff/zinap.toml io_range --corner tt,ss_cold,ff_hot`` on
commit 610e211.

.. table:: Program error with the ammeter away from vref

   =========  ============  ============  ==============
   Corner     -20 mV        +20 mV        Slope
   =========  ============  ============  ==============
   tt         0.568 %FS     0.219 %FS     0.87 nA/mV
   ss_cold    0.423 %FS     0.086 %FS     0.84 nA/mV
   ff_hot     0.976 %FS     0.544 %FS     1.08 nA/mV
   =========  ============  ============  ==============

C moves by about 1 nA for each mV of io, as the output conductance of about
1 uS predicts. io may therefore lie within vref +-20 mV at every corner with
the program row met.


10. CPU of the CI
=================

CI runs ``signoff run`` on signoff/zinap.toml and signoff/regfile.toml. The
clean-clone run of bbbb9d1 took 392 CPU-minutes (README, section 2.2), and CI
must stay within 180, of which the element's benches may take 120 so that
the 4x4 array's 60 fit. About 91 % of a run is device evaluation, so a run
costs about its devices times its Newton iterations. The set-up levers of
note 10.2 act on both, and the faults and what the benches simulate set the
number of runs.

Every price below is the user and system time of one bench at one corner,

``/usr/bin/time -f "%U %S %e" signoff sim CONFIG BENCH --corner CORNER --samples 0 --out build/RUN -j 1``

with at most three such runs at a time on a machine shared with other runs.
The present set-up is that of commit 2bb56e0. The chosen set-up was run on
copies of the tree whose deck of each bench is that of commit ac0deed, except
that the pattern runs took gear from a copy of the harness without trap, which
the pattern deck's own option line now sets. The model bench ran its decks
one after another (``ZINAP_MODEL_JOBS=1``). The register file is the
extraction in every bench that holds it, with every other block from its
schematic and nominal devices.

10.1 Price by bench
-------------------

The runs of each bench in CI are counted from the two configurations. The
program runs 27 times at 5 MHz for the program row (program_tt and power
share its runs at tt), 20 times at 5 MHz for program_mismatch (10 samples at
two inputs) and 27 times at 10 MHz for program_10mhz. io_range runs two
ammeter values at three corners. A fault reruns its row at every corner of
that row, so the faults appear in note 10.6 and not here. An element-cycle is
one clock cycle of one element. The trim and multiplier benches are set up
elsewhere and were priced once at tt on commit 2bb56e0 (the trim bench with
its nominal devices). The table below gives a run's price at tt, or at ff_hot
for droop and droop_compare, which run there alone, with the present set-up
and with the chosen one of note 10.2.

.. table:: Price of a run by bench

   =================== ====== =============== ============ ============
   Bench               Runs   Element-cycles  Present      Chosen
                              a run           (CPU-s)      (CPU-s)
   =================== ====== =============== ============ ============
   program, 5 MHz      47     7               60           39
   program, 10 MHz     27     8 (of 100 ns)   65           56
   io_range            6      7               61           37
   transfer            3      27              308          117
   pattern             3      19              179          126
   hold                3      34              329          139
   droop               1      108             805          339
   droop_compare       1      33              253          110
   compare             3      11              124          45
   regfile             3      37              125          78
   model               3      49              364          209
   sobel               1      28              186          97
   noise               3      none            13           13
   trim                30     none            187          owned elsewhere
   multiplier          13     none            37           owned elsewhere
   =================== ====== =============== ============ ============

The program's price at 5 MHz is that of io_range's runs and of the model
bench's program decks (56 to 60 CPU-s). The noise bench's price is that of the
model bench's noise deck, which is the same deck. The comparator and park loop
benches run an operating point and an ac analysis, take under a second of CPU
a run in CI, and were left as they are.

The program deck at tt and IN = -10 uA was split by lever in plain ngspice,
with ``rusage all`` after its ``tran`` line, on the model bench's program deck
of the same run, as the table below shows. Iterations are the better measure,
because the machine's load moved the seconds between runs.

.. table:: The program deck by lever, tt, IN = -10 uA

   ================================ =========== =========== ========== ==========
   Set-up                           Newton      Timepoints  Rejected   Analysis
                                    iterations                         (CPU-s)
   ================================ =========== =========== ========== ==========
   gear, controller, 2 ns (present) 9,684       2,192       393        66.7
   gear, drive, 2 ns                8,890       2,172       405        53.7
   trap, drive, 2 ns (chosen)       6,576       1,556       193        34.2
   gear, drive, 20 ns (not taken)   8,128       1,686       403        38.0
   trap, drive, 20 ns (not taken)   5,400       1,076       206        24.8
   ================================ =========== =========== ========== ==========

Taking the controller's 80 devices out cuts the load time of an iteration by
about 15 %, and trap cuts the iterations by a quarter and the rejected steps
by half. The two 20 ns rows ran on the program bench's own deck of the same
tree, and were not taken (note 10.2).

10.2 Set-up levers
------------------

The controller's two kit inverters on each ICW bit and phase are replaced by
a 1 kohm source resistance between each PWL source, with its 1 ns edges, and
the decoder's input (zinap_drive in the controller include). That takes 80
devices out of every deck that includes the harness and out of the register
file bench. zinap_controller stays for the trim search. The harness sets
``method=trap`` after the configuration's gear, and the register file bench
sets it in its own deck, because signoff/zinap.toml also serves the trim and
multiplier benches. Every transient deck of the element sets KLU. The droop,
droop_compare, hold, compare and transfer decks and the model's block deck
let the step grow to 20 ns between the PWL breakpoints, so an idle hold or a
settled phase B is crossed in a few steps. The noise bench keeps the default
solver, because KLU breaks ``.noise``.

All the levers were first tried together on each bench, and the ones that
moved a figure too far were split. The table below gives those tries at
ss_cold, the corner where each moved most, against the present figure.

.. table:: Tries that were not taken, ss_cold

   ============================= ========================== ======== ======== ========
   Bench, input                  Set-up tried               Present  Tried    Move
   ============================= ========================== ======== ======== ========
   program 5 MHz, -10 uA         trap, drive, 20 ns         0.0301   0.0440   +0.0139
   program 5 MHz, +10 uA         trap, drive, 20 ns         0.2104   0.2246   +0.0142
   program 5 MHz, +10 uA         gear, drive, 20 ns         0.2104   0.1659   -0.0445
   program 5 MHz, -10 uA         trap, drive, 5 ns          0.0301   0.0408   +0.0107
   program 10 MHz, -10 uA        trap, drive, 2 ns          0.0174   0.0007   -0.0167
   program 10 MHz, -10 uA        trap, controller, 2 ns     0.0174   0.0035   -0.0139
   pattern                       trap, drive, 20 ns         0.1796   0.1952   +0.0156
   pattern                       trap, drive, 2 ns          0.1796   0.1927   +0.0131
   pattern                       trap, controller, 2 ns     0.1796   0.1883   +0.0087
   regfile                       trap, drive, 20 ns         0.0160   0.0278   +0.0119
   model agreement_pct           program at 20 ns           0.0268   0.0155   -0.0113
   ============================= ========================== ======== ======== ========

Every figure is in %FS, and a move is the change of the row's figure. The
program deck therefore keeps its 2 ns limit, and at 10 MHz it also keeps gear,
which its control section sets from the clock rate before the ``tran`` line. The pattern deck keeps gear with a 2 ns limit
(from 1 ns), and the register file bench keeps its 2 ns limit. A program at
10 MHz with trap and a 1 ns limit read 0.0002 %FS there, so the move at
10 MHz comes from trap and not from the step.

Every figure that the chosen set-up can move is given below at the three
corners, before (commit 2bb56e0) and after, from the commands of note 10 with
``--at fclk_mhz=5 --at iin_ua=-10,0,10`` for the program, ``--at fclk_mhz=10
--at iin_ua=-10`` for the 10 MHz program and ``--at fclk_mhz=5 --at
iin_ua=-10 --at meter_mv=-20,20`` for io_range. The program's figures at
5 MHz are those of the model bench's program decks, which are the program
bench's deck, and the noise figures those of its noise deck.

.. table:: Figures with the present and the chosen set-up

   ==================================== ================== ========== ==========
   Figure                               Corner, input      Present    Chosen
   ==================================== ================== ========== ==========
   program error_pct (%FS)              tt, -10 uA         0.0538     0.0490
   program error_pct (%FS)              tt, +0 uA          0.1317     0.1275
   program error_pct (%FS)              tt, +10 uA         0.2586     0.2542
   program error_pct (%FS)              ss_cold, -10 uA    0.0301     0.0290
   program error_pct (%FS)              ss_cold, +0 uA     0.0881     0.0950
   program error_pct (%FS)              ss_cold, +10 uA    0.2104     0.2099
   program error_pct (%FS)              ff_hot, -10 uA     0.1582     0.1548
   program error_pct (%FS)              ff_hot, +0 uA      0.0665     0.0719
   program error_pct (%FS)              ff_hot, +10 uA     0.2933     0.3011
   program power_uw (uW)                tt, -10 uA         299.49     299.53
   program power_uw (uW)                tt, +0 uA          298.16     298.19
   program power_uw (uW)                tt, +10 uA         299.23     299.26
   program error_pct at 10 MHz (%FS)    tt, -10 uA         0.1247     0.1185
   program error_pct at 10 MHz (%FS)    ss_cold, -10 uA    0.0174     0.0164
   program error_pct at 10 MHz (%FS)    ff_hot, -10 uA     0.1711     0.1655
   io_range error_pct (%FS)             tt, -20 mV         0.1173     0.1219
   io_range error_pct (%FS)             tt, +20 mV         0.2267     0.2218
   io_range error_pct (%FS)             ss_cold, -20 mV    0.1440     0.1450
   io_range error_pct (%FS)             ss_cold, +20 mV    0.2056     0.2043
   io_range error_pct (%FS)             ff_hot, -20 mV     0.3534     0.3498
   io_range error_pct (%FS)             ff_hot, +20 mV     0.0586     0.0619
   transfer sd_error_pct (%FS)          tt                 0.0272     0.0290
   transfer sd_error_pct (%FS)          ss_cold            0.0239     0.0248
   transfer sd_error_pct (%FS)          ff_hot             0.0607     0.0651
   pattern error_pct (%FS)              tt                 0.2242     0.2219
   pattern error_pct (%FS)              ss_cold            0.1796     0.1786
   pattern error_pct (%FS)              ff_hot             0.5317     0.5218
   hold hold_move_na (nA)               tt                 2.874      2.867
   hold hold_move_na (nA)               ss_cold            1.525      1.551
   hold hold_move_na (nA)               ff_hot             6.758      6.757
   hold neighbour_move_na (nA)          tt                 0.730      0.743
   hold neighbour_move_na (nA)          ss_cold            0.390      0.375
   hold neighbour_move_na (nA)          ff_hot             0.810      1.010
   hold park_load_mv (mV)               tt                 3.7320     3.7325
   hold park_load_mv (mV)               ss_cold            6.6080     6.6092
   hold park_load_mv (mV)               ff_hot             8.7772     8.7786
   droop droop_pct (%FS)                ff_hot             0.14663    0.14648
   droop_compare droop_pct (%FS)        ff_hot             0.13936    0.13918
   compare wrong_signs                  tt                 0          0
   compare wrong_signs                  ss_cold            0          0
   compare wrong_signs                  ff_hot             0          0
   compare idle_park_uv (uV)            tt                 6.0        3.8
   compare idle_park_uv (uV)            ss_cold            7.7        0.1
   compare idle_park_uv (uV)            ff_hot             9.4        6.1
   noise noise_na (nA)                  tt                 25.379     25.379
   noise noise_na (nA)                  ss_cold            23.303     23.303
   noise noise_na (nA)                  ff_hot             28.015     28.015
   model model_error_pct (%FS)          tt                 0.2913     0.2881
   model model_error_pct (%FS)          ss_cold            0.2141     0.2091
   model model_error_pct (%FS)          ff_hot             0.5732     0.5699
   model agreement_pct (%FS)            tt                 0.0800     0.0719
   model agreement_pct (%FS)            ss_cold            0.0268     0.0270
   model agreement_pct (%FS)            ff_hot             0.4150     0.4151
   sobel rms_error_pct (%)              tt                 1.902      1.896
   regfile sd_error_pct (%FS)           tt                 0.0255     0.0248
   regfile sd_error_pct (%FS)           ss_cold            0.0160     0.0161
   regfile sd_error_pct (%FS)           ff_hot             0.0540     0.0536
   ==================================== ================== ========== ==========

No figure in %FS moved by more than 0.0099 %FS (the pattern at ff_hot), with
the model's agreement at tt next at 0.0081 %FS. The hold figures moved by
at most 0.20 nA (neighbour_move_na at ff_hot) and 0.0014 mV, and the idle park
by at most 7.6 uV, against its limit of 10,000 uV. The power moved by
0.04 uW, and the noise not at all, because it comes from operating points.

10.3 Faults
-----------

A fault reruns its row at every corner of the row, so it is aimed at the
shortest row that catches the same slip at each of them. The x1/4 branch
built from two units moves the x1/2 + x1/4 output by 2.5 uA at 10 uA, which
the multiplier bench reads directly, so x4_branch_two_units now fails
multiplier_ratio (three runs of the multiplier bench) in place of program_tt
(nine runs of the program). Register A's fine write switch on pha was tried
on shorter rows than transfer_sd_error, but each missed it at some corner, so
it stays on transfer_sd_error, which the levers made cheaper. The fault on
the model's own row stays on the model bench. Each fault was run at every
corner of the row on a copy of the tree with its patch applied, with the
commands of note 10 (io_range with its own ``--at`` values), and the results
are given below.

.. table:: Faults at each corner

   ===================== =================== ========== ========== ========== ========
   Fault                 Row                 tt         ss_cold    ff_hot     Limit
   ===================== =================== ========== ========== ========== ========
   x4_branch_two_units   multiplier_ratio    2521.6 nA  2511.9 nA  2523.1 nA  40 nA
   fine_write_on_pha     transfer_sd_error   17.11 %FS  16.39 %FS  19.77 %FS  0.5 %FS
   fine_write_on_pha     io_range            14.77 %FS  0.339 %FS  37.05 %FS  2.5 %FS
   fine_write_on_pha     pattern             not run    0.512 %FS  not run    2.5 %FS
   fine_write_on_pha     compare_signs       0          not run    not run    0
   fine_write_on_pha     model_program       31.47 %FS  16.55 %FS  65.56 %FS  2.5 %FS
   ===================== =================== ========== ========== ========== ========

With the pha fault, io_range and pattern stay within their limits at ss_cold,
while transfer_sd_error, which takes the spread of A's error over nine
inputs, reads 16.39 %FS there. Why the fault moves the program and the
pattern so little at ss_cold was not traced. The compare sequence keeps its
signs at tt. Note that multiplier_ratio is a row of the multiplier bench, so a
resized multiplier must still fail it with the regenerated patch.

10.4 What the benches simulate
------------------------------

Every bench was read for cycles, transients and operating points that its
figures do not need. No row, sample, corner, input value, fault or gate was
removed, and nothing that a row measures was shortened. The findings are
listed below.

- The model bench's block deck ends in six hold cycles with the phases
  stopped, which ran at a 2 ns step. With the 20 ns limit they take a few
  steps each, and the block deck went from 171 to 80 CPU-s at tt.
- The droop bench holds for 24 cycles in each of its three runs and the
  hold bench runs 34 cycles. Both now cross the settled part of every cycle
  at up to 20 ns.
- Every deck that includes the harness finds vref at an operating point for
  the ammeter, resets the circuit and then finds the transient's own
  operating point. Setting the two sources with ``alter`` in place of the
  reset gave the same io_range figures to the last printed digit at tt and
  saved 0.7 CPU-s a run (about 2 %), so the reset was kept. The two operating
  points solve different circuits, because the ammeter's value is not known
  before the first.
- The transfer bench resets and finds a new operating point for each of its
  nine inputs, although the first cycle (the clear) is the same for all of
  them. Chaining the inputs in one transient would write A from a held value
  in place of a clear, so the bench was left as it is.
- The model bench runs the program deck at IN = -10, 0 and +10 uA, which the
  program bench also runs, and the Sobel bench runs the model bench's block
  and noise decks again at tt. Benches share no results, so both keep their
  decks.

10.5 Operating points
---------------------

The run.log of every run of this section, and each log of the model and Sobel
benches' decks, was searched for ngspice's "Transient op started". None has
it, and every operating point converged by Newton or by dynamic gmin stepping.
The runs cover the program at both clock rates, io_range, transfer, pattern,
hold, droop, droop_compare, compare, model (with the noise deck), Sobel and
the register file bench, at tt, ss_cold and ff_hot (droop and droop_compare at
ff_hot alone), before and after the change, with nominal devices. The
mismatch samples of program_mismatch and the noise, comparator and park loop
benches on their own were not run here. The multiplier bench, run at tt for
its price and with the x1/4 fault, reached its operating point by source
stepping after gmin stepping failed, and not by the transient fallback.

10.6 Projected CPU of the CI
----------------------------

The table below scales each bench's CPU-minutes in the clean-clone run of
bbbb9d1 (README, section 2.2) by its price ratio at tt from note 10.1 and by
its new number of runs. The trim and multiplier benches keep their present
price, because they are set up elsewhere.

.. table:: Projected CPU of the CI by bench

   ====================================== ===== ========== ========== ==========
   Bench                                  Runs  CPU-s a    Present    Projected
                                                run at tt  (CPU-min)  (CPU-min)
   ====================================== ===== ========== ========== ==========
   program                                74    39, 56     97.5       71.3
   trim (set up elsewhere)                30    187        89.0       89.0
   fault fine_write_on_pha, transfer      3     117        26.9       10.2
   model                                  3     209        25.1       14.4
   fault fine_write_on_pha_model, model   3     209        22.3       12.8
   hold                                   3     139        18.0       7.6
   droop                                  1     339        17.2       7.2
   fault x4_branch_two_units, multiplier  3     37         16.5       2.3
   transfer                               3     117        15.2       5.8
   pattern                                3     126        10.5       7.4
   multiplier (set up elsewhere)          13    37         9.8        9.8
   regfile (signoff/regfile.toml)         3     78         8.5        5.3
   io_range                               6     37         8.0        4.9
   compare                                3     45         6.8        2.5
   droop_compare                          1     110        5.3        2.3
   sobel                                  1     97         4.2        2.2
   sar_flow                               1                2.1        2.1
   noise                                  3     13         1.0        1.0
   park_loop                              3                0.7        0.7
   fault fine_tap_on_drain, LVS           1                0.1        0.1
   comparator                             3                0.1        0.1
   fault trim_half_held, sar_bench        1                0.0        0.0
   sar_bench                              1                0.0        0.0
   installs and layout                                     7.2        7.2
   whole CI                                                392        266
   element, without trim and multiplier                    293        167
   ====================================== ===== ========== ========== ==========

The runs are those of the chosen configuration, so x4_branch_two_units runs 3
times in place of 9. The program's two prices are at 5 and 10 MHz, and droop
and droop_compare are priced at ff_hot. A fault is scaled like the bench it
reruns, and x4_branch_two_units is priced at the multiplier bench's share a
run in the same CI run.

The element's benches come to about 167 CPU-minutes against 120, and CI to
about 266 against 180 with the trim and multiplier benches at their present
price. The targets are therefore missed. The program alone is 71 CPU-minutes,
because its 74 runs take 39 to 56 CPU-s each once the levers that its figures
allow are taken. The two faults that rerun the model and transfer benches add
23 more. The trap at 10 MHz that the check refused would save about 10, and
the step limits that it refused on the program, pattern and register file
benches about 9 more. The projection scales the shares of a single clean-clone
run, and only the next clean-clone run will show what CI really takes.


10.7 CPU of the CI, measured
----------------------------

The clean-clone run of ``.ci/run`` on commit b0a869c, which holds the set-up
of note 10.2, the faults of note 10.3, the multiplier bench of note 11.2 and
the trim bench of note 12.6, took 188 CPU-minutes (26.5 minutes on 8 cores),
against 392 in the run of bbbb9d1. The README gives each bench's share. The
projection of note 10.6 (266 CPU-minutes) held the trim and multiplier
benches at their earlier price, and those two benches now take about 65 and
6 CPU-minutes. The CI is still over its 180 CPU-minutes, and the element's
benches, which are all of it, over their 120. A second clean-clone run of
aba7fc4, which differs from b0a869c in one design note's wording, was pinned
to two cores with taskset and took 233 CPU-minutes and 118.5 minutes of wall
time, with both configurations in SIGNOFF PASS. It fits a two-core CI's 120
minutes by 1.5 minutes only. The attempts are given in the table below.

.. table:: Attempts at the CPU of the CI

   =======  ==================================================  ===========================
   Attempt  Change                                              Result
   =======  ==================================================  ===========================
   1        reltol 1e-3 in both configurations, KLU and a 2 ns  392 CPU-minutes, clean-clone
            step limit in the program deck (notes 8.7, 8.10)    run of bbbb9d1
   2        ICW drive through 1 kohm, trap, KLU and 20 ns       188 CPU-minutes, clean-clone
            limits where the check allows, the x1/4 fault on    run of b0a869c
            multiplier_ratio, the multiplier bench's start and
            set-up, the trim bench on trap with trtol 14
   3        20 ns and 5 ns limits in the program deck, trap at  refused, each moved a row's
            10 MHz and in the pattern deck, a 20 ns limit in    figure by more than
            the register file bench (note 10.2), trtol 14 in    0.01 %FS at some corner, or
            the program deck, reltol 1e-3 and a 10 ns limit in  a trim flip by one step
            the trim bench (note 12.6)
   =======  ==================================================  ===========================

trtol 14 in the program deck was tried on the tree of commit c05a1a2 with
``.option klu trtol=14`` in the program's cycle include, with
``signoff sim signoff/zinap.toml program --corner tt,ss_cold,ff_hot --samples 0
--at fclk_mhz=5 --at iin_ua=-10,0,10 -j 3`` (290 CPU-seconds for the nine
runs). In plain ngspice at tt and IN = -10 uA it took the transient from
6,576 to 5,218 Newton iterations and a run from 50.6 to 37.4 CPU-seconds
(trtol 30 gave 4,676 and 34.2 s). Against the chosen column of note 10.2 it
moved error_pct by at most 0.0015 %FS at tt and 0.0074 %FS at ss_cold, but by
0.0153 %FS at ff_hot and IN = -10 uA (0.1548 to 0.1395) and 0.0120 %FS at
IN = 0, so it was not taken.

The trim bench (65 CPU-minutes) and the program (52) are 62 % of the CI.
The trim bench's cost is its 28 cycles a sample on the element's bus at
reltol 1e-4, and the program's is its 74 runs at 39 to 56 CPU-seconds each
once the levers that its figures allow are taken. Neither leaves a lever that
the checks accept, so a further cut must come from what those two benches
simulate, which has not been tried.


11. Multiplier matching margin
==============================

The multiplier keeps the units of note 1.16. The row multiplier_copy_sigma
now takes the sigma of the copy error over 100 fixed-seed samples at tt, and
the multiplier testbench starts from a defined state and costs about a tenth
of its former CPU. Figures of the multiplier testbench are from the schematic
of the multiplier and the bias block (the testbench holds no register file),
and the program's figures are from the extracted register file with every
other block on the schematic.

11.1 Testbench start
--------------------

The testbench started with every write switch of M open, so M's coarse and
fine gates floated in the operating point. It converged by source stepping at
tt and by gmin stepping at ss_cold and ff_hot, and once only by the transient
fallback (note 2.7). The clear cycle then began with the coarse gate at
0.126 V, and its 50 ns of phase A brought it only to 0.197 V, against 0.455 V
for a zero current at tt. The fine memory took up the difference, and M
carried the error through the later writes: the coarse gate still lay 19 mV
apart before the reads of the last write, and M's x1 output after the first
write was 44 nA off, against 8.8 nA with a defined start (scratch copies of
the testbench with the gate voltages probed, tt).

The drive wa is now high from t = 0, so the operating point sees the clear
in phase A, with M's coarse gate on the bus and its fine gate on vref_m
(section 13 later moved the bench to a supply ramp and a buffered vref). It
converges by dynamic gmin stepping alone at the three corners and in every
mismatch run of this section, and no run.log of them holds a
transient operating point. The figures that the start moved are given below
(``signoff sim signoff/zinap.toml multiplier --corner tt,ss_cold,ff_hot
--samples 0`` on commits 2bb56e0 and f2784c5, nominal devices). The second
column of each pair also carries the set-up changes of note 11.2, which moved
no figure by more than 0.8 nA.

.. table:: Multiplier testbench before and after the defined start

   =========  ===================  ===================  =================  =================
   Corner     Copy at -10 uA       Copy at +10 uA       multiplier_ratio   x1 error, largest
   =========  ===================  ===================  =================  =================
   tt         -2.42 / -4.74 nA     +2.07 / +2.24 nA     2.42 / 4.74 nA     44.0 / 15.6 nA
   ss_cold    -1.53 / -2.68 nA     +0.45 / +0.51 nA     1.53 / 2.68 nA     38.5 / 38.6 nA
   ff_hot     -6.53 / -7.66 nA     +20.94 / +23.19 nA   20.94 / 23.19 nA   39.3 / 37.4 nA
   =========  ===================  ===================  =================  =================

11.2 Testbench cost
-------------------

The testbench ran gear with a 0.2 ns step cap (the tran line's first
argument), and buffered each of its ten switch drives through two kit
inverters. The set-up changes below were run on scratch copies of the
testbench in plain ngspice with the netlists that signoff wrote for it, at
tt, ss_cold and ff_hot with nominal devices and the defined start, and each is
compared with that testbench (``rusage all`` after the tran line gave the
CPU). A change was taken only if it moved no printed figure by more than
1 nA.

.. table:: Set-up changes of the multiplier testbench against the inverter drives, gear and a 0.2 ns cap

   ================================  ================  ================  ===========  =====
   Change                            Copy or ratio     x1 error          CPU at tt    Taken
   ================================  ================  ================  ===========  =====
   none                              0                 0                 35.4 s       
   PWL drives through 2 kohm,        0.13 nA           0.26 nA           28.0 s       yes
   1 ns edges
   the above, trap, 2 ns step cap    0.60 nA           0.76 nA           3.9 s        yes
   the above with a 5 ns cap         0.76 nA           1.44 nA           3.5 s        no
   inverter drives, gear, 2 ns cap   0.03 nA           0.40 nA           9.5 s        no
   ================================  ================  ================  ===========  =====

Each move is the largest over the three corners and every input, and each
lies at ff_hot. The drives are PWL sources with 1 ns edges behind 2 kohm,
a value chosen near a small kit inverter's output resistance without a
simulation of its own. The set-up taken costs
3.9, 5.2 and 5.4 CPU-s at tt, ss_cold and ff_hot, and at tt needs 5,133
Newton iterations over 2,016 timepoints against 34,472 over 16,477 before.
The cycle timing and the read windows are unchanged.

The runs of signoff in this section cost the CPU given below, on a machine
shared with other runs.

.. table:: CPU of the multiplier testbench in signoff

   ==========================================  =========  ============  ==========
   Run                                         Commit     CPU           Wall, -j 2
   ==========================================  =========  ============  ==========
   three corners, nominal devices              2bb56e0    126.8 s       85 s
   three corners, nominal devices              f2784c5    11.4 s        8 s
   30 samples at tt                            f2784c5    133.5 s       70 s
   100 samples at tt                           f2784c5    353.7 s       180 s
   ==========================================  =========  ============  ==========

In CI the testbench runs the three corners and the 100 samples. As
configured (``signoff sim signoff/zinap.toml multiplier`` on commit a8cba67)
that took 378 CPU-s (192 s of wall time at -j 2), against 9.8 CPU-minutes for
the three corners and 10 samples in the clean-clone run of bbbb9d1 (README,
section 2.2). The planted fault x4_branch_two_units now fails
multiplier_ratio, which reruns the three corners (14 CPU-s in note 11.7), in
place of program_tt, whose ten program runs took 16.5 CPU-minutes in that
run. The two changes take about 20 CPU-minutes off CI.

11.3 Copy sigma over two seeds
------------------------------

The copy error was first measured over 30 samples on two seeds at tt with the
units of note 1.16: the configuration's own draw (samples 1 to 30) and
``--seed 2`` (samples 20001 to 20030), with ``signoff sim signoff/zinap.toml
multiplier --corner tt --samples 30 [--seed 2]`` on commit f2784c5. The
pooled sigma takes each seed about its own mean.

.. table:: Copy sigma over 30 samples on two seeds, tt

   ===================  ============  ============  ==============
   Copy error           Own seed      Seed 2        Pooled, 60
   ===================  ============  ============  ==============
   at IN = -10 uA       48.96 nA      37.15 nA      43.46 nA
   at IN = 0            53.64 nA      39.74 nA      47.20 nA
   at IN = +10 uA       58.03 nA      42.57 nA      50.89 nA
   row's figure         59.66 nA      45.28 nA      52.96 nA
   ===================  ============  ============  ==============

The row's figure is the signed copy error at the input where its magnitude is
largest, so its sigma lies a little above that at +10 uA. The pooled figures
follow sigma^2 = P^2 + N^2 x I_unit / 5 uA with P = 39.2 nA for the PMOS units
and N = 26.5 nA for the NMOS units at 5 uA a unit (32.4 nA at 7.5 uA), where
the coarse units carry 2.5, 5 and 7.5 uA at IN = -10, 0 and +10 uA. The PMOS
term is close to note 1.16's 40.8 nA, and the NMOS term lies well under its
49.2 nA, because that prediction adds the threshold and mobility terms in
full. Note 1.16's 64 nA at +10 uA therefore reads about 13 nA high.

On the configuration's own seed the first 30 samples give 59.66 nA, over the
55 nA that a 30-sample row needs. The same seed gives 74.6 nA over samples 1
to 10 and 48.2 nA over samples 1 to 60, so the ten-sample row would now fail
on its own seed.

11.4 Attempts
-------------

The attempts below were made on the tree of commit f2784c5. Each copy sigma
is the row's figure on the configuration's own seed at tt. The settling
figures are those of note 11.5.

.. table:: Attempts at the copy-sigma margin

   =======  ==============================  ===============  ===============================
   Attempt  Change                          Copy sigma       Result
   =======  ==============================  ===============  ===============================
   1        none, 30 samples                59.66 nA         over 55 nA
   2        fine units and vref_m replica   53.36 nA,        tau_B 22.2 to 23.8 ns and
            18.2 x 5.6 um (2 x area)        30 samples       10.1 nA left at ss_cold,
                                                             26.9 to 27.2 ns and 141 nA at
                                                             ff_hot
   3        coarse units 7.35 x 19.6 um     not run          phase A leaves 3.28 uA at
            (1.5 x area)                                     ss_cold (2.07 uA before)
   4        coarse write switch doubled     not run          phase A leaves 2.05 uA at
            (8 and 4 um)                                     ss_cold
   5        none, 100 samples               54.92 nA         taken
   =======  ==============================  ===============  ===============================

Attempt 2 halves the PMOS term, but M's fine gate is almost all unit gate,
so tau_B doubles. A fine write switch of twice the width on top of it made
phase B slower still (25.9 to 27.8 ns at ss_cold). Attempts 3 and 4 were
scratch runs of the settling deck at ss_cold only. The coarse gate's
capacitance sets phase A, so any NMOS area that lowers the NMOS term moves
phase A further from the fine memory's range. The matching margin is
therefore taken from the sample count, with the units unchanged.

With n samples the measured sigma has a relative standard error of
1 / sqrt(2 (n - 1)), so a row whose measured sigma is s fails on one seed in
fifty when 70 nA = s (1 + 2.05 / sqrt(2 (n - 1))). That gives 55 nA at 30
samples and 61 nA at 100. At 54.92 nA over 100 samples, 70 nA lies 3.9
standard errors above, and a draw that fails the row has a chance of about
6e-5. The 100 samples cost 5.9 CPU-minutes at tt, less than the ten samples
did before note 11.2.

11.5 Settling and hold of M
---------------------------

M's settling was measured in a scratch copy of the multiplier testbench with
a 0 V source in the source line of the x1 coarse units and of the x1 fine
units, run in plain ngspice with gear, reltol 1e-4 and a 0.5 ns step cap on
the netlists of commit f2784c5, nominal devices. The testbench writes M from
the clear with IN = -10, -5, 0, +5 and +10 uA in turn, so the first write is
a step of 10 uA and the others of 5 uA. The phase-A residue is the change of
the fine current over phase B, which is what phase B must correct. tau_B
comes from three equally spaced fine-current differences in the last 90 ns of
phase B, which separate the exponential from a linear drift, and the residue
left is the exponential carried past the end of phase B.

.. table:: M's settling with the units of note 1.16

   =========  ====================  ================  ==================
   Corner     Phase-A residue       tau_B             Left after phase B
   =========  ====================  ================  ==================
   tt         3.53 uA               13.4 to 14.2 ns   3.4 nA
   ss_cold    2.07 uA               12.1 to 12.7 ns   0.43 nA
   ff_hot     5.51 uA               14.9 to 15.8 ns   13.4 nA
   =========  ====================  ================  ==================

The largest residue is at the first write (IN = -10 uA) at every corner. The
later writes leave 0.27 to 0.95 uA at ss_cold, 0.85 to 2.0 uA at tt and 2.95
to 4.1 uA at ff_hot. Of the 2.07 uA at ss_cold, 0.63 uA is a change of the
coarse current after wa has opened, most likely from M's drain, which moves
with the bus from the coarse gate's voltage to the fine gate's (not traced
further). At tt and ff_hot vref_m has not recovered from the fine gate's
charge at the end of phase A (up to 7.6 mV at ff_hot), which adds to the
residue. Phase A thus misses the fine memory's +-2 uA by 0.07 uA at ss_cold on
the 10 uA step (4.3 uA in note 1.16 was taken with the undefined start), and
phase B meets its 10 nA there with a wide margin.

M's hold is taken as in note 6.1, 20 nA over the droop rate of M's x1 read.
The rate was measured from the x1 read over 90 ns of each read window, and
after the +10 uA write also over a 2.4 us hold with M parked and the bus at
vref, which gave the same rate within 3 nA/us.

.. table:: Droop rate of M's x1 read and M's hold

   =========  ========================  ==========================  =========
   Corner     IN = -10 uA               IN = +10 uA                 Hold
   =========  ========================  ==========================  =========
   tt         -27 nA/us (0.74 us)       +9 nA/us                    0.74 us
   ss_cold    -13 nA/us (1.5 us)        -3 nA/us                    1.5 us
   ff_hot     -45 nA/us (0.44 us)       +145 nA/us (0.14 us)        0.14 us
   =========  ========================  ==========================  =========

The rate follows the stored current. At ff_hot and IN = +10 uA each coarse
unit carries about 8.8 uA, and gate tunnelling pulls M's coarse gate down by
1.5 mV/us (240 nA/us of coarse current), against 94 nA/us from the fine gate
in the other direction. M therefore holds two cycles at 5 MHz at ff_hot for
IN = -10 uA only. The 0.48 us of note 6.1 is the model's fit, which matches
the -10 uA case here. A larger unit area does not help, because tunnelling
and gate capacitance grow together: with the fine units of attempt 2, M moved
by 392 nA over the same 2.4 us hold at ff_hot, against 347 nA.

11.6 Program over 30 samples
----------------------------

The program's random part was measured at tt with ``signoff sim
signoff/zinap.toml program --corner tt --samples 30 --at fclk_mhz=5 --at
iin_ua=-10,10 -j 2`` on commit f2784c5, after one nominal run at each input
had been priced at 60 CPU-s. The 62 runs took 3,970 CPU-s (33 minutes of wall
time on a shared machine). The error below is the signed C + 0.25 IN, from the
C that each run prints, and every run's operating point converged without the
transient fallback.

.. table:: Program error over 30 samples at tt, 5 MHz

   ========  ==========  ===============  =========  ====================  =================
   IN        Nominal     Mean of samples  Sigma      3 sigma + nominal     Worst sample
   ========  ==========  ===============  =========  ====================  =================
   -10 uA    -5.4 nA     +23.0 nA         41.9 nA    131.0 nA              106.7 nA (12)
   +10 uA    -25.9 nA    -0.5 nA          35.0 nA    130.9 nA              76.4 nA (12)
   ========  ==========  ===============  =========  ====================  =================

The sum takes the nominal error's magnitude. Both inputs stay within the
program budget of 250 nA for the nominal error and 3 sigma together, with
about 120 nA to spare. The same runs hold the own row
program_mismatch, 1.07 %FS worst over its 60 values (sample 12 at
IN = -10 uA).

11.7 Rows with the final multiplier
-----------------------------------

The multiplier is the one of note 1.16, and its rows as configured gave the
results below (``signoff sim signoff/zinap.toml multiplier -j 2`` on commit
a8cba67, with the testbench of commit f2784c5, which later commits change in
comments only). The same command on commit 62adcaa gave the same figures in
320 CPU-s, with no transient operating point in any of its 103 runs.

.. table:: Multiplier rows

   =====================  ===========  ======================  ====================
   Row                    Limit        Result                  Where
   =====================  ===========  ======================  ====================
   multiplier_copy_sigma  70 nA        54.92 nA, 100 samples   tt
   multiplier_ratio       40 nA        4.74, 2.68, 23.19 nA    tt, ss_cold, ff_hot
   =====================  ===========  ======================  ====================

The program rows were run at the three corners with ``signoff sim
signoff/zinap.toml program --corner tt,ss_cold,ff_hot --samples 0 -j 2`` on
commit 85f5928 (54 runs, 4,074 CPU-s, 34 minutes of wall time on a shared
machine). Every value meets its 2.5 %FS, with 0.293 %FS worst at 5 MHz and
1.021 %FS at 10 MHz, both at ff_hot and IN = +10 uA, and no run fell back to
a transient operating point. The errors in %FS are given below.

.. table:: Program error, rows program (5 MHz) and program_10mhz (10 MHz), %FS

   ========  ===============  ===============  ===============  ===============  ===============  ===============
   IN        tt, 5 MHz        ss_cold, 5 MHz   ff_hot, 5 MHz    tt, 10 MHz       ss_cold, 10 MHz  ff_hot, 10 MHz
   ========  ===============  ===============  ===============  ===============  ===============  ===============
   -10 uA    0.054            0.030            0.158            0.125            0.017            0.171
   -7.5 uA   0.071            0.042            0.099            0.180            0.057            0.257
   -5 uA     0.090            0.055            0.043            0.223            0.120            0.348
   -2.5 uA   0.110            0.071            0.012            0.280            0.183            0.445
   0         0.132            0.088            0.067            0.327            0.242            0.549
   +2.5 uA   0.157            0.110            0.121            0.373            0.300            0.653
   +5 uA     0.185            0.136            0.177            0.429            0.359            0.765
   +7.5 uA   0.219            0.169            0.234            0.485            0.420            0.880
   +10 uA    0.259            0.210            0.293            0.560            0.479            1.021
   ========  ===============  ===============  ===============  ===============  ===============  ===============

The planted fault x4_branch_two_units was applied with ``patch -p1`` to an
export of commit da902a3, and the multiplier testbench was run in it at the
three corners with nominal devices (14 CPU-s). multiplier_ratio read 2486,
2511 and 2497 nA at tt, ss_cold and ff_hot, each far over its 40 nA, so the
fault is caught at every corner. The multiplier's netlist did not change, so
the patch was not regenerated, and it still applies. The configuration's own
faults check, which runs all four faults, was not run.


12. Register zero error in a compare
====================================

A register written from the empty bus should add nothing to the bus when it
is selected into a compare. What it adds shifts the comparator's flip by the
same amount, and the trim, found once at 1.20 V with an empty bus, does not
remove it. The row trim_over_supply selects one and then two zero-written
registers at 1.08 V and 1.32 V, and the budget in the architecture, section 5,
allows at most 20 nA a register at every supply and corner. Each figure below
comes from the extracted register file with every other block on its
schematic, with nominal devices unless a sample is named.

12.1 Trace at 1.08 V and 1.20 V
-------------------------------

The trace used two scratch decks made from the generated deck of
``signoff sim signoff/zinap.toml trim --corner tt --samples 0`` on commit
2bb56e0, run in plain ngspice at tt with reltol 1e-4. Both start with the
bench's clear word and zero writes of A and then B. The flip deck then bisects
the flip at code 8 with an empty bus, with A and with A and B, in 1.25 nA
steps, and reads the bus, park and vref at the end of each auto-zero. The
forced-bus deck selects A without a compare and holds the bus through an ideal
switch at vref -100 to +100 mV (a trace aid only), then repeats the levels
with A parked, so the difference is A's own current. It also reads A's fine
gate (xa_gf of the extraction) just before and after the fine write switch
opens. The results are given in the table below.

.. table:: Zero-written register A in a compare, tt, commit 2bb56e0

   ===================================================  ==========  ==========
   Quantity                                             1.08 V      1.20 V
   ===================================================  ==========  ==========
   bus at the end of A's phase B, against vref          +1.95 mV    +1.90 mV
   bus at the end of auto-zero, against vref            -0.49 mV    -2.26 mV
   A's output conductance, bus at vref -100..+100 mV    0.93 to     0.87 to
                                                        0.99 uS     0.92 uS
   conductance times the bus move, write to compare     +2.3 nA     +3.6 nA
   A's fine gate as its write switch opens              -152 uV     -38 uV
   A's current into the bus, bus at vref                +30.9 nA    +8.6 nA
   flip shift by A (A and B against A for B)            -36.9 nA    -16.9 nA
                                                        (-38.1 nA)  (-18.1 nA)
   ===================================================  ==========  ==========

The bus voltage at the end of auto-zero and the register's output conductance
account for 2 to 4 nA, because the conductance meets its 1 uS budget and the
bus starts each compare within a few mV of where the write left it. Park sits
0.4 mV below vref at 1.08 V and 2.2 mV below at 1.20 V, which is part of that
move. The fine memory's charge is the cause. When the fine write switch opens,
its two halves put their channel and overlap charge on the 2.05 pF fine gate.
The halves balance with the gate a little above 0.66 V, vref at 1.20 V.
vref is the gate voltage of a PMOS at J (vdd less about 0.54 V), so the NMOS
half keeps its gate drive at every supply while the PMOS half loses 120 mV
of it at 1.08 V. The net charge then drops the fine gate by 152 uV, and the
fine memory (gm about 190 uS) sources 29 nA more. Which of the bias lines
(section 7) and the phase-gap park (note 9.1) took the shift from about -27 to
-39 nA is still not traced, because every run of this section was made on the
present bias block and decoder.

About 6 nA of A's flip shift at 1.08 V and 8 nA at 1.20 V are not in its
static current at vref. The flip deck reads the compare as the bench does,
after full cycles, and this remainder was not traced further.

12.2 Repair attempts
--------------------

Each attempt was first tried in the forced-bus deck, with A's fine write
drives taken from two PWL sources through 1 kohm in place of the decoder (a
trace aid only), and read as the step of A's fine gate when its switch opens.
With 0.5 ns edges and the PMOS half opening 1 ns first, as the decoder does,
the step was -171 uV at 1.08 V and +73 uV at 1.32 V. The attempts are given
in the table below.

.. table:: Fine gate step as the fine write switch opens, tt, register A

   ===  ============================================  ===========  ===========
   No.  Fine write switch and its drive               1.08 V       1.32 V
   ===  ============================================  ===========  ===========
   -    2 um halves, decoder timing (reference)       -171 uV      +73 uV
   1    PMOS half opens 10 ns before the NMOS half    -892 uV      -1,992 uV
   1    NMOS half opens 10 ns before the PMOS half    -282 uV      not run
   2    both halves ramped off over 12 ns             -149 uV      +128 uV
   3    1 um halves, decoder timing                   -34 uV       +105 uV
   ===  ============================================  ===========  ===========

Attempt 1 was meant to let the loop take up one half's charge while the
other half still conducts. Both orders were worse, so 10 ns with one half
closed did not take up the first half's charge, and the half that opens last
adds its own. Attempt 2 cannot ramp for
longer than the 15 ns between the fall of phb and the select switch opening at
5 MHz (8 ns at 10 MHz), which is about one phase-B time constant, and it moved
both supplies up. Attempt 3 shrinks the span between 1.08 V and 1.32 V from
244 uV to 139 uV and was taken. Its switch is 19 kohm at ss_cold in place of
9.5 kohm. The decoder and the bias block are unchanged.

12.3 Result
-----------

The register cell (``spice/zinap_s2i_register.sp``) and its layout
(``layout/zinap_regfile.py``) have 1 um halves in the fine write switch from
commit 7df1361, and the layout fault fine_tap_on_drain was rebased on the new
width. ``signoff run signoff/regfile.toml --only drc,lvs`` passes DRC and LVS
(28 CPU-seconds), ``--only faults`` still catches that fault by LVS (9
CPU-seconds), and the extraction gives 114 aF from wb and 103 aF from wb_n
onto gf. With the decoder's own drives, the forced-bus deck made again from
the generated deck of commit 7df1361 gives a fine gate step of -88 uV at
1.08 V (-152 uV before) and A's current into the bus at vref of +18.6 nA
(+30.9 nA before), with the output conductance unchanged (0.92 to 0.97 uS).
The flip deck, made again from the same deck, gives the flips below.

.. table:: Flip at code 8 in 1.25 nA steps, tt, commit 7df1361

   ========  ==========  ==========  ==========  ===================
   Supply    Empty bus   A           A and B     A's and B's shifts
   ========  ==========  ==========  ==========  ===================
   1.08 V    +5.6 nA     -18.8 nA    -44.4 nA    -24.4, -25.6 nA
   1.20 V    +6.9 nA     -8.8 nA     -25.6 nA    -15.6, -16.9 nA
   ========  ==========  ==========  ==========  ===================

At 1.32 V the bench (10 nA steps) reads A at +2.5 nA and A and B at -2.5 nA
against a trimmed flip of +7.5 nA. A register now moves the flip by about
-25 nA at 1.08 V and tt, against -37 to -38 nA before, and about -16 nA at
1.20 V. The trim bench's own figures are given in the table below, from
``signoff sim signoff/zinap.toml trim --corner tt --samples 0`` and
``signoff sim corners/crossings.toml trim --corner fs_cold_low --samples 0``.

.. table:: Trim bench flips before and after the change, nominal devices

   ===========  =======  =======  ========  =========  ========  =========  ==========
   Corner       Commit   Trimmed  1.08 V A  1.08 V AB  1.32 V A  1.32 V AB  Over supply
   ===========  =======  =======  ========  =========  ========  =========  ==========
   tt           2bb56e0  +7.5     -37.5     -72.5      +12.5     +17.5      72.5 nA
   tt           7df1361  +7.5     -27.5     -42.5      +2.5      -2.5       42.5 nA
   fs_cold_low  63b80d0  +2.5     -52.5     -107.5     -12.5     -27.5      107.5 nA
   fs_cold_low  7df1361  +2.5     -32.5     -77.5      -22.5     -37.5      77.5 nA
   fs_cold_low  440cd4e  +7.5     -37.5     -72.5      -17.5     -32.5      72.5 nA
   ===========  =======  =======  ========  =========  ========  =========  ==========

The fs_cold_low run of commit 63b80d0 is that of note 8.5, and that of
440cd4e has the bench of note 12.6 (trap). The search kept code 8 in every
run. With nominal devices the row is therefore met at fs_cold_low (72.5 and
77.5 nA against 100 nA), although a register still moves the flip there by
-35 to -45 nA at 1.08 V.

Over the 30 fixed-seed samples at tt on commit 440cd4e (the same circuits
with the bench of note 12.6), with

``signoff sim signoff/zinap.toml trim --corner tt --samples 30 --out build/sim_trim30 -j 2``

every sample meets both limits. The results are given in the table below.

.. table:: Trim over 30 samples at tt, commit 440cd4e

   ===========================  ===========  =================  ==========
   Figure                       Limit        Result             Where
   ===========================  ===========  =================  ==========
   offset after trim            100 nA       57.5 nA (code 8)   sample 9
   offset over supply           100 nA       92.5 nA            sample 26
   offset before trim           reported     -71 to +81 nA,     all
                                             3 sigma about
                                             the mean
   ===========================  ===========  =================  ==========

The search kept code 8 in every sample. The worst supply case is 1.08 V with
A and B, as in note 8.9, where sample 26 read 112.5 nA. In sample 26 the flip
went from -32.5 nA trimmed to -67.5 nA with A and -92.5 nA with A and B, and
B's own shift at 1.08 V lies between -15 and -35 nA over the 30 samples
(10 nA steps). The run took 4,823 CPU-seconds on the shared machine.

The budget of 20 nA a register is not met after these three attempts: a
register moves the flip by about -25 nA at 1.08 V and tt, and by about -35
to -45 nA at fs_cold_low (10 nA steps), where the fast NMOS half dominates.
The architecture, section 5, leaves one more route: a compare takes one
memory at a time, a two-operand compare becomes a transfer and a compare,
and the tester trims with a zero-written register selected. That route has
not been built, and the budget stays an open item. The halved switch is kept
because it brings the row within its limit at tt over the samples and at
fs_cold_low.

12.4 Rows after the change
--------------------------

The rows that the register change can move were rerun on commit 440cd4e,
whose circuits are those of 7df1361, with
``signoff sim signoff/zinap.toml BENCH --corner tt,ss_cold,ff_hot --samples 0
-j 2`` (the program with ``--at fclk_mhz=5 --at iin_ua=-10,0,10``). The
results are given in the table below.

.. table:: Rows rerun after the register change, commit 440cd4e

   ===========  ========  ================  ====================  ============  ========
   Bench        Corner    Figure            Value                 Limit         CPU-s
   ===========  ========  ================  ====================  ============  ========
   compare      tt        wrong_signs       0                     0             319
   compare      ss_cold   wrong_signs       0                     0             (three)
   compare      ff_hot    wrong_signs       0                     0
   compare      tt        idle_park_uv      6.0                   10,000
   compare      ss_cold   idle_park_uv      7.5                   10,000
   compare      ff_hot    idle_park_uv      9.3                   10,000
   transfer     tt        sd_error_pct      0.031                 0.5           774
   transfer     ss_cold   sd_error_pct      0.028                 0.5           (three)
   transfer     ff_hot    sd_error_pct      0.063                 0.5
   program      tt        error_pct         0.051, 0.126, 0.247   2.5           563
   program      ss_cold   error_pct         0.098, 0.043, 0.077   2.5           (nine)
   program      ff_hot    error_pct         0.076, 0.299, 0.521   2.5
   program      ff_hot    power_uw          351.7 worst           400
   noise        tt        noise_na          25.4                  30            49
   noise        ss_cold   noise_na          23.3                  30            (three)
   noise        ff_hot    noise_na          28.0                  30
   ===========  ========  ================  ====================  ============  ========

The program values are at IN = -10, 0 and +10 uA. Every row is met. The
program's worst is 0.52 %FS against 0.77 %FS before (note 9.1), and the noise
is within 0.1 nA of note 7.6. The transfer row moved from 0.017, 0.015 and
0.049 %FS (note 7.6) to 0.031, 0.028 and 0.063 %FS.

The comparator and the bias block are unchanged, so comparator_stability and
park_stability were not rerun. The pattern, droop, hold, multiplier, model and
program_10mhz rows, the register file's own row and the crossed corners other
than fs_cold_low were not rerun.

12.5 Operating points
---------------------

Commit 9231f8b, which moved the trim rows onto the element's bus, dropped the
start of note 2.4, so every transient of the bench began with az low and the
comparator's inner nodes, the DAC output and the clamp drains floating. In the
clean-clone run of 0499501 the 1.08 V operating point of samples 1, 8, 22 and
28 then fell back to a transient one. From commit 3e602df cmp is high for the
first nanosecond of every transient (the static s17 in runs 1 and 2, and an
extra source in series with the bench's compare bit in run 0), so each
operating point sees the comparator in auto-zero and the clear in phase A,
with every hold node defined. In the 30-sample run of note 12.3 each of the
90 operating points converged by dynamic gmin stepping, and no run.log holds
a transient fallback. The nominal runs at tt, ss_cold, ff_hot and fs_cold_low
and samples 1 and 2 of the pricing runs of note 12.6 did the same. Section 13
later replaced this start with the supply ramp and the reset, from which cmp
stays low.

12.6 Bench time
---------------

Each set-up was priced with ``/usr/bin/time`` on
``signoff sim signoff/zinap.toml trim --corner tt,ss_cold,ff_hot --samples 0
-j 2`` and ``... --corner tt --samples 2 -j 2``, with the control section's
options as given, on a machine shared with other runs. The first three rows
ran on commit 7df1361 and the last two on 440cd4e and later commits, whose
circuits are the same.
The CPU a run is the command's CPU over its runs. The results are given in
the table below.

.. table:: CPU of the trim bench by set-up

   ======================  ===========  ===========  ==================================
   Options                 CPU a run,   CPU a run,   Flips against gear at 1e-4
                           corners      samples 1-2
   ======================  ===========  ===========  ==================================
   gear, reltol 1e-4       142 s        153 s        (reference)
   trap, reltol 1e-4       128 s        130 s        every flip the same
   trap, reltol 1e-3       106 s        125 s        one step lower at tt and ss_cold,
                                                     moved at ff_hot, samples the same
   trap, reltol 1e-4,      123 s        109 s        every flip the same
   trtol and xtrtol 14
   as above, maximum       97 s         93 s         1.08 V with A at ss_cold and with
   step 10 ns                                        A and B in sample 1 one step lower
   ======================  ===========  ===========  ==================================

trap at reltol 1e-4 reads every flip that the bench prints the same as gear
at the three corners and on samples 1 and 2, and was taken (commit 440cd4e).
At reltol 1e-3 every flip at tt and ss_cold read one bisection step lower,
which repeats the bias of note 8.3 in the same direction, so 1e-4 stays.
trtol and xtrtol at 14 in place of 7 again read every flip the same and were
taken (commit 59eb133). The 30-sample run of note 12.3 was made before that
change.

With about 110 to 125 CPU-seconds a run, the bench's 30 runs in CI (its
mismatch samples at tt) come to about 55 to 63 CPU-minutes, against 89 in the
clean-clone run of bbbb9d1. The clean-clone run of b0a869c gave about 65
(README, section 2.2). The 30-sample run of note 12.3 (trap at reltol 1e-4) took 161 CPU-seconds a sample
on a busier machine, so these prices move by 20 to 30 % with the load. The
aim of about 30 CPU-minutes is not reached. A sample simulates 28 cycles in
three transients (the search run with its clear, four compares and five
bisection steps, and two supply runs of a clear, two writes and six
compares), at 4 to 5 CPU-seconds a cycle. The windows and step counts set the
resolution of each figure and were kept. A maximum step of 10 ns in place of
4 ns (``tran 4n STOP 0 10n``) saved 15 to 21 % here, where note 8.3 found no
saving with gear, but it read two flips at 1.08 V one step lower and both in
the same direction, so it was not taken.


13. Power-up
============

Every bench used to start from an operating point solved with the clear word
set and pha high at t = 0, which puts every fine gate on its reference and
every coarse gate on the bus before the first time step. A chip never has that
state after power-up. Each fine plate is tied to vdd, so every fine gate
rises with the supply and every fine memory is off, while each coarse gate
stays near vss. This section records the fault that this start hid, the
attempts to cure it within one clear word, and the reset that the element
now takes. Figures come from the extracted register file with every other
block on its schematic, nominal devices, unless a note names a scratch deck.

13.1 One clear word after power-up
----------------------------------

The own rows program_power_up and transfer_power_up were added on commit
d3ac08f to run the element as a chip starts. vdd, ibias and the trim levels
rise from zero in 0.2 us, the controller's outputs stay low for 2 us, and the
clear word then runs at the 5 MHz timing, followed by the example program (at
IN = -10 and +10 uA) or by A written up and F written down -10, -5, 0, +5 and
+10 uA, each write read back. The results are given in the table below.

.. table:: One clear word after power-up, commit d3ac08f

   ========  ==============================  =========================
   Corner    Program at -10 and +10 uA       Transfer sweep, sd error
   ========  ==============================  =========================
   tt        14.0 and 1.57 %FS               6.06 %FS
   ss_cold   37.1 and 5.87 %FS               11.8 %FS
   ff_hot    9.83 and 0.80 %FS               1.85 %FS
   ========  ==============================  =========================

In the program run at tt the phase A of the clear put the seven fine gates,
at about 1.2 V, on vref and vref_m through their reference switches. vref
rose to 1.23 V within 2 ns, because its only source is the replica's 10 uA,
and it was still at 1.20 V when phase A ended. vref_m went to 0.94 V. The
bus, which carries every coarse gate in phase A, stayed at 0.16 V, so every
coarse memory sampled almost nothing, and phase B then matched the fine
memories to that. Every memory left the clear without its J, and each later
write restored J in its own memory only.

13.2 Attempts within one clear word
-----------------------------------

The attempts below were scratch variants of the program deck of commit
d3ac08f (not in the project), with the same power-up and one clear word, at
tt and ss_cold and IN = -10 uA unless named. The last one is a trace aid
only, because it puts an ideal buffer into the element. The results are given
in the table below.

.. table:: Attempts to set J with one clear word after power-up

   ===  ===================================================  ====================  ====================
   No.  Variant                                              Program, tt and       Fine gate after the
                                                             ss_cold               clear, tt and ss_cold
   ===  ===================================================  ====================  ====================
   1    fine references on park, reference switch 6/3 um     0.38 and 0.59 %FS     +175 mV, not read
   2    as 1, with 3 or 6 pF on park's PMOS follower gate    0.24 to 0.54 %FS      +122 and +171 mV
   3    as 1, park's PMOS follower and level shift 4 x wide  0.66 and 0.74 %FS     +193 and +193 mV
   4    as 1, park's level shifts at 4 x their current       0.014 and 0.28 %FS    not read
   5    fine references on an ideal buffer of vref, 100 ohm  0.0025 and 0.14 %FS   +24 and +44 mV
   ===  ===================================================  ====================  ====================

The fine gate is register F's (E's in attempts 1 and 5), against its settled
value, and every 10 mV above it takes about 2 uA off J.

park's driver takes back the fine gates' 8 pC at about 180 uA, because its
PMOS follower's gate rides up with park, so the fine gates reach their
reference only at the end of phase A (attempts 1 to 3). More quiescent current
in the followers helps (attempt 4), but it draws about four times the
followers' quiescent current, and the program's supply power reached 343 uW at
tt. Even the ideal buffer of attempt 5 leaves J 5 to 9 uA short: the fine gates
take about 20 ns through their switches, and the seven coarse gates (11.6 pF,
5.3 pF of it M's) must then charge from near 0 V with the memories' own
140 uA. One phase A of 50 ns cannot set J from power-up whatever the
reference, so the reset was changed (note 13.3).

13.3 Reset
----------

The controller now holds the clear word with pha high and phb low from
power-up, its outputs rising with vdd, and for at least treset = 1 us after
vdd and ibias are within their ranges. The clear cycle then ends at its own
timing (pha falls at 0.30 of the cycle, phb runs from 0.35 to 0.925), and the
program follows. Every transient bench runs exactly this from a supply ramp of
0.2 us, with its own times counted from t0, the end of the reset. The .ac,
.noise and operating-point benches (comparator, park_loop, fine_loop, noise)
run no sequence. The tester also holds io on vref through the reset, because
the input source alone (100 Mohm, 0.5 pF) leaves io near 0.15 V for tens of
microseconds, and with io there the open I/O switch moved the trim bench's
flips at ff_hot by up to 25 nA.

The length of the reset was checked with the program deck of commit
39a0ff8 and treset overridden in a scratch deck, at IN = -10 and +10 uA. At
0.25 us the program missed by 2.8 to 17.5 %FS, and at 0.5 us it read 0.23 to
1.34 %FS with the supply current not yet settled. 0.75 us came within 1.6 nA
of 2 us at every corner and input, and 1 us within 0.9 nA. With the vref
replica as the reference (the circuit of commit cc23ff7, scratch deck), 1 us
was not enough at ss_cold (0.29 %FS, and the supply power at 194 uW against
255 uW from the old operating-point start), because the fine plates pull vref
up through the ramp (about 90 uA at 6 V/us) and the replica has only its
10 uA to bring it back.

13.4 A buffered vref
--------------------

The first repair (commit 0d901d5) put every fine reference on park. The reset
then settled, but the bus at the end of each write followed park's value at
the end of that write's phase A, and park moves with what the other memories
hold. A and F written up and down the inputs in one transient (the sweep of
transfer_power_up, with tidle = 0 in a scratch deck) read 0.169 and
0.239 %FS of signal-dependent error at tt and ff_hot with park's dominant pole
at 7.8 pF, and 0.070 and 0.126 %FS at 2.4 pF, against 0.032 and 0.073 %FS on
the vref replica from the old start. The park loop with the fine gates on it
(park_loop with two more cases) kept only 40.1 to 44.7 degrees in the reset
and 59.3 degrees with M in phase A at ff_hot.

The second (commit 0da7813) gave the fine references vref_f, the replica
buffered by a second instance of the park driver, which carries no parked
current, beside the unbuffered vref that the pin and the ammeter took. Its
dominant pole is 7.8 pF (a 72 um square MIM), set for the reset, where all
seven fine gates hang on it through their switches, and park keeps its
2.4 pF. The sweep then read 0.027, 0.025 and 0.059 %FS at tt, ss_cold and
ff_hot. But vref_f sat 2.1, 1.8 and 6.3 mV from the replica, every internal
transfer wrote and read near vref_f while the ammeter held io at the
replica's value, and the model, which is fitted from reads into io, missed the
transistors by 0.5076 %FS at ff_hot in the CI run of commit 62fefef (row
model_agreement, at most 0.5 %FS).

The bias block's replica is now its inner node vref_r, and its port vref is
the buffered line, which takes every fine gate, goes to the macro's pin and
sets the ammeter (commit b764935). park's driver takes vref_r. The core, the
register file's layout and the benches keep their former port lists, and the
layout fault is as it was. The vref_m replica is gone, because vref gives M's
fine units a J of 20.96, 20.03 and 21.52 uA at the end of the reset at tt,
ss_cold and ff_hot (multiplier bench, against 20.35, 19.67 and 21.26 uA from
vref_m before). The driver's loop is measured by fine_loop.sp (own row
fine_reference_stability, at least 60 degrees), written by the same generator
as park_loop.sp, with no fine gate, a write of A, a write of M and the reset:
69.4, 70.7 and 69.0 degrees at tt, ss_cold and ff_hot, each from the reset
case. The driver adds about 26 uA to the supply, and the program's power at
tt rose from 299.5 uW to 318.7 uW with the vref_m replica's 10 uA removed.

13.5 Rows after the reset
-------------------------

The rows below come from the clean-clone CI run of commit 84f5efe, in which
every transient bench started from the supply ramp and the reset, and both
configurations ended in SIGNOFF PASS. The run of b49f8b3, with the same
circuits and benches, printed the same figures. The worst of each row at each corner is
given in the table below, beside its worst in the clean-clone run of commit
b0a869c, which started from the operating point.

.. table:: Rows from power-up, CI run of 84f5efe

   ===================  =========  =========  =========  ===============
   Row                  tt         ss_cold    ff_hot     b0a869c, worst
   ===================  =========  =========  =========  ===============
   program              0.264 %FS  0.100 %FS  0.488 %FS  0.522 %FS
   program_10mhz        0.616 %FS  0.336 %FS  1.340 %FS  1.27 %FS
   transfer_sd_error    0.031 %FS  0.021 %FS  0.062 %FS  0.071 %FS
   program_power_up     0.263 %FS  0.091 %FS  0.495 %FS  (new row)
   transfer_power_up    0.032 %FS  0.022 %FS  0.061 %FS  (new row)
   hold_under_activity  2.99 nA    1.52 nA    6.64 nA    6.25 nA
   model_agreement      0.089 %FS  0.016 %FS  0.454 %FS  0.430 %FS
   model_program        0.241 %FS  0.104 %FS  0.455 %FS  0.591 %FS
   ===================  =========  =========  =========  ===============

The model was fitted again from power-up at each corner, and its parameters
are listed in the datasheet, section 7. At ff_hot it still reads C 45 nA
higher than the transistors at IN = -10 uA (43 nA in the run of b0a869c), so
model_agreement keeps 0.046 %FS of margin. trim_over_supply reads 97.5 nA
over the 30 samples at tt (92.5 nA before), and comparator_offset_trimmed
47.5 nA (52.5 nA before). No log of the run holds a transient fallback.

13.6 Cost of the reset
----------------------

Every transient bench now simulates the 0.2 us ramp and the 1 us reset ahead
of its own cycles, six cycles at 5 MHz in which the phases stand still, and
the two power-up rows add nine runs with a further 2 us of idle controller.
The clean-clone run of commit 84f5efe took 298.5 CPU-minutes (42.0 minutes
on 8 cores). To tell the reset's cost from the machine's, the clean-clone run
of commit cc23ff7, whose circuits and benches are those of b0a869c, was
repeated on the same machine straight after it: 264.5 CPU-minutes
(38.0 minutes), with both configurations in SIGNOFF PASS, against the
188 CPU-minutes that b0a869c took on the machine that ran it earlier. The
shares below are estimated as in the README, section 2.2, for both runs.

.. table:: CPU-minutes before and after the reset, same machine

   ====================================  =======  =======  ======
   Bench                                 cc23ff7  84f5efe  Change
   ====================================  =======  =======  ======
   trim                                  87.4     90.1     +2.7
   program                               72.7     87.0     +14.3
   multiplier                            7.2      11.6     +4.4
   program_power_up (new)                         7.7      +7.7
   transfer_power_up (new)                        5.5      +5.5
   fine_loop (new)                                0.8      +0.8
   hold                                  6.9      8.0      +1.1
   every other bench and fault           90.3     87.8     -2.5
   whole CI (make test)                  264.5    298.5    +34.0
   ====================================  =======  =======  ======

The other benches move by up to 1.6 CPU-minutes either way, which is the
spread of these estimates from one run to the next (the model bench printed
14.9 and 13.3 CPU-minutes of its own decks in the two runs). The program took
20 % more, and its deck runs the 1.2 us of ramp and reset under the same 2 ns
step limit as its cycles; the multiplier took 61 % more, and each of its 103
short runs carries the same 1.2 us. The reset's length was not cut to save
CPU: 0.75 us came within 1.6 nA of 2 us in the program (note 13.3), and the
reset is the controller's, which every bench runs as the chip does.
