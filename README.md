# ZINAP

ZINAP is a switched-current analogue processing element for pixel-parallel
vision sensors on IHP SG13G2, built from the kit's thin-oxide devices
(sg13_lv_nmos, sg13_lv_pmos). It executes one instruction-code word (ICW) a
clock cycle on currents of up to +-10 uA. Six registers (A to F), a 3-bit
binary-weighted mirror multiplier (M), an auto-zeroed inverter comparator with
a 4-bit trim DAC and an I/O switch share one analogue bus. Every transfer
inverts the sign of the current, addition is summation on the bus, and
multiplication by 1/4 to 7/4 reads binary-weighted copies of M.

Each memory is an S2I cell (J. B. Hughes and K. W. Moulding, "S2I: A
switched-current technique for high performance," Electronics Letters, 1993).
A cascoded coarse NMOS memory samples the bus current in phase A, and the
cascoded fine PMOS memory, which is also the cell's 20 uA bias source, samples
the coarse memory's residual error in phase B. The architecture follows
P. Dudek and P. J. Hicks, "A CMOS General-Purpose Sampled-Data Analog
Processing Element," IEEE Trans. Circuits and Systems II, 2000, Sec. II and III.

The supply is 1.08 to 1.32 V, the temperature 0 to 85 C and the clock 5 MHz.

## 1. Block diagram

```
 icw[17:0] pha phb                ibias                       io
      |                             |                          |
 +----v-------+              +------v-------+           +------v-----+
 | decoder    |--drives--+   | bias         |           | io_switch  |
 | ICW x phase|          |   | vref vcn vcp |           | S_IO       |
 +------------+          |   | park (AB     |           +------+-----+
                         |   | followers)   |                  |
                         |   +--------------+                  |
  ============ analogue bus ===================================+=====
     |  ^park      |  ^park      |             |
 +---v--------+ +--v---------+ +-v----------+ +v-----------+
 | regfile    | | multiplier | | comparator | | trim_dac   |
 | 6 x S2I    | | S2I M with | | coupled,   | | 4-bit 150nA|
 | cascoded   | | 4:2:1 N+P  | | auto-zeroed| | offset-bin | 
 | A..F       | | copies     | | 2 inverters| | + half LSB |
 +------------+ +------------+ +-----+------+ +-----^------+
                                     | cmp_out      | trim[3:0], trim_half
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file. The
sizes cite the gm/ID, switch and gate-delay tables in `tables/`, which
`make tables` regenerates from the decks beside them.

| Block | File | Contents |
|---|---|---|
| zinap_s2i_register | spice/zinap_s2i_register.sp | S2I memory, 1.0 pF coarse and 1.6 pF fine MIM, Kelvin-tapped write switches, select and park |
| zinap_regfile | spice/zinap_regfile.sp | registers A to F on one bus |
| zinap_multiplier | spice/zinap_multiplier.sp | S2I memory of four units with x1/2 and x1/4 copies of both memories |
| zinap_comparator | spice/zinap_comparator.sp | two capacitor-coupled auto-zeroed inverters, bus reset to park during auto-zero |
| zinap_trim_dac | spice/zinap_trim_dac.sp | offset-binary 4-bit DAC of 150 nA (code 8 = zero), 75 nA search sink |
| zinap_bias | spice/zinap_bias.sp | vref, vcn, vcp, DAC references and the park followers from a 10 uA ibias |
| zinap_io_switch | spice/zinap_io_switch.sp | S_IO transmission gate |
| zinap_decoder | spice/zinap_decoder.sp | ICW and phases to switch drives, from kit sg13g2 cells |
| zinap_core | spice/zinap_core.sp | the whole element with estimated wire loads |

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs `signoff`, the sign-off command of this design flow, with
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (both come with the
machine), plus GNU make and Python 3 with venv. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands on the pending list `signoff/pending`.

Main job, the example program at typical (prints C against IN):

    make program

Tests (Python unit tests, then `signoff run signoff/zinap.toml`):

    make test

`make checks` runs the project's own multiplier and compare-sequence benches
at the three corners, and `make tables` regenerates the sizing tables.

## 4. Instruction word

The ICW has 18 bits. Bit 0 is sio, bits 1 to 6 are w_a to w_f, bits 7 to 12
are s_a to s_f, bit 13 is w_m, bits 14 to 16 are s_m1, s_m2 and s_m4, and bit
17 is cmp. The decoder closes a write switch only while its phase is high
(wa = w AND pha, wb = w AND phb) and a select for the whole cycle, so every
write switch opens before any select switch. A compare cycle sets cmp and the
s bits of the memories to compare, and cmp_out is high when the net current
flows into the bus.

The timing below is for 5 MHz, and it scales with the period.

| Event | Time in the cycle |
|---|---|
| ICW changes, selects close | 0 ns |
| pha high (coarse write; auto-zero in a compare) | 10 to 60 ns |
| phb high (fine write) | 70 to 185 ns |
| cmp_out valid | 195 ns |

After reset the controller issues one clear word (every w and s bit of A to F
and M set, no input), which writes a zero into every memory.
