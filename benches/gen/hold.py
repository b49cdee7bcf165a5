#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hold.py   writes benches/hold.sp from its ICW table
# ------------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from icw import CLEAR, controller, wrap  # noqa: E402

# ------------------------------------------------------------------------------
# ICW table: one row a cycle, with the set bits, IN (uA) and the read-out
# ------------------------------------------------------------------------------
def write(register, current):
    return (["sio", "w_" + register, "s_" + register], current, False, f"{register.upper()} <- {current:+g} uA")


def write_m(current):
    return (["sio", "w_m", "s_m1"], current, False, f"M <- {current:+g} uA")


def read(register):
    return (["sio", "s_" + register], 0, True, f"read {register.upper()}")


TABLE = [(CLEAR, 0, False, "clear"),
         ([], 0, False, "idle, park with none parked"),
         write("a", 10),
         write("b", -10),
         read("a"),
         read("b")]
for cycle in range(5):
    TABLE += [write_m(10 if cycle % 2 == 0 else -10),
              (["sio", "s_m1"], 0, True, "read M")]
TABLE += [read("a"),
          read("b"),
          write("b", 10),
          read("a")]
TABLE += [write(register, 10) for register in "cdef"] + [write_m(10)]
TABLE += [([], 0, False, "idle, park with all at +10 uA")]
TABLE += [write(register, -10) for register in "abcdef"] + [write_m(-10)]
TABLE += [([], 0, False, "idle, park with all at -10 uA")]

# cycles whose ends the deck measures
MARKS = {"park_none": 1, "a_before": 4, "b_before": 5, "a_after": 16, "b_after": 17,
         "a_neighbour": 19, "park_plus": 25, "park_minus": 33}


# ------------------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------------------
def deck():
    cycles = len(TABLE)
    out = ["ZINAP hold: held registers under M activity, a neighbour write and park load",
           "* " + "-" * 78,
           "* hold.sp   held reads under activity, neighbour write, park load",
           "* " + "-" * 78,
           "* Written by benches/gen/hold.py from its ICW table; edit the table there.",
           ".include benches/include/harness.sp",
           "",
           "* " + "-" * 78,
           "* timing",
           "* " + "-" * 78]
    for number, (_, current, _, text) in enumerate(TABLE):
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
    out += ["", ".save v(io) v(vref) i(vmeter) v(xcore.bus) v(xcore.park) v(xcore.vcn) v(xcore.vcp)",
            "", "* KLU and a 20 ns step limit between the PWL breakpoints (design notes, 10.2)",
            ".option klu", "", ".control", f"let t_stop = t0 + {cycles * 200}n", "tran 1n $&t_stop 0 20n",
            "let park_from_vref = v(xcore.park) - v(vref)"]
    names = list(MARKS)
    for name in names:
        out.append(f"let {name} = 1e99")
    for name, cycle in MARKS.items():
        end = (cycle + 1) * 200
        signal = "park_from_vref" if name.startswith("park") else "i(vmeter)"
        out += [f"let t_from = t0 + {end - 20}n", f"let t_to = t0 + {end}n",
                f"meas tran {name} avg {signal} from=$&t_from to=$&t_to"]
    out.append("if " + " | ".join(f"{name} > 1e98" for name in names))
    out.append('  echo "hold: a measure failed"')
    out.append("else")
    out += ["  let move_a_na = (a_after - a_before) * 1e9",
            "  let move_b_na = (b_after - b_before) * 1e9",
            "  let hold_move_na = abs(move_a_na)",
            "  if abs(move_b_na) > hold_move_na",
            "    let hold_move_na = abs(move_b_na)",
            "  end",
            "  let neighbour_na = (a_neighbour - a_after) * 1e9",
            "  let neighbour_move_na = abs(neighbour_na)",
            "  let park_none_mv = park_none * 1e3",
            "  let park_plus_mv = park_plus * 1e3",
            "  let park_minus_mv = park_minus * 1e3",
            "  let park_load_mv = abs(park_none_mv)",
            "  if abs(park_plus_mv) > park_load_mv",
            "    let park_load_mv = abs(park_plus_mv)",
            "  end",
            "  if abs(park_minus_mv) > park_load_mv",
            "    let park_load_mv = abs(park_minus_mv)",
            "  end"]
    for name in ["move_a_na", "move_b_na", "hold_move_na", "neighbour_na", "neighbour_move_na",
                 "park_none_mv", "park_plus_mv", "park_minus_mv", "park_load_mv"]:
        out.append(f'  echo "{name} = $&{name}"')
    out += ["end", ".endc", ".end", ""]
    return "\n".join(out)


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "benches/hold.sp")
    target.write_text(deck())


if __name__ == "__main__":
    main()
