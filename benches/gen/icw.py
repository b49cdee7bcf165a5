#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# icw.py   ICW bit order and PWL text for the deck generators
# ------------------------------------------------------------------------------
BITS = ["sio", "w_a", "w_b", "w_c", "w_d", "w_e", "w_f", "s_a", "s_b", "s_c",
        "s_d", "s_e", "s_f", "w_m", "s_m1", "s_m2", "s_m4", "cmp"]

CLEAR = ["w_a", "w_b", "w_c", "w_d", "w_e", "w_f", "s_a", "s_b", "s_c", "s_d",
         "s_e", "s_f", "w_m", "s_m1"]


def pwl(levels, high):
    """Points from the first cycle on; the source adds td={t0}."""
    points = [f"0 {high if levels[0] else 0}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            before = high if levels[cycle - 1] else 0
            after = high if levels[cycle] else 0
            points.append(f"{{{cycle}*tc}} {before} {{{cycle}*tc+tr}} {after}")
    return " ".join(points)


def wrap(line, width=100):
    words, lines, current = line.split(" "), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def controller(table):
    """Phase sources and one PWL source for each ICW bit, from the table's set bits."""
    out = ["", "* " + "-" * 78, "* controller", "* " + "-" * 78,
           "* pha and the clear word hold through the reset, until t0",
           "vpha spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})",
           "vphb sphb 0 pulse(0 {vdd} {t0+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})"]
    for index, bit in enumerate(BITS):
        levels = [bit in row[0] for row in table]
        if any(levels):
            out.append(wrap(f"vs{index} s{index} 0 pwl({pwl(levels, '{vdd}')}) td={{t0}}"))
        else:
            out.append(f"vs{index} s{index} 0 0")
    return out
