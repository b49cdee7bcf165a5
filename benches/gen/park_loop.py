#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# park_loop.py   writes the park and fine-reference loop-gain decks
# ------------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ------------------------------------------------------------------------------
# loads: name, title, text, and the alter lines that set the case
# ------------------------------------------------------------------------------
# The cases of a deck run in this order and each alters only what differs from
# the one before it.
PHASE_A_A = ["vwa_a    dc = $&supply", "vwa_n_a  dc = 0", "vsel_a   dc = $&supply", "vsel_n_a dc = 0",
             "rpin_a_gc = 1e15", "rpin_a_gf = 1e15"]
PARKED_A = ["vwa_a    dc = 0", "vwa_n_a  dc = $&supply", "vsel_a   dc = 0", "vsel_n_a dc = $&supply",
            "rpin_a_gc = 1", "rpin_a_gf = 1"]
PHASE_A_M = ["vwa_m     dc = $&supply", "vwa_n_m   dc = 0", "vsm1      dc = $&supply", "vsm1_n    dc = 0",
             "rpin_m_gc = 1e15", "rpin_m_gf = 1e15"]
PHASE_A_BF = ["vwa_bf    dc = $&supply", "vwa_n_bf  dc = 0", "vsel_bf   dc = $&supply", "vsel_n_bf dc = 0"]
PHASE_A_BF += [f"rpin_{register}_{gate} = 1e15" for register in "bcdef" for gate in ("gc", "gf")]
IDLE_OFF = ["vidle    dc = 0", "vidle_n  dc = $&supply"]

PARK_CASES = [("none", "parked load none", "none", ["iload dc = 0"]),
              ("plus", "parked load +77.5 uA", "+77.5 uA", ["iload dc = 77.5u"]),
              ("minus", "parked load -77.5 uA", "-77.5 uA", ["iload dc = -77.5u"])]
FINE_CASES = [("idle", "every memory parked, no fine gate on vref", "idle", []),
              ("write", "register A in phase A of a write, the others parked", "write of A",
               IDLE_OFF + PHASE_A_A),
              ("write_m", "M in phase A of a write, the registers parked", "write of M",
               PARKED_A + PHASE_A_M),
              ("reset", "reset: every memory in phase A of the clear word", "reset",
               PHASE_A_A + PHASE_A_BF)]

PARK_HEAD = """park driver loop gain
* ------------------------------------------------------------------------------
* park_loop.sp   loop gain of the park driver in the core's load
* ------------------------------------------------------------------------------
* Written by benches/gen/park_loop.py from its table of loads; edit the table
* there.

* The loop is broken between the driver's output and its sense input, which
* is a gate. Two AC runs inject first a voltage in series and then a current
* at the break (the general double-injection method), so the loading of both
* sides is kept. The same arithmetic runs on two known loops of ideal
* elements, the comparator bench's, whose margins are 90.5 and 70.9 degrees
* by hand calculation.
*
* Every memory is parked with its hold gates pinned off (coarse gate at vss,
* fine gate at vdd), so park carries the drains, park switches and junctions
* of all seven memories. Their held current is replaced by a DC load on park
* of 0, +77.5 and -77.5 uA in three runs.
"""

FINE_HEAD = """vref driver loop gain
* ------------------------------------------------------------------------------
* fine_loop.sp   loop gain of the vref driver in the core's load
* ------------------------------------------------------------------------------
* Written by benches/gen/park_loop.py from its table of loads; edit the table
* there.

* vref is the bias block's replica (vref_r) buffered by the park driver's
* circuit with its own compensation, and its loop is broken and measured as in
* the park loop deck. vref carries only the fine gates through their reference
* switches: none while every memory is parked, one register's or M's in phase
* A of a write, and all seven in the reset. park is driven by the bias block's
* own park driver.
"""

BODY = """* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {{vdd}}
vss    vss  0 0
ibias  vdd ibias 10u
rbias  vdd ibias 100meg
xbias  ibias {bias_ref} vcn vcp {bias_park} vbn_dac vbp_dac vdd vss zinap_bias
.csparam supply = {{vdd}}

* driver under test, sense apart from its output
xdut   xbias.vref_r sense {out} xbias.vbp vbn_dac vbp_dac vdd vss zinap_park_driver cc_side={cc_side}

* ------------------------------------------------------------------------------
* drives
* ------------------------------------------------------------------------------
* Every memory starts parked and the bus idle on park, with no compare. The
* control section closes the write and select switches of each case, and no
* phase B switch is ever closed.
von      on      0 {{vdd}}
voff     off     0 0

* register A
vwa_a    wa_a    0 0
vwa_n_a  wa_n_a  0 {{vdd}}
vsel_a   sel_a   0 0
vsel_n_a sel_n_a 0 {{vdd}}

* registers B to F
vwa_bf    wa_bf    0 0
vwa_n_bf  wa_n_bf  0 {{vdd}}
vsel_bf   sel_bf   0 0
vsel_n_bf sel_n_bf 0 {{vdd}}

* M and its x1 select
vwa_m    wa_m    0 0
vwa_n_m  wa_n_m  0 {{vdd}}
vsm1     sm1     0 0
vsm1_n   sm1_n   0 {{vdd}}

* idle park of the bus
vidle    idle    0 {{vdd}}
vidle_n  idle_n  0 0

* ------------------------------------------------------------------------------
* core's load
* ------------------------------------------------------------------------------
xregfile bus park vref vcn vcp
+ wa_a  wa_n_a  off on sel_a  sel_n_a
+ wa_bf wa_n_bf off on sel_bf sel_n_bf
+ wa_bf wa_n_bf off on sel_bf sel_n_bf
+ wa_bf wa_n_bf off on sel_bf sel_n_bf
+ wa_bf wa_n_bf off on sel_bf sel_n_bf
+ wa_bf wa_n_bf off on sel_bf sel_n_bf
+ vdd vss zinap_regfile
xmultiplier bus park vref vcn vcp wa_m wa_n_m off on sm1 sm1_n off on off on vdd vss
+ zinap_multiplier
xcomparator bus park off on cmp_out vdd vss zinap_comparator
xtrim_dac bus off off off on off off on vbn_dac vbp_dac vdd vss zinap_trim_dac
xio_switch io bus off on vdd vss zinap_io_switch
xbus_clamp bus park off on idle idle_n vbn_dac vbp_dac vdd vss zinap_bus_clamp
cload_out cmp_out 0 5f

* input source behind the open I/O switch
rsource io 0 100meg
csource io 0 0.5p

* wiring between blocks, as estimated in the core
cest_bus  bus  0 20f
cest_park park 0 20f
cest_vref vref 0 20f

* Hold gates pinned off through 1 ohm. A memory in phase A has its pins
* raised to 1e15 ohm, which leaves its gates to its write switches.
rpin_a_gc xregfile.xa_gc 0   1
rpin_a_gf xregfile.xa_gf vdd 1
rpin_b_gc xregfile.xb_gc 0   1
rpin_b_gf xregfile.xb_gf vdd 1
rpin_c_gc xregfile.xc_gc 0   1
rpin_c_gf xregfile.xc_gf vdd 1
rpin_d_gc xregfile.xd_gc 0   1
rpin_d_gf xregfile.xd_gf vdd 1
rpin_e_gc xregfile.xe_gc 0   1
rpin_e_gf xregfile.xe_gf vdd 1
rpin_f_gc xregfile.xf_gc 0   1
rpin_f_gf xregfile.xf_gf vdd 1
rpin_m_gc xmultiplier.gc 0   1
rpin_m_gf xmultiplier.gf vdd 1

* held current of the parked memories
iload  0 park dc 0

* ------------------------------------------------------------------------------
* break: series voltage and shunt current
* ------------------------------------------------------------------------------
vinj   sense {out} dc 0 ac 0
iinj   0 {out}     dc 0 ac 0

* ------------------------------------------------------------------------------
* known loops: transconductor, output pole, resistive feedback
* ------------------------------------------------------------------------------
* one pole: gm 100 uS, 1 Mohm, 100 fF, feedback 1 kohm into 1 fF
gk1    k1out 0 k1in 0 100u
rk1out k1out 0 1meg
ck1out k1out 0 100f
vk1inj k1mid k1out dc 0 ac 0
ik1inj 0 k1out     dc 0 ac 0
rk1fb  k1mid k1in 1k
ck1in  k1in  0 1f

* two poles: output 20 fF, feedback 50 kohm into 200 fF
gk2    k2out 0 k2in 0 100u
rk2out k2out 0 1meg
ck2out k2out 0 20f
vk2inj k2mid k2out dc 0 ac 0
ik2inj 0 k2out     dc 0 ac 0
rk2fb  k2mid k2in 50k
ck2in  k2in  0 200f
"""

DECKS = {"park_loop": (PARK_HEAD, {"bias_ref": "vref", "bias_park": "park_bias", "out": "park",
                                   "cc_side": "40u"}, PARK_CASES),
         "fine_loop": (FINE_HEAD, {"bias_ref": "vref_bias", "bias_park": "park", "out": "vref",
                                   "cc_side": "72u"}, FINE_CASES)}


# ------------------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------------------
def case(number, name, title, text, alters, out):
    plot = f"ac{2 * number + 1}"
    lines = ["* " + "-" * 78, f"* {title}", "* " + "-" * 78]
    if name == "write":
        lines.append("* A writes from an empty bus, so the bus is its coarse memory's diode node")
    lines += [f"alter {line}" for line in alters]
    lines += ["op",
              f"let offset_mv = (v({out}) - v(xbias.vref_r)) * 1000",
              f'echo "{out} at {text}: $&offset_mv mV from the replica"',
              f'set offset_{name} = "$&offset_mv"',
              "",
              "* first run: voltage in series",
              "alter vinj   ac = 1", "alter vk1inj ac = 1", "alter vk2inj ac = 1",
              "alter iinj   ac = 0", "alter ik1inj ac = 0", "alter ik2inj ac = 0",
              "ac dec 50 1k 10g",
              "",
              "* second run: current into the break",
              "alter vinj   ac = 0", "alter vk1inj ac = 0", "alter vk2inj ac = 0",
              "alter iinj   ac = 1", "alter ik1inj ac = 1", "alter ik2inj ac = 1",
              "ac dec 50 1k 10g",
              "alter iinj   ac = 0", "alter ik1inj ac = 0", "alter ik2inj ac = 0",
              "",
              "* loop gain from both runs",
              f"let tv   = -{plot}.v({out})/{plot}.v(sense)",
              f"let tvk1 = -{plot}.v(k1out)/{plot}.v(k1mid)",
              f"let tvk2 = -{plot}.v(k2out)/{plot}.v(k2mid)",
              "let ti   = (1 + i(vinj))/(-i(vinj))",
              "let tik1 = (1 + i(vk1inj))/(-i(vk1inj))",
              "let tik2 = (1 + i(vk2inj))/(-i(vk2inj))",
              "let t   = (tv*ti - 1)/(tv + ti + 2)",
              "let tk1 = (tvk1*tik1 - 1)/(tvk1 + tik1 + 2)",
              "let tk2 = (tvk2*tik2 - 1)/(tvk2 + tik2 + 2)",
              "let mag_t = mag(t)",
              "let phase_t = 180/pi*cph(t)",
              "let mag_k1 = mag(tk1)",
              "let phase_k1 = 180/pi*cph(tk1)",
              "let mag_k2 = mag(tk2)",
              "let phase_k2 = 180/pi*cph(tk2)",
              "let gain = -1",
              "let ugf = -1",
              "let ph = 0",
              "meas ac gain find mag_t at=1k",
              "meas ac ugf when mag_t=1 fall=1",
              "meas ac ph find phase_t at=ugf",
              "let pm = 180 + ph",
              "if ugf <= 0 | gain <= 1",
              f'  echo "{out} loop: no unity-gain crossing found"',
              "  let pm = 0",
              "end",
              "let ugf_k1 = -1",
              "let ph_k1 = 0",
              "meas ac ugf_k1 when mag_k1=1 fall=1",
              "meas ac ph_k1 find phase_k1 at=ugf_k1",
              "let pm_k1 = 180 + ph_k1",
              "let ugf_k2 = -1",
              "let ph_k2 = 0",
              "meas ac ugf_k2 when mag_k2=1 fall=1",
              "meas ac ph_k2 find phase_k2 at=ugf_k2",
              "let pm_k2 = 180 + ph_k2",
              f'echo "{out} at {text}: phase margin $&pm deg at $&ugf Hz, loop gain $&gain at 1 kHz"',
              "",
              "* the method must reproduce both known loops, or no margin is reported",
              "if ugf_k1 <= 0 | ugf_k2 <= 0 | abs(pm_k1 - 90.5) > 1 | abs(pm_k2 - 70.9) > 1",
              '  echo "error: known loops not reproduced"',
              "  let pm = 0",
              "end"]
    for figure in ("pm", "ugf", "gain", "pm_k1", "pm_k2"):
        lines.append(f'set {figure}_{name} = "$&{figure}"')
    return lines + [""]


def deck(name):
    head, fields, cases = DECKS[name]
    out = [head + BODY.format(**fields), ".control",
           "* vectors live in the plot of the last analysis, so the figures of each load",
           "* are kept in set variables", ""]
    for number, (case_name, title, text, alters) in enumerate(cases):
        out += case(number, case_name, title, text, alters, fields["out"])
    first = cases[0][0]
    out += ["* " + "-" * 78, f"* figures: the worst of the {len(cases)} cases", "* " + "-" * 78,
            f"let phase_margin_deg = $pm_{first}",
            f"let unity_gain_hz = $ugf_{first}",
            f"let dc_loop_gain = $gain_{first}"]
    for case_name, *_ in cases[1:]:
        out += [f"if $pm_{case_name} < phase_margin_deg",
                f"  let phase_margin_deg = $pm_{case_name}",
                f"  let unity_gain_hz = $ugf_{case_name}",
                f"  let dc_loop_gain = $gain_{case_name}",
                "end"]
    names = [case_name for case_name, *_ in cases]
    out += [f"* {fields['out']}'s offset over the cases",
            f"let offset_worst_mv = abs($offset_{names[0]})"]
    for case_name in names[1:]:
        out += [f"if abs($offset_{case_name}) > offset_worst_mv",
                f"  let offset_worst_mv = abs($offset_{case_name})", "end"]
    last = names[-1]
    out += [f"let known_one_pole_pm_deg = $pm_k1_{last}",
            f"let known_two_pole_pm_deg = $pm_k2_{last}"]
    for figure in ("phase_margin_deg", "unity_gain_hz", "dc_loop_gain", "offset_worst_mv",
                   "known_one_pole_pm_deg", "known_two_pole_pm_deg"):
        out.append(f'echo "{figure} = $&{figure}"')
    out += [".endc", ".end", ""]
    return "\n".join(out)


def main():
    for name in DECKS:
        (ROOT / "benches" / f"{name}.sp").write_text(deck(name))


if __name__ == "__main__":
    main()
