..
   ------------------------------------------------------------------------------
   datasheet.rst   ZINAP processing element datasheet
   ------------------------------------------------------------------------------

==============================================
ZINAP switched-current processing element
==============================================

1. Description
==============

ZINAP is one analogue processing element of a pixel-parallel vision array,
built as a hard macro on IHP SG13G2 from the kit's thin-oxide devices
(sg13_lv_nmos, sg13_lv_pmos). It executes one 18-bit instruction-code word
(ICW) a clock cycle on currents of up to +-10 uA. Seven current memories share
one analogue bus: six registers (A to F) and the multiplier memory M. Every
transfer inverts the sign of the current, addition is summation on the bus,
and multiplication by 1/4 to 7/4 reads binary-weighted copies of M. An
auto-zeroed inverter comparator gives the sign of the bus current, and a 4-bit
trim DAC of 150 nA LSB removes its offset. The I/O switch joins the bus to the
macro's one analogue port.

Each memory is an S2I cell (J. B. Hughes and K. W. Moulding, "S2I: A
switched-current technique for high performance," Electronics Letters, 1993).
A cascoded coarse NMOS memory samples the bus current in phase A, and the
cascoded fine PMOS memory, which is also the cell's 20 uA bias source, samples
the coarse memory's residual error in phase B. The instruction set follows
P. Dudek and P. J. Hicks, "A CMOS General-Purpose Sampled-Data Analog
Processing Element," IEEE Trans. Circuits and Systems II, vol. 47, no. 5, May
2000, Sections II and III.

The supply is 1.08 to 1.32 V, the temperature 0 to 85 C and the clock 5 MHz.

The blocks and the trim logic are shown below.

::

    icw[17:0] pha phb               ibias                        io
         |                            |                           |
    +----v-------+             +------v-------+            +------v-----+
    | decoder    |--drives--+  | bias         |            | io_switch  |
    | ICW x phase|          |  | vref (buffer)|            | S_IO       |
    | gap park   |          |  | vcn vcp park |            +------+-----+
    +------------+          |  | (amplifiers) |                   |
                            |  +--------------+                   |
     =========== analogue bus =====================================+========
        |  ^park      |  ^park      |              |              |
    +---v--------+ +--v---------+ +-v----------+ +-v----------+ +-v----------+
    | regfile    | | multiplier | | comparator | | trim_dac   | | bus_clamp  |
    | 6 x S2I    | | S2I M with | | coupled,   | | 4-bit 150nA| | park +-0.3V|
    | A..F       | | 4:2:1 N+P  | | auto-zeroed| | offset-bin | | in compares|
    | drawn      | | copies     | | 2 inverters| | + half LSB | | idle park  |
    +------------+ +------------+ +-----+------+ +-----^------+ +------------+
                                        | cmp_out      | trim[3:0], trim_half
                                        v              |
                                  +-----+--------------+-----+
                                  | zinap_trim_sar (logic)   |
                                  +--------------------------+

2. Pins
=======

The macro's pins are listed below. The logic inputs take full-swing levels
from the kit's standard cells, and the ICW and both phases are buffered by the
controller.

.. table:: Pins

   ============  =========  ===================================================
   Pin           Direction  Function
   ============  =========  ===================================================
   io            analogue   current input and read-out (+-10 uA full scale),
                            held within vref +-20 mV by the source or the
                            ammeter, also through the reset
   ibias         analogue   10 uA bias current into the macro from vdd
   vref          output     memory reference voltage (about 0.66 V at tt),
                            buffered, for the read-out ammeter and the input
                            source
   icw0..icw17   input      instruction-code word, bit order in section 3
   pha           input      phase A (coarse write, auto-zero in a compare),
                            held high through the reset
   phb           input      phase B (fine write)
   cmp_out       output     comparator decision, high when the net bus current
                            flows into the bus, valid at 195 ns
   trim0..trim3  input      comparator trim code, offset binary (8 is zero)
   trim_half     input      half-LSB sink, asserted only during the
                            trim search
   vdd, vss      supply     1.08 to 1.32 V
   ============  =========  ===================================================

3. Instruction word and timing
==============================

The ICW has 18 bits. A w bit writes its memory and an s bit selects a memory
onto the bus for the whole cycle. The writing memory takes the negated sum of
the currents on the bus, so every memory that touches the bus has its s bit
set, the writer included.

.. table:: ICW bits

   =====  ===========  ==============================================
   Bit    Name         Function
   =====  ===========  ==============================================
   0      sio          I/O switch, io to the bus
   1..6   w_a..w_f     write register A..F
   7..12  s_a..s_f     select register A..F
   13     w_m          write M
   14     s_m1         select M at weight 1
   15     s_m2         select M at weight 1/2
   16     s_m4         select M at weight 1/4
   17     cmp          compare cycle (auto-zero in phase A)
   =====  ===========  ==============================================

The decoder closes a write switch only while its phase is high
(wa = w AND pha, wb = w AND phb) and the selects for the whole cycle, so every
write switch opens before any select switch does. When nothing touches the bus,
the bus clamp ties it to park. The decoder also ties the bus to park in the
gap between pha and phb of every write, released from the raw phases ahead of
the delayed write drives, so that a fine write switch always closes on a bus
near vref. The cycle at 5 MHz is given below, and it scales with the period.

.. table:: Cycle timing at 5 MHz

   =====================================================  ============
   Event                                                  Time
   =====================================================  ============
   ICW changes, selects close                             0 ns
   pha high (coarse write, auto-zero in a compare)        10 to 60 ns
   phb high (fine write)                                  70 to 185 ns
   compare evaluates                                      60 to 190 ns
   cmp_out valid, sampled by the controller               195 ns
   cycle ends                                             200 ns
   =====================================================  ============

The element has no power-on reset of its own. Each fine gate is tied to vdd
by its hold plate and rises with the supply, and each coarse gate stays near
vss, so no memory has its J until a phase A has held every fine gate on vref
and every coarse gate on the bus for long enough. The
controller therefore runs the reset below before the first program.

.. table:: Power-up and reset

   ====  ======================================================================
   Step  Condition
   ====  ======================================================================
   1     While vdd and ibias rise, the controller drives the clear word
         (0x07FFE) with pha high and phb low, and io is held within
         vref +-20 mV.
   2     This state is held for at least 1 us after vdd and ibias are within
         their ranges. A controller whose outputs stay low after the supply
         has risen holds it for 1 us from its own start.
   3     The clear cycle ends at its own timing (pha falls at 60 ns, phb runs
         from 70 to 185 ns at 5 MHz), and the program starts with the next
         cycle. Every memory then holds zero with its J set.
   ====  ======================================================================

One clear word at the cycle's own timing is not enough after power-up. Its
50 ns of phase A cannot bring the seven fine gates down from vdd and the
seven coarse gates up from vss, and the program then missed by up to 37 %FS
at ss_cold (design notes, 13.1). The example program below computes
C = -0.25 IN and is the program that the main rows are judged on.

.. table:: Example program

   =====  ================  =======  ===================================
   Cycle  Operation         ICW      Bits set
   =====  ================  =======  ===================================
   0      clear             0x07FFE  w_a..w_f, s_a..s_f, w_m, s_m1
   1      A <- IN           0x00083  sio, w_a, s_a
   2      M <- A            0x06080  w_m, s_m1, s_a
   3      B <- M/2 + M/4    0x18104  w_b, s_b, s_m2, s_m4
   4      D <- A            0x00490  w_d, s_d, s_a
   5      C <- B + D        0x00708  w_c, s_c, s_b, s_d
   6      read C            0x00201  sio, s_c
   =====  ================  =======  ===================================

A compare cycle sets cmp and the s bits of the memories to compare, with no w
bit. The compare word with nothing else on the bus is 0x20000.

The 10 MHz mode runs the same cycle at 100 ns (pha 5 to 30 ns, phb 35 to
92 ns, cmp_out valid at 97 ns) with one rule: a write of M holds its word for
two cycles, so the example program takes eight cycles. With a one-cycle write
M moved by about 85 nA at ff_hot (design notes, 9.2), against the 20 nA the
mode allows.

The read-out holds the program row with io anywhere within vref +-20 mV. At
the corners io moves C by 0.84 to 1.08 nA per mV (design notes, 9.3). vref at
the operating point is 663 mV at tt, 495 mV at ss_cold and 850 mV at ff_hot.

4. Electrical characteristics
=============================

The characteristics below come from the clean-clone CI run of commit
a9ce2c3 on 2026-12-24 (``.ci/run``, which runs ``signoff run`` on both
configurations, and both ended in SIGNOFF PASS). Every transient bench starts
from a supply ramp from zero and runs the reset of section 3. Each figure is
the worst over the corners, inputs and samples of its row. The corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, 0 C,
worst-case resistors and capacitors) and ff_hot (ff, 1.32 V, 85 C,
best-case). Mismatch rows draw fixed-seed samples at tt. In the Source column
"extracted" means the register file simulated from its drawn layout
(capacitance only) with every other block from its schematic, with junction
areas and estimated wire loads, and "schematic" means a bench that holds no
register file. The trim rows run on a reduced element whose bus carries the
whole element's load, with the decoder cut down to the trim bench's words.

.. list-table:: Main function and accuracy
   :header-rows: 1
   :widths: 24 18 12 12 20 14

   * - Parameter
     - Condition
     - Limit
     - Worst
     - Where
     - Source
   * - Program error, C + IN/4
     - 5 MHz, tt
     - <= 2.5 %FS
     - 0.264 %FS
     - tt, IN = +10 uA
     - extracted
   * - Program error
     - 5 MHz, corners
     - <= 2.5 %FS
     - 0.487 %FS
     - ff_hot, IN = +10 uA
     - extracted
   * - Program error, mismatch
     - 10 samples, +-10 uA
     - <= 2.5 %FS
     - 0.901 %FS
     - tt, IN = +10 uA, sample 9
     - extracted
   * - Program error (stretch)
     - 10 MHz, corners
     - <= 2.5 %FS
     - 1.34 %FS
     - ff_hot, IN = +10 uA
     - extracted
   * - Program error, io range
     - io at vref +-20 mV, IN = -10 uA
     - <= 2.5 %FS
     - 0.269 %FS
     - ss_cold, IN = -10 uA, ammeter -20 mV
     - extracted
   * - Program error after power-up
     - controller idle 2 us, then the reset, +-10 uA
     - <= 2.5 %FS
     - 0.496 %FS
     - ff_hot, IN = +10 uA
     - extracted
   * - Register pattern
     - six currents
     - <= 2.5 %FS
     - 0.606 %FS
     - ff_hot
     - extracted
   * - Transfer signal-dependent error
     - +-10 uA
     - <= 0.5 %FS
     - 0.063 %FS
     - ff_hot
     - extracted
   * - Transfers after power-up
     - A up and F down +-10 uA in one run
     - <= 0.5 %FS
     - 0.061 %FS
     - ff_hot
     - extracted
   * - Each register A to F
     - +-10 uA
     - <= 0.5 %FS
     - 0.045 %FS
     - ff_hot
     - extracted
   * - Noise per transfer
     - .noise and kT/C
     - <= 30 nA
     - 28.8 nA
     - ff_hot
     - extracted
   * - Droop over 5 us
     - mixed and same-sign data
     - <= 1 %FS
     - 0.144 %FS
     - ff_hot
     - extracted
   * - Droop under 25 compares
     - another register compared
     - <= 1 %FS
     - 0.156 %FS
     - ff_hot
     - extracted
   * - Held move under M activity
     - 10 cycles of M writes and reads
     - <= 10 nA
     - 6.64 nA
     - ff_hot
     - extracted
   * - Held move, neighbour written
     - -10 to +10 uA
     - <= 5 nA
     - 1.22 nA
     - ff_hot
     - extracted
   * - Multiplier ratio
     - x1/2 + x1/4 against 0.75 x1
     - <= 40 nA
     - 20.9 nA
     - ff_hot
     - schematic
   * - Multiplier copy sigma
     - 100 samples
     - <= 70 nA
     - 52.2 nA
     - tt
     - schematic
   * - Supply power
     - program, tt
     - <= 400 uW
     - 318.7 uW
     - tt, IN = -10 uA
     - extracted

The comparator, its trim, park and the vref driver are characterised in the
table below.

.. list-table:: Comparator, trim, park and vref
   :header-rows: 1
   :widths: 24 18 12 12 20 14

   * - Parameter
     - Condition
     - Limit
     - Worst
     - Where
     - Source
   * - Auto-zero loop phase margin
     - .ac loop gain
     - >= 60 deg
     - 93.4 deg
     - ff_hot
     - schematic
   * - Offset before trim
     - 30 samples, tt
     - reported
     - -65 to +72 nA
     - 3 sigma about the mean
     - extracted
   * - Offset after trim
     - 30 samples, tt
     - <= 100 nA
     - 47.5 nA
     - tt, sample 12
     - extracted
   * - Offset over supply after trim
     - 1.08 and 1.32 V, one and two registers
     - <= 100 nA
     - 97.5 nA
     - tt, sample 12
     - extracted
   * - Wrong compare signs
     - +5, +0.5, -0.5 uA
     - 0
     - 0
     - every corner
     - extracted
   * - Idle bus from park
     - after a compare
     - <= 10 mV
     - 6.0 uV
     - ff_hot
     - extracted
   * - Park from vref
     - every memory at +10 uA, at -10 uA, none
     - <= 10 mV
     - 4.79 mV
     - ss_cold
     - extracted
   * - Park loop phase margin
     - 0 and +-77.5 uA into park
     - >= 60 deg
     - 65.9 deg
     - ff_hot
     - extracted
   * - vref loop phase margin
     - up to seven fine gates on vref
     - >= 60 deg
     - 69.0 deg
     - ff_hot, in the reset
     - extracted

The model and the trim logic are judged by the rows below.

.. list-table:: Model and logic
   :header-rows: 1
   :widths: 24 18 12 12 20 14

   * - Parameter
     - Condition
     - Limit
     - Worst
     - Where
     - Source
   * - Model against transistors
     - program, IN = -10, 0, +10 uA
     - <= 0.5 %FS
     - 0.454 %FS
     - ff_hot
     - model
   * - Model's own program error
     - same, noise off
     - <= 2.5 %FS
     - 0.455 %FS
     - ff_hot
     - model
   * - Sobel edge map (stretch)
     - 40 x 40 image
     - <= 5 % rms
     - 1.94 %
     - tt
     - model
   * - Trim search testbench
     - 9 cases, both orders
     - 0 failures
     - 0
     - Icarus
     - logic
   * - Unknown outputs after reset
     - reset test
     - 0
     - 0
     - Icarus
     - logic
   * - Route violations
     - stock flow
     - 0
     - 0
     - ihp-sg13g2
     - logic
   * - Worst slack, slow library
     - 5 % derate
     - >= 0 ns
     - 0.382 ns
     - hold
     - logic
   * - Worst slack, fast library
     - 5 % derate
     - >= 0 ns
     - 0.132 ns
     - hold
     - logic

Every row is met in this run. The open items of section 9 are budgets and
parts that no row of the specification covers.


5. Typical curves
=================

The curves below were drawn by ``make figures`` from the logs of the
clean-clone run of section 4 (commit a9ce2c3), and the Sobel maps from a
``signoff sim`` run of the Sobel bench on the same commit. The register file
is extracted from its layout (capacitance only), every other block comes from
its schematic, and devices are nominal unless a caption says otherwise. Each
plot names its run in its caption.

The program output follows -0.25 IN at the three corners. Its error is
largest at ff_hot, 0.25 %FS at zero input and 0.49 %FS at +10 uA.

.. image:: zinap_program.png
   :alt: Program output C and its error against IN at tt, ss_cold and ff_hot

The single-transfer error against IN carries an offset that depends on the
corner (about +7 nA at tt, +23 nA at ss_cold and -26 nA at ff_hot at zero
input), and it moves by at most 6.3 nA from that value over the full scale
(0.063 %FS, at ff_hot).

.. image:: zinap_transfer.png
   :alt: Single-transfer error against IN at tt, ss_cold and ff_hot

At ff_hot a held current moves by at most 14.4 nA (0.144 %FS) over 5 us, and
the plot shows the read-out from the end of the reset and the change of the
four hold nodes of A and B from the end of B's first read.

.. image:: zinap_droop.png
   :alt: Held current and hold-node voltages against time at ff_hot

The comparator's offset is shown before trim (signed, code 8) and after trim
(magnitude) for the 30 mismatch samples at tt.

.. image:: zinap_trim_offset.png
   :alt: Comparator offset before and after trim over 30 mismatch samples

The register file is drawn as one register cell of 69.0 um by 38.2 um placed
six times, with a TopMetal1 shield between each cell's fine plate and the next
cell's coarse plate. The picture shows the active area, poly, Metal1 to Metal4, NWell
and the outlines of the two hold plates of each cell.

.. image:: zinap_regfile_layout.png
   :alt: Register file layout

The Sobel program of the reference's Fig. 6 runs on the model, on a 40 by 40
test image made in code, with each element's comparator offset and M's copy
mismatch drawn with a fixed seed and the noise term on.

.. image:: sobel_maps.png
   :alt: Sobel input, ideal and model edge maps


6. Comparator trim
==================

The comparator's offset is trimmed once, in production test, by a
successive-approximation search in logic (zinap_trim_sar, SystemVerilog). The
search drives the DAC's code and the half-LSB sink, and asks the controller
for one compare cycle a bit. Its ports are listed below.

.. table:: Trim search ports

   ==========  =========  ====================================================
   Port        Direction  Function
   ==========  =========  ====================================================
   clk         input      ICW clock, one edge a cycle
   rst_n       input      asynchronous reset, active low, code to 8
   start       input      starts a search when not busy
   cmp_out     input      the comparator's decision, taken at the edge that
                          ends each compare cycle
   trim[3:0]   output     DAC code, offset binary (8 is zero)
   trim_half   output     half-LSB sink, asserted during the search only
   icw_cmp     output     the controller issues the compare word this cycle
   busy        output     search in progress
   done        output     final code held
   ==========  =========  ====================================================

The tester sequence is run at 1.20 V and 27 C:

1. Assert rst_n low, then release it. The code is 8 and trim_half is low.
2. Run the reset of section 3 (the clear word with pha high for at least
   1 us after power-up, then its cycle), so that every memory holds zero.
3. Assert start for one cycle with no memory and no input on the bus.
4. For each of the next four cycles icw_cmp is high, and the controller
   issues the compare word 0x20000 with nothing else selected. The search
   tries each bit from the MSB with the half-LSB sink on, and keeps the bit when
   cmp_out is low (the net current still flows out of the bus).
5. After the fourth compare, trim_half is released, done is asserted and the
   final code is held until the next reset or start.

For an ideal DAC whose sink is exactly half a step, the sink centres the
search and the residual after trim lies within +-75 nA. The offset after trim
of the element on transistors, DAC included, is given in section 4.

The search was checked in three ways, listed below.

.. table:: Trim search checks

   ==========================  ==========================================================
   Check                       Result
   ==========================  ==========================================================
   Icarus testbench            on the testbench's own DAC model (an exact 75 nA sink):
                               offsets of +-20, +-130, +74 and -76 nA, two cases with a
                               25 nA step error and one with start held, run forward
                               then backward without reset: 0 failures, every residual
                               within +-75 nA (within 100 nA with the step error)
   Reset test                  power-up with unknown inputs, reset mid-search and after
                               done: no unknown output
   Stock flow                  46 cells, no route violation, worst slack 0.382 ns (slow)
                               and 0.132 ns (fast) with a 5 % derate, both hold
   In the trim bench           the RTL runs in ngspice through d_cosim (Icarus) against
                               the transistor comparator and DAC, 30 samples at tt
   ==========================  ==========================================================

The flow constrains the ports to a fifth of the 200 ns cycle, except cmp_out,
whose input delay is 195 ns because the comparator decides that late in the
compare cycle.


7. Behavioural model
====================

The behavioural model (``model/zinap_model.py``, Python with numpy and scipy)
treats every transfer as the negated sum of the bus currents with the errors
that the block simulations measure:

.. math::

   i_{out} = -\Big(\sum i_{bus}\Big)(1 + g) + d_{si} + d_{sd}(i) + r_{droop}\,t_{hold} + n

where d_sd(i) is a polynomial in i / 10 uA. A register write has g = 0 and its
own d_si. M is fitted at each of its outputs, because the example program
cancels an offset that every register shares while M's own offset reaches C
with a weight of 3/4. M's copy mismatch enters as a random gain and offset per
processing element, and n is Gaussian with the noise bench's sigma. n is zero
whenever the model is compared with the transistors, whose transients are
noiseless.

The model bench fits every parameter at the corner it runs, from one 28-cycle
transient through zinap_core after the reset of section 3, at IN = -10, 0 and
+10 uA (A written from IN and read, M written from A and read at each weight,
then an idle hold of six cycles with the phases stopped, after which A and M
are read again), and from the noise bench's deck. The register's droop rate comes from A's reads across
the idle hold and M's own rate from its x1 reads two microseconds apart, never
from a difference taken across other memories' writes, which measures the
settling of the bias lines instead. It then runs the example program on the
model and on the transistors at the same three inputs. The fitted parameters
of the run named in section 4 are listed below, with M's longest hold, the
hold after which M's x1 read has moved by 20 nA at its fitted rate.

.. list-table:: Fitted model parameters
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Register d_si
     - 7.1 nA
     - 23.4 nA
     - -25.4 nA
   * - Register d_sd, c1 and c2
     - 3.08, 0.01 nA
     - 1.50, -0.61 nA
     - 5.13, -1.21 nA
   * - M d_sd, c1 and c2
     - 15.08, -0.36 nA
     - 9.41, -1.72 nA
     - 41.63, 2.19 nA
   * - M d_si at x1, x1/2, x1/4
     - -11.3, -4.0, -1.1 nA
     - 24.8, 12.9, 6.7 nA
     - -55.4, -19.1, -4.6 nA
   * - M g at x1/2, x1/4
     - -0.050, -0.094 %
     - -0.027, -0.051 %
     - -0.177, -0.343 %
   * - Noise sigma
     - 25.7 nA
     - 23.1 nA
     - 28.8 nA
   * - Register droop rate
     - 1.21 nA/us
     - 0.63 nA/us
     - 2.00 nA/us
   * - M droop rate
     - -27.5 nA/us
     - -13.6 nA/us
     - -43.6 nA/us
   * - M's longest hold (20 nA)
     - 0.73 us
     - 1.48 us
     - 0.46 us
   * - Copy-mismatch sigma
     - 55.8 nA
     - 55.8 nA
     - 55.8 nA
   * - Agreement with transistors
     - 0.089 %FS
     - 0.015 %FS
     - 0.454 %FS
   * - Model's own program error
     - 0.241 %FS
     - 0.104 %FS
     - 0.455 %FS

The model's droop rate of M is fitted from M holding -10 uA. A separate
measurement of the multiplier bench finds that M holding +10 uA at ff_hot
moves by about +145 nA/us, so it holds 20 nA for only 0.14 us there (design
notes, 11.5), which the model does not carry.

M's copy-mismatch sigma is computed from the kit's mismatch coefficients and
M's unit sizes as read from the netlist (NMOS units 6 um by 16 um, PMOS units
13 um by 4 um). It gives 55.8 nA for the x1/2 + x1/4 copy error,
against 52.2 nA measured over 100 mismatch samples at tt by the multiplier
bench (row multiplier_copy_sigma) in the run of section 4.

The model is used as below. ``Parameters`` holds the fitted errors of one
corner, and every function returns currents in amperes.

::

   import sys
   sys.path.insert(0, "model")
   import zinap_model as zm

   params = zm.Parameters(register_si=0.4e-9, register_sd=(3.5e-9, 3.4e-9))
   c = zm.example_program(-10e-6, params)          # about 2.5e-6
   error = zm.program_error_pct(-10e-6, c)

``make model-linearity`` runs the model bench at tt and sweeps one transfer
over +-10 uA in 1000 steps on the fitted model. ``make model-trim`` runs the
trim search on 1000 model elements. Their results are records made outside
CI.

.. table:: Records on the model

   ===============================  ==================================================
   Record                           Result
   ===============================  ==================================================
   Transfer linearity, 1000 steps   worst signal-dependent error 6.95 nA (0.070 %FS) at +10 uA, tt
   Trimmed offset, 1000 elements    worst 75.2 nA, one element over 75 nA, none over
                                    100 nA; 99 % within 65.1 nA; codes 7, 8 and 9
                                    for 1, 993 and 6 elements
   ===============================  ==================================================

The trim record draws the untrimmed offset with a mean of -8.5 nA and a sigma
of 24.8 nA, from the earlier trim bench's -83 to +66 nA (3 sigma about the
mean, 30 samples at tt in the clean-clone run of commit e5781b3, before the
trim bench ran on the element's bus), and the DAC units with a
relative sigma of 1.80 %, computed from the unit's size (1 um by 4 um PMOS at
gm/ID 14.5) and the kit's coefficients. The linearity record interpolates the
polynomial fitted through three inputs, so its worst error falls on a fitted
end point. Both records were made on commit 4e8e51e. Its circuits, model and
fitting equations are those of commit e5781b3, which only runs the fit's decks
side by side.


8. Area and power
=================

Only the register file is drawn. Its cell is 69.0 um by 38.2 um, with every
device under its two MIM plates and a TopMetal1 shield beside the fine plate,
and the six cells take 414.0 um by 38.2 um (15,834 um2 by LVS), over its
area target of 14,000 um2 (section 9). The other blocks are simulated from their
schematics and have no drawn area yet. The trim search placed and routed by
the stock flow has 46 cells of the kit's library (10 flip-flops) in 916 um2 of
placed cell area, on a 140 um by 140 um die that the flow's power ring sets.

The supply power over the example program at tt is 318.7 uW (limit
400 uW, target 280 uW). Seven memories at J = 20 uA take 140 uA of it, and
the rest goes to the multiplier's copies, the bias and cascode references (vcn
and vcp on their own branches of about 13.5 uA and 8 uA), the vref and park
drivers (about 26 uA each with its error amplifier), the comparator and the
DAC.

9. Open items
=============

The items below are open and stand on the pending list ``signoff/pending``,
which CI prints. Every row of the specification is met in the CI run of
section 4, and the 10 MHz stretch row is met with M written for two cycles.

.. list-table:: Open items
   :header-rows: 1
   :widths: 26 74

   * - Item
     - State
   * - CI time
     - 285.4 CPU-minutes in the run of section 4 (298.5 in that of 84f5efe)
       against at most 180 for a two-core CI, all but about 3 of them the
       element's benches against their 120 (README, section 2.2, and design
       notes, 10.7 and 13.6)
   * - Trim bench time
     - about 90 CPU-minutes for its 30 runs in CI against about 30 (design
       notes, 12.6)
   * - Register zero error in a compare
     - about -25 nA a register at 1.08 V and tt, and -35 to -45 nA at fs,
       0 C, 1.08 V, against 20 nA (design notes, 12.3, before the power-up
       reset). The trim over supply reads 97.5 nA over 30 samples at tt in
       the run of section 4.
       One memory a compare, with the tester trimming on a zero-written
       register, is not built.
   * - M's phase A
     - leaves 2.07 uA for phase B at ss_cold on a 10 uA step from the clear,
       against the fine memory's 2 uA (design notes, 11.5)
   * - M's hold
     - 0.14 us at ff_hot with M holding +10 uA, against two cycles at 5 MHz
       (design notes, 11.5)
   * - Register file area
     - 15,834 um2 drawn against an area target of 14,000 um2 (design notes, 3.1 and 7.4)
   * - 4 x 4 array
     - not built: 16 elements with a neighbour bus
   * - Earlier trim bench shift
     - a variant of the earlier trim bench read every offset about 7.5 nA
       higher; the present bench does not show it, and its cause is not known
       (design notes, 8.6)

Other figures that miss a design target but no row of the specification are
recorded in the design notes. These are the multiplier's NMOS cascode margin
at ss_cold (48 mV against 50 mV), the supply power at tt against its target
of 280 uW, the
park and vref drivers' 26 uA each against about 20 uA, and the model bench's CPU a corner
against about four minutes.
