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
Processing Element," IEEE Trans. Circuits and Systems II, vol. 47, no. 5, May
2000, Sec. II and III.

The supply is 1.08 to 1.32 V, the temperature 0 to 85 C and the clock 5 MHz.

## 1. Block diagram

```
 icw[17:0] pha phb                ibias                       io
      |                             |                          |
 +----v-------+              +------v-------+           +------v-----+
 | decoder    |--drives--+   | bias         |           | io_switch  |
 | ICW x phase|          |   | vref vref_m  |           | S_IO       |
 +------------+          |   | vcn vcp park |           +------+-----+
                         |   | (AB follower)|                  |
                         |   +--------------+                  |
  ============ analogue bus ===================================+==============
     |  ^park      |  ^park      |             |              |
 +---v--------+ +--v---------+ +-v----------+ +v-----------+ +v-----------+
 | regfile    | | multiplier | | comparator | | trim_dac   | | bus_clamp  |
 | 6 x S2I    | | S2I M with | | coupled,   | | 4-bit 150nA| | park +-0.3V|
 | cascoded   | | 4:2:1 N+P  | | auto-zeroed| | offset-bin | | in compares|
 | A..F drawn | | copies     | | 2 inverters| | + half LSB | | idle park  |
 +------------+ +------------+ +-----+------+ +-----^------+ +------------+
                                     | cmp_out      | trim[3:0], trim_half
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file. The
sizes cite the gm/ID, switch and gate-delay tables in `tables/`, which
`make tables` regenerates from the decks beside them.

| Block | File | Contents |
|---|---|---|
| zinap_s2i_register | spice/zinap_s2i_register.sp | S2I memory, 1.0 pF coarse and 2.05 pF fine MIM, Kelvin-tapped write switches, select and park |
| zinap_regfile | spice/zinap_regfile.sp, layout/zinap_regfile.py | registers A to F on one bus, drawn |
| zinap_multiplier | spice/zinap_multiplier.sp | S2I memory of four units with x1/2 and x1/4 copies of both memories, units of 96 um2 (NMOS) and 52 um2 (PMOS) for matching |
| zinap_comparator | spice/zinap_comparator.sp | two capacitor-coupled auto-zeroed inverters, bus reset to park during auto-zero |
| zinap_trim_dac | spice/zinap_trim_dac.sp | offset-binary 4-bit DAC of 150 nA (code 8 = zero), 75 nA search sink |
| zinap_bias | spice/zinap_bias.sp | vref, the multiplier's vref_m, vcn, vcp, DAC references and the park followers from a 10 uA ibias |
| zinap_io_switch | spice/zinap_io_switch.sp | S_IO transmission gate |
| zinap_bus_clamp | spice/zinap_bus_clamp.sp | weak-inversion clamps that hold the bus within about 0.3 V of park in compares, and the switch that parks the idle bus |
| zinap_decoder | spice/zinap_decoder.sp | ICW and phases to switch drives and the idle drive, from kit sg13g2 cells |
| zinap_core | spice/zinap_core.sp | the whole element with estimated wire loads on the routes outside the register file |

## 2. Results

The figures below come from `make test` (its `signoff run signoff/zinap.toml`) on a clean
clone on 2026-12-19, which took 27 minutes on 8 cores. Every figure is from the schematic with
estimated wire loads and junction areas. The worst value over the row's corners, inputs and
samples is shown, with where it fell.

| Row | Figure | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|---|
| program_tt | Program C against -0.25 IN, typical | at most 2.5 %FS | 0.30 %FS | tt, IN = -10 uA | schematic | met |
| program | Program C against -0.25 IN, every corner | at most 2.5 %FS | 0.57 %FS | ff_hot, IN = -7.5 uA | schematic (register file not drawn yet) | met |
| pattern | Six currents through M into A..F and back | at most 2.5 %FS | 0.44 %FS | ff_hot | schematic | met |
| transfer_sd_error | Single-transfer signal-dependent error | at most 0.5 %FS | 0.060 %FS | ff_hot | schematic | met |
| noise | Per-transfer noise (.noise and kT/C estimate) | at most 30 nA | 28.7 nA | ff_hot | schematic | met |
| droop | Held-current droop over 5 us | at most 1 %FS | 0.19 %FS | ff_hot | schematic | met |
| power | Supply power over the program | at most 400 uW | 247 uW | tt, IN = -10 uA | schematic | met |
| comparator_stability | Auto-zero loop phase margin | at least 60 deg | 91.4 deg | ff_hot | schematic | met |
| comparator_offset_trimmed | Offset after trim, 30 mismatch samples | at most 100 nA | 65 nA | tt, sample 10 | schematic | met |
| comparator_offset_untrimmed | Offset before trim, 3 sigma about the mean | reported | -101 to +57 nA | tt, 30 samples | schematic | reported |
| program_10mhz | Program at 10 MHz (stretch) | at most 2.5 %FS | 1.73 %FS | ff_hot, IN = -10 uA | schematic | met |
| droop_under_compares | Droop while another register is compared 25 times (own row) | at most 1 %FS | 0.21 %FS | ff_hot | schematic | met |
| program_mismatch | Program over 5 mismatch samples (own row) | at most 2.5 %FS | 7.42 %FS | tt, IN = -10 uA, sample 2 | schematic | missed, pending |
| multiplier_ratio | x1/2 + x1/4 against 0.75 x1 (own row) | at most 40 nA | 5.5 nA | ff_hot | schematic | met |
| compare_signs | Wrong signs for +5, +0.5, -0.5 uA (own row) | at most 0 | 0 | every corner | schematic | met |
| model_agreement | Model against transistors | at most 0.5 %FS |  |  | model | not built, pending |
| sobel | Model's Sobel edge map (stretch) | at most 5 % |  |  | model | not built |
| sar_bench, sar_reset | Trim search bench failures, reset unknowns | 0 |  |  | logic | not built, pending |
| sar_route, sar_slack_* | Trim search through the stock flow | 0 violations, slack at least 0 |  |  | logic | not built, pending |

The multiplier check and the compare sequence are the project's own rows multiplier_ratio and
compare_signs, and `make checks` runs their two benches alone at the three corners.

Open items are listed, with their reasons, in `signoff/pending`. The table above is from the
schematic. The register file is now drawn, and every row of `signoff/zinap.toml` simulates its
extracted layout (section 2.1). The one missed figure is the program over mismatch: the x1/2 and x1/4 copies of the
multiplier are separate devices and miss its memory by up to 441 nA in five samples.

### 2.1 Register file layout

The register file is drawn by a gdstk script, one register cell of 66.0 um by 38.2 um placed six
times in a row, with every device under its two hold plates. The picture below shows the active
area, poly, Metal1 to Metal4, NWell and the plate outlines.

![Register file layout](doc/zinap_regfile_layout.png)

The figures below come from `signoff run signoff/regfile.toml` and from `signoff sim` on
`signoff/zinap.toml` at the corners named, on 2026-12-20, all with the extracted register file
(capacitance only) and the rest as schematic.

| Check or row | Figure | Limit | Result | Where |
|---|---|---|---|---|
| DRC | errors in the kit's KLayout deck | 0 | 0 | |
| LVS | match against the schematic | match | match | |
| area | zinap_regfile.area_um2 | 14,000 um2 (plan) | 15,146 um2 | over, pending |
| regfile_sd_error | every register written from +-10 uA, against 0 | at most 0.5 %FS | 0.133 %FS | ss_cold, register A |
| transfer_sd_error | single transfer | at most 0.5 %FS | 0.089 %FS | ss_cold (tt 0.021, ff_hot 0.049) |
| program_tt | C against -0.25 IN, IN = -10 and +10 uA | at most 2.5 %FS | 0.36 %FS | tt, IN = -10 uA |
| power | supply power over the program | at most 400 uW | 253 uW | tt, IN = -10 uA |
| program_10mhz | program at 10 MHz, IN = -10 and +10 uA | at most 2.5 %FS | 0.88 %FS | tt, IN = -10 uA |
| pattern | six currents through M into A..F and back | at most 2.5 %FS | 0.22 %FS | tt |
| droop_under_compares | droop while another register is compared | at most 1 %FS | 0.16 %FS | ff_hot |
| droop, noise | | | voided | the benches probe inner nets by schematic names, pending |

The program and pattern rows were run at tt only, and the comparator, trim, multiplier and
compare rows were not run on the extraction.

## 3. Use

The project needs `signoff`, the sign-off command of this design flow, with
ngspice 45, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`
(all come with the machine), plus GNU make and Python 3 with venv. gdstk,
numpy and pytest are installed into the project's venv (build/venv) by make. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands on the pending list `signoff/pending`.

Main job, the example program at typical (prints C against IN):

    make program

Register file layout (installs gdstk into the project's venv, build/venv, and
writes build/gds/zinap_regfile.gds):

    make layout

Tests (Python unit tests, the layout, then `signoff run` on
signoff/regfile.toml and signoff/zinap.toml):

    make test

`make layout-png` redraws doc/zinap_regfile_layout.png from the GDS with
KLayout in batch mode.

`make checks` runs the project's own multiplier and compare-sequence benches
at the three corners, and `make tables` regenerates the sizing tables.

## 4. Instruction word

The ICW has 18 bits, icw0 to icw17 on the core. Bit 0 is sio, bits 1 to 6
are w_a to w_f, bits 7 to 12 are s_a to s_f, bit 13 is w_m, bits 14 to 16 are
s_m1, s_m2 and s_m4, and bit 17 is cmp. The decoder closes a write switch only while its phase is high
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
