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
 | ICW x phase|          |   | vref (buffer)|           | S_IO       |
 | gap park   |          |   | vcn vcp park |           +------+-----+
 +------------+          |   | (amplifiers) |                  |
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
| zinap_regfile | spice/zinap_regfile.sp, layout/zinap_regfile.py | registers A to F on one bus, drawn, with a TopMetal1 shield between neighbouring cells |
| zinap_multiplier | spice/zinap_multiplier.sp | S2I memory of four units with x1/2 and x1/4 copies of both memories, units of 96 um2 (NMOS) and 52 um2 (PMOS) for matching |
| zinap_comparator | spice/zinap_comparator.sp | two capacitor-coupled auto-zeroed inverters, bus reset to park during auto-zero |
| zinap_trim_dac | spice/zinap_trim_dac.sp | offset-binary 4-bit DAC of 150 nA (code 8 = zero), half-LSB search sink |
| zinap_bias | spice/zinap_bias.sp | vref and park, each from an error amplifier on a replica of Mf driving class-AB followers, DAC references, and vcn and vcp from their own branches of the 10 uA ibias |
| zinap_io_switch | spice/zinap_io_switch.sp | S_IO transmission gate |
| zinap_bus_clamp | spice/zinap_bus_clamp.sp | weak-inversion clamps that hold the bus within about 0.3 V of park in compares, and the switch that parks the idle bus |
| zinap_decoder | spice/zinap_decoder.sp | ICW and phases to switch drives and the idle drive, which also parks the bus in the gap between the phases of every write, from kit sg13g2 cells |
| zinap_core | spice/zinap_core.sp | the whole element with estimated wire loads on the routes outside the register file |
| zinap_trim_sar | rtl/zinap_trim_sar.sv | successive-approximation trim search in SystemVerilog, with its testbench in benches/sar and its stock-flow script in flow/sar |
| model | model/zinap_model.py | behavioural model of the transfers, the example program and the Sobel program, fitted by model/fit.py |

## 2. Results

The figures below come from `make test` on a clean clone of commit a9ce2c3 on
2026-12-24 (`.ci/run` with an empty HOME and ../shared beside the clone, 40.4 minutes
on 8 cores). It runs `signoff run` on signoff/regfile.toml and on signoff/zinap.toml
side by side, and both end in SIGNOFF PASS. The worst value over the row's corners,
inputs and samples is shown, with where it fell. The datasheet
([doc/datasheet.rst](doc/datasheet.rst)) gives the full tables.

Every bench that runs a transient starts from a supply ramp from zero and runs the
reset of section 4 before its own cycles. Every bench that contains the register file
simulates its extraction (capacitance only), with every other block from its
schematic, estimated wire loads on the routes outside the register file and junction
areas on every device. The "Source" column says which. The trim rows run on a reduced
element whose bus carries the whole element's load (every block, the open I/O switch
with the input source behind it and the wire loads), with the decoder cut down to the
trim bench's words.

| Row | Figure | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| program_tt | Program C against -0.25 IN, typical | at most 2.5 %FS | 0.264 %FS | tt, IN = +10 uA | extracted register file, other blocks schematic | met |
| program | Program C against -0.25 IN, every corner | at most 2.5 %FS | 0.487 %FS | ff_hot, IN = +10 uA | extracted register file, other blocks schematic | met |
| pattern | Six currents through M into A..F and back | at most 2.5 %FS | 0.606 %FS | ff_hot | extracted register file, other blocks schematic | met |
| transfer_sd_error | Single-transfer signal-dependent error | at most 0.5 %FS | 0.063 %FS | ff_hot | extracted register file, other blocks schematic | met |
| noise | Per-transfer noise (.noise and kT/C estimate) | at most 30 nA | 28.8 nA | ff_hot | extracted register file, other blocks schematic | met |
| droop | Held-current droop over 5 us, mixed and same-sign data | at most 1 %FS | 0.144 %FS | ff_hot | extracted register file, other blocks schematic | met |
| power | Supply power over the program | at most 400 uW | 318.7 uW | tt, IN = -10 uA | extracted register file, other blocks schematic | met |
| comparator_stability | Auto-zero loop phase margin | at least 60 deg | 93.4 deg | ff_hot | schematic (comparator, DAC, clamp, bias) | met |
| comparator_offset_trimmed | Offset after trim, 30 mismatch samples | at most 100 nA | 47.5 nA | tt, sample 12 | reduced element, extracted register file, other blocks schematic | met |
| comparator_offset_untrimmed | Offset before trim, 3 sigma about the mean | reported | -65 to +72 nA | tt, 30 samples | reduced element, extracted register file, other blocks schematic | reported |
| model_agreement | Model against transistors, program at -10, 0, +10 uA | at most 0.5 %FS | 0.454 %FS | ff_hot | model fitted on extracted register file, against the transistors | met |
| sar_bench, sar_reset | Trim search testbench failures, unknown outputs after reset | 0 | 0, 0 | Icarus | logic | met |
| sar_route | Route violations of the trim search, stock flow | 0 | 0 | ihp-sg13g2 | logic, placed and routed by the stock flow | met |
| sar_slack_slow, sar_slack_fast | Worst slack, 5 % derate | at least 0 ns | 0.382 ns, 0.132 ns | hold | logic, placed and routed by the stock flow | met |
| program_10mhz | Program at 10 MHz, M written for two cycles (stretch) | at most 2.5 %FS | 1.34 %FS | ff_hot, IN = +10 uA | extracted register file, other blocks schematic | met, gates nothing |
| sobel | Model's Sobel edge map (stretch) | at most 5 % | 1.94 % | tt | model | met, gates nothing |
| regfile_sd_error | Each of A to F from +-10 uA and back (signoff/regfile.toml) | at most 0.5 %FS | 0.045 %FS | ff_hot | extracted register file alone | met |
| model_program | Model's own program error (own row) | at most 2.5 %FS | 0.455 %FS | ff_hot | model | met |
| droop_under_compares | Droop while another register is compared 25 times (own row) | at most 1 %FS | 0.156 %FS | ff_hot | extracted register file, other blocks schematic | met |
| program_mismatch | Program over 10 mismatch samples at +-10 uA (own row) | at most 2.5 %FS | 0.901 %FS | tt, IN = +10 uA, sample 9 | extracted register file, other blocks schematic | met |
| multiplier_ratio | x1/2 + x1/4 against 0.75 x1 (own row) | at most 40 nA | 20.9 nA | ff_hot | schematic (no register file) | met |
| multiplier_copy_sigma | Sigma of that copy error over 100 samples (own row) | at most 70 nA | 52.2 nA | tt | schematic (no register file) | met |
| compare_signs | Wrong signs for +5, +0.5, -0.5 uA (own row) | 0 | 0 | every corner | extracted register file, other blocks schematic | met |
| idle_park | Bus from park after an idle cycle (own row) | at most 10 mV | 6.0 uV | ff_hot | extracted register file, other blocks schematic | met |
| trim_over_supply | Trimmed offset at 1.08 and 1.32 V with one and two zero-written registers (own row) | at most 100 nA | 97.5 nA | tt, sample 12 | reduced element, extracted register file, other blocks schematic | met |
| park_stability | Park driver loop phase margin (own row) | at least 60 deg | 65.9 deg | ff_hot | extracted register file, other blocks schematic | met |
| fine_reference_stability | vref driver loop phase margin, up to seven fine gates on vref (own row) | at least 60 deg | 69.0 deg | ff_hot, in the reset | extracted register file, other blocks schematic | met |
| park_load | park from vref, every memory at +10 uA, -10 uA and none (own row) | at most 10 mV | 4.79 mV | ss_cold | extracted register file, other blocks schematic | met |
| hold_under_activity | Held +-10 uA over 10 cycles of M writes and reads (own row) | at most 10 nA | 6.64 nA | ff_hot | extracted register file, other blocks schematic | met |
| neighbour_write | Held register while its neighbour goes from -10 to +10 uA (own row) | at most 5 nA | 1.22 nA | ff_hot | extracted register file, other blocks schematic | met |
| io_range | Program at -10 uA, ammeter 20 mV below and above vref (own row) | at most 2.5 %FS | 0.269 %FS | ss_cold, IN = -10 uA, ammeter -20 mV | extracted register file, other blocks schematic | met |
| program_power_up | Program at +-10 uA, controller idle for 2 us after the supply ramp, then the reset (own row) | at most 2.5 %FS | 0.496 %FS | ff_hot, IN = +10 uA | extracted register file, other blocks schematic | met |
| transfer_power_up | A written up and F down -10 to +10 uA in one run after the same start (own row) | at most 0.5 %FS | 0.061 %FS | ff_hot | extracted register file, other blocks schematic | met |

The four planted faults of signoff/zinap.toml are caught: the x1/4 branch built from two
units fails multiplier_ratio (2,511 nA at ss_cold), register A's fine write switch driven
by pha fails transfer_sd_error (36.1 %FS) and, as a second entry, the model's own
program row (37.0 %FS), and trim_half held after the search fails sar_bench (62 failed
checks). The layout script with the fine write switch's NMOS tap drawn to the drain side
of the select switch fails LVS in signoff/regfile.toml. No operating point of the run
converged by ngspice's transient fallback.

The 10 MHz mode runs the same cycle at 100 ns, with one rule of its own: a write of M
holds its word for two cycles (design notes, 9.2). The bus is parked in the gap between
the phases of every write at both clock rates. The read-out holds the program row with
io anywhere within vref +-20 mV (row io_range).

### 2.1 Register file layout

The register file is drawn by a gdstk script, one register cell of 69.0 um by 38.2 um placed six
times in a row, with every device under its two hold plates and a TopMetal1 strip on vdd between
each cell's fine plate and the next cell's coarse plate. The picture below shows the active
area, poly, Metal1 to Metal4, NWell and the plate outlines.

![Register file layout](doc/zinap_regfile_layout.png)

signoff/regfile.toml checks it in the same clean-clone run: zero DRC errors in the kit's KLayout
deck and an LVS match, with a drawn area of 15,834 um2 (414.0 um by 38.2 um). That is over the
register file's area target of 14,000 um2, because two square plates of 26 and 37 um in one repeated cell cannot pack
tighter (design notes, 3.1) and the shield adds 3.0 um a cell (design notes, 7.4). It is listed
in `signoff/pending`.

The kit's deck as installed does not report Mn.e or Mn.f (the wider spacing beside a wide
line) between two lines that are both over the rule's width, so neither signoff nor CI checks
the 0.6 um that Mn.f asks between the two hold plates' Metal5. A KLayout space check of the
layout of commit a9ce2c3, run once outside CI, found no such pair on Metal1 to Metal5
(design notes, 3.5).

### 2.2 CI time

The run above took 285.4 CPU-minutes (user and system time of `make test` under
`/usr/bin/time`, which `.ci/run` prints) and 40.4 minutes on 8 cores, against at most 180
for a CI machine with two cores and a 120-minute limit (aim 120), and all but about 3 of
them are the element's benches, against their 120. It is over, and the item ci_cpu stands
on the pending list. On two cores the run would need at least 143 minutes of wall time, so
a two-core CI machine would stop it at its 120-minute limit.

The shares below come from the clean-clone run of 84f5efe, which took 298.5 CPU-minutes
and 42.0 minutes on 8 cores. Its circuits differ from the present ones only in the register
file's plate places, and the shares were not estimated again. The installs, the unit tests
and the layout took 1.0 CPU-minute and the trim search's stock flow 2.3 in a separate
clean clone of that commit. The model and Sobel benches and the model's fault print the
CPU seconds of their own decks, which are used as printed. The other shares were
estimated from the wall time of each run folder in that run, scaled to the rest of the
measured total (by 0.917), because signoff records no CPU time.

| Bench | Runs | CPU-minutes | Share |
|---|---|---|---|
| trim | 30 | 90.1 | 30 % |
| program | 74 | 87.0 | 29 % |
| fault fine_write_on_pha_model (model_program) | 3 (15 decks) | 13.9 | 5 % |
| model | 3 (15 decks) | 13.3 | 4 % |
| fault fine_write_on_pha (transfer_sd_error) | 3 | 11.9 | 4 % |
| multiplier | 103 | 11.6 | 4 % |
| pattern | 3 | 8.0 | 3 % |
| hold | 3 | 8.0 | 3 % |
| transfer | 3 | 7.9 | 3 % |
| program_power_up | 6 | 7.7 | 3 % |
| droop | 1 | 7.0 | 2 % |
| regfile (signoff/regfile.toml, with its DRC, LVS and extraction) | 3 | 6.8 | 2 % |
| transfer_power_up | 3 | 5.5 | 2 % |
| io_range | 6 | 5.5 | 2 % |
| compare | 3 | 3.0 | 1 % |
| droop_compare | 1 | 2.5 | 1 % |
| sobel | 1 (2 decks) | 2.4 | 1 % |
| sar_flow | 1 | 2.3 | 1 % |
| installs, unit tests and layout | | 1.0 | 0 % |
| noise | 3 | 0.8 | 0 % |
| fault x4_branch_two_units (multiplier_ratio) | 3 | 0.8 | 0 % |
| fine_loop | 3 | 0.8 | 0 % |
| park_loop | 3 | 0.6 | 0 % |
| fault fine_tap_on_drain (LVS), fault trim_half_held (sar_bench), sar_bench | 3 | 0.1 | 0 % |
| comparator | 3 | 0.1 | 0 % |
| whole CI (make test) | | 298.5 | 100 % |

The power-up reset and its three own rows cost about 34 of these CPU-minutes, measured
against the tree before them on the same machine (design notes, 13.6).

The earlier clean-clone run of bbbb9d1 took 392 CPU-minutes. The ICW now reaches the
decoder through 1 kohm from 1 ns edges in place of the bench's inverter pairs, and the
benches integrate by trap with KLU and longer step limits wherever their figures move by
no more than 0.01 %FS (or 1 nA, 0.1 mV) at the three corners (design notes, 10.2). The
multiplier bench costs a tenth of its former CPU, the x1/4 fault reruns it in place of
the program (design notes, 10.3 and 11.2), and the trim bench runs trap with trtol 14
(design notes, 12.6).

### 2.3 Open items

Open items, with their reasons, are listed in `signoff/pending`, which CI prints. Every
row of both configurations is met in the run above. The open items are the CI's CPU and
the trim bench's share of it, the registers' zero error in a compare against its budget
of 20 nA a register (trim_over_supply is met with it), what M's phase A leaves at ss_cold
and M's hold at ff_hot, the register file's area, the 4x4 array, and an untraced 7.5 nA
shift of an earlier trim bench.

## 3. Use

The project needs `signoff`, the sign-off command of this design flow, with
ngspice 45 (with XSPICE and its Icarus bridge), KLayout, Magic, Netgen, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and the
IHP SG13G2 kit under `$PDK_ROOT` (all come with the machine), plus GNU make and
Python 3 with venv. gdstk, numpy, scipy, matplotlib and pytest are installed
into the project's venv (build/venv) by make. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands on the pending list `signoff/pending`.

Main job, the example program at typical (prints C against IN):

    make program

Tests (the model's unit tests, the layout, then `signoff run` on
signoff/regfile.toml and signoff/zinap.toml side by side):

    make test

Other targets are listed below.

| Target | What it does |
|---|---|
| `make layout` | writes the register file's GDS to build/gds (installs gdstk) |
| `make figures` | draws the datasheet's plots into doc/ from the logs of a whole `signoff run` of the same tree where they are present, and from its own bench runs otherwise, the layout picture and the Sobel maps included |
| `make layout-png` | redraws doc/zinap_regfile_layout.png from the GDS with KLayout in batch mode |
| `make model-linearity`, `make model-trim` | the model's records outside CI |
| `make sar-bench`, `make sar-flow` | the trim search's testbench, and the stock flow on it |
| `make checks` | the own multiplier and compare-sequence benches at the three corners |
| `make crossings` | the crossed corners, records outside CI |
| `make tables` | regenerates the sizing tables |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). It gives the pins,
the instruction word and its timing, the electrical characteristics with their
sources, the main curves, the trim procedure and the model.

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

The element has no power-on reset of its own. From power-up, and for at least
1 us after vdd and ibias are within their ranges, the controller holds the
clear word (every w and s bit of A to F and M set, no input) with pha high and
phb low, and io is held within vref +-20 mV. The clear cycle then ends at its
own timing, and every memory holds zero with its J set. One clear word at the
cycle's own timing is not enough after power-up (datasheet, section 3).
