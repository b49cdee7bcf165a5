#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transfer_power_up.py   writes benches/transfer_power_up.sp from its ICW table
# ------------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from icw import CLEAR, controller, wrap  # noqa: E402

# ------------------------------------------------------------------------------
# ICW table: set bits, IN (uA), read-out, text
# ------------------------------------------------------------------------------
# A runs up the inputs and F down them, so each register's first write after
# the reset lands on a different end of the range.
SWEEP = [-10, -5, 0, 5, 10]
TABLE = [(CLEAR, 0, False, "clear")]
for up, down in zip(SWEEP, reversed(SWEEP)):
    TABLE += [(["sio", "w_a", "s_a"], up, False, f"A <- {up:+d} uA"),
              (["sio", "s_a"], 0, True, "read A"),
              (["sio", "w_f", "s_f"], down, False, f"F <- {down:+d} uA"),
              (["sio", "s_f"], 0, True, "read F")]


def name(register, current):
    return f"e_{register}_{'m' if current < 0 else 'p'}{abs(current)}"


# ------------------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------------------
def deck():
    cycles = len(TABLE)
    out = ["ZINAP single transfers after power-up, A up and F down the inputs",
           "* " + "-" * 78,
           "* transfer_power_up.sp   single transfers, reset 2 us after the supply ramp",
           "* " + "-" * 78,
           "* Written by benches/gen/transfer_power_up.py from its ICW table; edit the table",
           "* there.",
           ".include benches/include/harness.sp",
           "",
           "* The controller's outputs stay low for 2 us after the supply ramp, so every",
           "* fine gate follows vdd up before the reset starts.",
           ".param tidle = 2u",
           "",
           "* " + "-" * 78,
           "* timing",
           "* " + "-" * 78]
    for number, (_, _, _, text) in enumerate(TABLE):
        out.append(f"* cycle {number:2d}  {text}")
    out += [".param tc = 200n", ".param tr = 1n", ""]
    out += controller(TABLE)[1:]
    out += ["", "* " + "-" * 78, "* inputs and read-out", "* " + "-" * 78]
    points, reads = ["0 0"], ["0 0"]
    for cycle in range(1, cycles):
        previous, current = TABLE[cycle - 1][1], TABLE[cycle][1]
        if current != previous:
            points.append(f"{{{cycle}*tc}} {previous} {{{cycle}*tc+tr}} {current}")
        if TABLE[cycle][2] != TABLE[cycle - 1][2]:
            before, after = int(TABLE[cycle - 1][2]), int(TABLE[cycle][2])
            reads.append(f"{{{cycle}*tc}} {before} {{{cycle}*tc+tr}} {after}")
    out.append(wrap(f"viin iin 0 pwl({' '.join(points)}) td={{t0}}"))
    out.append(wrap(f"vread read 0 pwl({' '.join(reads)}) td={{t0}}"))
    out += ["", ".save v(io) v(vref) i(vmeter) v(xcore.bus)",
            "", "* KLU and a 20 ns step limit between the PWL breakpoints (design notes, 10.2)",
            ".option klu", "", ".control", f"let t_stop = t0 + {cycles * 200}n",
            "tran 1n $&t_stop 0 20n", "let failed = 0"]
    reads = [(number, TABLE[number - 1][0][1][-1], TABLE[number - 1][1])
             for number, row in enumerate(TABLE) if row[2]]
    for number, register, current in reads:
        error = name(register, current)
        out += [f"let {error} = 1e99",
                f"let t_to = t0 + {(number + 1) * 200}n",
                f"let t_from = t0 + {(number + 1) * 200 - 20}n",
                f"meas tran {error} avg i(vmeter) from=$&t_from to=$&t_to",
                f"if {error} > 1e98", "  let failed = 1", "end",
                f"let {error} = ({error} + ({current}e-6)) * 1e9",
                f'echo "{error}_na = $&{error}"']
    out += ["if failed > 0",
            '  echo "transfer_power_up: a measure failed"',
            "else",
            "  let worst = 0"]
    for register in "af":
        zero = name(register, 0)
        for current in SWEEP:
            error = name(register, current)
            out += [f"  if abs({error} - {zero}) > worst", f"    let worst = abs({error} - {zero})", "  end"]
    out += ["  let sd_error_pct = worst / 10e3 * 100",
            '  echo "sd_error_pct = $&sd_error_pct"',
            "end", ".endc", ".end", ""]
    return "\n".join(out)


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "benches/transfer_power_up.sp")
    target.write_text(deck())


if __name__ == "__main__":
    main()
