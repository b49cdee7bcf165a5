#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# droop.py   writes benches/droop.sp from its ICW table
# ------------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from icw import CLEAR, controller, wrap  # noqa: E402


# ------------------------------------------------------------------------------
# ICW table: set bits, IN parameter, read-out, text
# ------------------------------------------------------------------------------
TABLE = [(CLEAR, None, False, "clear")]
TABLE += [(["sio", "w_" + name, "s_" + name], "in_" + name, False, f"{name.upper()} <- IN")
          for name in "abcdef"]
TABLE += [(["sio", "w_m", "s_m1"], "in_m", False, "M <- IN")]
TABLE += [(["sio", "s_a"], None, True, "read A"),
          (["sio", "s_b"], None, True, "read B")]
TABLE += [([], None, False, "hold")] * 24
TABLE += [(["sio", "s_a"], None, True, "read A"),
          (["sio", "s_b"], None, True, "read B")]

# IN of each memory in uA: the mixed case first, then each held sign with every
# other memory at the same sign
CASES = [("mixed", {"a": 10, "b": -10, "c": 0, "d": 0, "e": 0, "f": 0, "m": 0}),
         ("plus", {name: 10 for name in "abcdefm"}),
         ("minus", {name: -10 for name in "abcdefm"})]

READS = {"a_before": 8, "b_before": 9, "a_after": 34, "b_after": 35}
PROBE = "2.5u"


def gate_checks(register):
    """Vgs of the held register's off write switches: NMOS gate to the lower
    terminal, PMOS gate to the higher one."""
    out = [f"* register {register.upper()}: NMOS gate to the lower terminal, PMOS gate to the higher one"]
    for switch, hold, other, drive in (("coarse", "gc", "bus", "wa"), ("reference", "gf", "park", "wa"),
                                       ("fine", "gf", "bus", "wb")):
        out += [f"let low = hold_{register}_{hold}",
                f"if hold_{other} < low", f"  let low = hold_{other}", "end",
                f"let high = hold_{register}_{hold}",
                f"if hold_{other} > high", f"  let high = hold_{other}", "end",
                f"let vgs_{register}_{switch}_n = drive_{drive}_{register} - low",
                f"let vgs_{register}_{switch}_p = drive_{drive}_n_{register} - high",
                f'echo "vgs_{register}_{switch}_n = $&vgs_{register}_{switch}_n"',
                f'echo "vgs_{register}_{switch}_p = $&vgs_{register}_{switch}_p"']
    return out


def deck():
    cycles = len(TABLE)
    stop = cycles * 200
    out = ["ZINAP droop: +10 uA and -10 uA held 5 us deselected, mixed and same-sign",
           "* " + "-" * 78,
           "* droop.sp   held-current droop of two registers",
           "* " + "-" * 78,
           "* Written by benches/gen/droop.py from its ICW table; edit the table there.",
           ".include benches/include/harness.sp",
           "",
           "* " + "-" * 78,
           "* timing",
           "* " + "-" * 78]
    for number, (_, _, _, text) in enumerate(TABLE):
        if text != "hold" or TABLE[number - 1][3] != "hold":
            out.append(f"* cycle {number:2d}  {text}")
    out += [".param tc = 200n", ".param tr = 1n", ""]
    out.append("* IN of each memory; the first run holds A at +10 and B at -10 uA with the")
    out.append("* others at zero, and two more runs put every memory at +10 and at -10 uA")
    for name, current in CASES[0][1].items():
        out.append(f".param in_{name} = {current}")
    out += controller(TABLE)
    out += ["", "* " + "-" * 78, "* inputs and read-out", "* " + "-" * 78]
    points, reads = ["0 0"], ["0 0"]
    for cycle in range(1, cycles):
        previous = TABLE[cycle - 1][1] or "0"
        current = TABLE[cycle][1] or "0"
        if current != previous:
            points.append(f"{{{cycle}*tc}} {{{previous}}} {{{cycle}*tc+tr}} {{{current}}}")
        if TABLE[cycle][2] != TABLE[cycle - 1][2]:
            before, after = int(TABLE[cycle - 1][2]), int(TABLE[cycle][2])
            reads.append(f"{{{cycle}*tc}} {before} {{{cycle}*tc+tr}} {after}")
    out.append(wrap(f"viin iin 0 pwl({' '.join(points)}) td={{t0}}"))
    out.append(wrap(f"vread read 0 pwl({' '.join(reads)}) td={{t0}}"))
    out += ["", ".save v(io) v(vref) i(vmeter) v(xcore.bus) v(xcore.park)",
            ".save v(xcore.xregfile.xa_d) v(xcore.xregfile.xa_gc) v(xcore.xregfile.xa_gf) "
            "v(xcore.xregfile.xb_d) v(xcore.xregfile.xb_gc) v(xcore.xregfile.xb_gf) v(xcore.wa_a) "
            "v(xcore.wa_n_a) v(xcore.wb_a) v(xcore.wb_n_a) v(xcore.wa_b) v(xcore.wa_n_b) v(xcore.wb_b) "
            "v(xcore.wb_n_b)",
            "", "* KLU and a 20 ns step limit between the PWL breakpoints (design notes, 10.2)",
            ".option klu", "", ".control",
            "* vectors live in the plot of the last analysis, so each run's droops are",
            "* kept in set variables"]
    for number, (case, currents) in enumerate(CASES):
        out += ["", "* " + "-" * 78, f"* {case} run", "* " + "-" * 78]
        if number:
            out += [f"alterparam in_{name} = {value}" for name, value in currents.items()]
            out.append("reset")
        out += [f"let t_stop = t0 + {stop}n", "tran 1n $&t_stop 0 20n"]
        for name in READS:
            out.append(f"let {name} = 1e99")
        for name, cycle in READS.items():
            end = (cycle + 1) * 200
            out += [f"let t_from = t0 + {end - 20}n", f"let t_to = t0 + {end}n",
                    f"meas tran {name} avg i(vmeter) from=$&t_from to=$&t_to"]
        out.append("if " + " | ".join(f"{name} > 1e98" for name in READS))
        out.append(f'  echo "droop: a measure failed in the {case} run"')
        out.append(f'  set failed_{case} = 1')
        out.append("else")
        out.append(f'  set failed_{case} = 0')
        out.append("end")
        out.append("let a_na = (a_after - a_before) * 1e9")
        out.append("let b_na = (b_after - b_before) * 1e9")
        out.append(f'set droop_a_{case} = "$&a_na"')
        out.append(f'set droop_b_{case} = "$&b_na"')
        out.append(f'echo "{case}: A moved $&a_na nA, B moved $&b_na nA"')
        if number == 0:
            out += ["", "* hold-node waveforms for the datasheet figure, which counts from t0",
                    'echo "reset_end_s = $&t0"',
                    "set wr_singlescale", "set wr_vecnames",
                    "wrdata droop_hold.txt i(vmeter) v(xcore.xregfile.xa_gc) v(xcore.xregfile.xa_gf) "
                    "v(xcore.xregfile.xb_gc) v(xcore.xregfile.xb_gf)",
                    "", f"* held-node voltages and off write switches at {PROBE} after t0",
                    f"let t_probe = t0 + {PROBE}",
                    "* The inner nets carry the extracted register file's flat names (xa_gc for the",
                    "* schematic's xa.gc), so these probes need the extraction."]
            for register in "ab":
                for node in ("d", "gc", "gf"):
                    out.append(f"meas tran hold_{register}_{node} find v(xcore.xregfile.x{register}_{node}) at=$&t_probe")
                for drive in ("wa", "wa_n", "wb", "wb_n"):
                    out.append(f"meas tran drive_{drive}_{register} find v(xcore.{drive}_{register}) at=$&t_probe")
            out.append("meas tran hold_bus find v(xcore.bus) at=$&t_probe")
            out.append("meas tran hold_park find v(xcore.park) at=$&t_probe")
            for register in "ab":
                out += gate_checks(register)
    out += ["", "* " + "-" * 78, "* figures", "* " + "-" * 78,
            "let failed = $failed_mixed + $failed_plus + $failed_minus",
            "if failed > 0",
            '  echo "droop: no figure"',
            "else",
            "  let droop_a_na = $droop_a_mixed",
            "  let droop_b_na = $droop_b_mixed",
            "  let droop_a_plus_na = $droop_a_plus",
            "  let droop_b_plus_na = $droop_b_plus",
            "  let droop_a_minus_na = $droop_a_minus",
            "  let droop_b_minus_na = $droop_b_minus",
            "  let worst = abs(droop_a_na)"]
    for name in ("droop_b_na", "droop_a_plus_na", "droop_b_plus_na", "droop_a_minus_na", "droop_b_minus_na"):
        out += [f"  if abs({name}) > worst", f"    let worst = abs({name})", "  end"]
    out += ["  let droop_pct = worst / 10e3 * 100"]
    for name in ("droop_a_na", "droop_b_na", "droop_a_plus_na", "droop_b_plus_na", "droop_a_minus_na",
                 "droop_b_minus_na", "droop_pct"):
        out.append(f'  echo "{name} = $&{name}"')
    out += ["end", ".endc", ".end", ""]
    return "\n".join(out)


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "benches/droop.sp")
    target.write_text(deck())


if __name__ == "__main__":
    main()
