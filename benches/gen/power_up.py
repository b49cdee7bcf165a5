#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_up.py   writes the power-up program and transfer decks
# ------------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from icw import BITS, CLEAR, wrap  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ------------------------------------------------------------------------------
# ICW tables: set bits, IN (uA or a parameter), read-out, text
# ------------------------------------------------------------------------------
PROGRAM = [(CLEAR, None, False, "clear"),
           (["sio", "w_a", "s_a"], "iin_set", False, "A <- IN"),
           (["w_m", "s_m1", "s_a"], None, False, "M <- A"),
           (["w_b", "s_b", "s_m2", "s_m4"], None, False, "B <- M/2 + M/4"),
           (["w_d", "s_d", "s_a"], None, False, "D <- A"),
           (["w_c", "s_c", "s_b", "s_d"], None, False, "C <- B + D"),
           (["sio", "s_c"], None, True, "read C")]

# A runs up the inputs and F down them, so each register's first write after
# the clear lands on a different end of the range.
SWEEP = [-10, -5, 0, 5, 10]
TRANSFER = [(CLEAR, None, False, "clear")]
for up, down in zip(SWEEP, reversed(SWEEP)):
    TRANSFER += [(["sio", "w_a", "s_a"], up, False, f"A <- {up:+d} uA"),
                 (["sio", "s_a"], None, True, "read A"),
                 (["sio", "w_f", "s_f"], down, False, f"F <- {down:+d} uA"),
                 (["sio", "s_f"], None, True, "read F")]


# ------------------------------------------------------------------------------
# sources
# ------------------------------------------------------------------------------
def value(level):
    if level is None:
        return "0"
    return f"{{{level}}}" if isinstance(level, str) else str(level)


def pwl(levels, dc):
    """Low until tstart, then one level a cycle from tstart on. dc is the level
    that the ammeter's operating point sees."""
    points = ["0 0"]
    if levels[0] != "0":
        points.append(f"{{tstart}} 0 {{tstart+tr}} {levels[0]}")
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            points.append(f"{{tstart+{cycle}*tc}} {levels[cycle - 1]} {{tstart+{cycle}*tc+tr}} {levels[cycle]}")
    return f"dc {dc} pwl({' '.join(points)})"


def controller(table):
    """The inputs stay low through the ramp and the idle time, so the first
    clear word finds every hold node where the ramp left it."""
    out = ["* " + "-" * 78, "* controller", "* " + "-" * 78,
           "* The operating point of the ammeter sees the clear word in phase A, the",
           "* transient starts from zero.",
           "vpha spha 0 dc {vdd} pulse(0 {vdd} {tstart+0.05*tc} {tr} {tr} {0.25*tc-tr} {tc})",
           "vphb sphb 0 dc 0 pulse(0 {vdd} {tstart+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})"]
    for index, bit in enumerate(BITS):
        levels = ["{vdd}" if bit in row[0] else "0" for row in table]
        if any(level != "0" for level in levels):
            out.append(wrap(f"vs{index} s{index} 0 {pwl(levels, levels[0])}"))
        else:
            out.append(f"vs{index} s{index} 0 0")
    out += ["", "* " + "-" * 78, "* input and read-out", "* " + "-" * 78]
    out.append(wrap(f"viin iin 0 {pwl([value(row[1]) for row in table], 0)}"))
    out.append(wrap(f"vread read 0 {pwl(['1' if row[2] else '0' for row in table], 0)}"))
    return out


def head(title, name, table):
    out = [title,
           "* " + "-" * 78,
           f"* {name}.sp   {table}",
           "* " + "-" * 78,
           "* Written by benches/gen/power_up.py from its ICW table; edit the table there.",
           "",
           "* vdd, ibias and the trim levels ramp over tramp, and the controller starts",
           "* tidle later",
           ".param tramp = 200n",
           ".param tidle = 2u",
           ".param tstart = {tramp + tidle}",
           ".include benches/include/power_up.sp",
           "",
           "* " + "-" * 78,
           "* timing",
           "* " + "-" * 78]
    return out


def cycles(table):
    out = [f"* cycle {number:2d}  {text}" for number, (_, _, _, text) in enumerate(table)]
    return out + [".param tc = 200n", ".param tr = 1n", ""]


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def program_deck():
    out = head("ZINAP example program after power-up", "program_power_up",
               "example program after a supply ramp from zero")
    out += cycles(PROGRAM)
    out += [".param iin_set = {iin_ua}", ""]
    out += controller(PROGRAM)
    stop = len(PROGRAM)
    out += ["",
            f".csparam tstop = {{tstart+{stop}*tc}}",
            ".csparam iin = {iin_set * 1e-6}",
            ".save v(io) v(vref) i(vmeter) v(xcore.bus)",
            "",
            "* KLU and the program bench's 2 ns step limit",
            ".option klu",
            "",
            ".control",
            "tran 2n $&tstop",
            "let c_out = 1e99",
            "let tfrom = tstop - 20n",
            "meas tran c_out avg i(vmeter) from=$&tfrom to=$&tstop",
            "if c_out > 1e98",
            '  echo "program_power_up: a measure failed"',
            "else",
            "  let c_ua = c_out * 1e6",
            "  let error_pct = abs(c_out + 0.25 * iin) / 10e-6 * 100",
            '  echo "c_out_ua = $&c_ua"',
            '  echo "error_pct = $&error_pct"',
            "end",
            ".endc",
            ".end",
            ""]
    return "\n".join(out)


def transfer_deck():
    out = head("ZINAP single transfers after power-up, A up and F down the inputs", "transfer_power_up",
               "single transfers after a supply ramp from zero")
    out += cycles(TRANSFER)
    out += controller(TRANSFER)
    reads = [(number, TRANSFER[number - 1][0][1][-1], TRANSFER[number - 1][1])
             for number, row in enumerate(TRANSFER) if row[2]]
    stop = len(TRANSFER)
    out += ["",
            f".csparam tstop = {{tstart+{stop}*tc}}",
            ".csparam tstart_s = {tstart}",
            ".save v(io) v(vref) i(vmeter) v(xcore.bus)",
            "",
            "* KLU and the transfer bench's 20 ns step limit between the PWL breakpoints",
            ".option klu",
            "",
            ".control",
            "tran 1n $&tstop 0 20n",
            "let failed = 0"]
    for number, register, current in reads:
        name = f"e_{register}_{'m' if current < 0 else 'p'}{abs(current)}"
        out += [f"let {name} = 1e99",
                f"let to = tstart_s + {number + 1}*200n",
                "let from = to - 20n",
                f"meas tran {name} avg i(vmeter) from=$&from to=$&to",
                f"if {name} > 1e98", "  let failed = 1", "end",
                f"let {name} = ({name} + {current}e-6) * 1e9",
                f'echo "{name}_na = $&{name}"']
    out += ["if failed > 0",
            '  echo "transfer_power_up: a measure failed"',
            "else",
            "  let worst = 0"]
    for register in "af":
        zero = f"e_{register}_p0"
        for current in SWEEP:
            name = f"e_{register}_{'m' if current < 0 else 'p'}{abs(current)}"
            out += [f"  if abs({name} - {zero}) > worst", f"    let worst = abs({name} - {zero})", "  end"]
    out += ["  let sd_error_pct = worst / 10e3 * 100",
            '  echo "sd_error_pct = $&sd_error_pct"',
            "end",
            ".endc",
            ".end",
            ""]
    return "\n".join(out)


DECKS = {"program_power_up": program_deck, "transfer_power_up": transfer_deck}


def main():
    for name, deck in DECKS.items():
        (ROOT / "benches" / f"{name}.sp").write_text(deck())


if __name__ == "__main__":
    main()
