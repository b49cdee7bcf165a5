#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_figures.py   datasheet plots from the benches' simulation runs
# ------------------------------------------------------------------------------
"""Runs the benches through signoff sim and plots what their logs print."""

import argparse
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = "signoff/zinap.toml"
RUNS = ROOT / "build" / "figures"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]
# logs left by a whole signoff run of the same tree
SIGNOFF_RUN = ROOT / "build" / "signoff" / "zinap"
COMMIT = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                        capture_output=True, text=True).stdout.strip() or "an uncommitted tree"
SIGNOFF_ORIGIN = f"signoff run {CONFIG} on {COMMIT}"
SIZE_LIMIT = 150_000
# the droop deck's hold starts when B's first read-out ends, 2 us after the
# reset ends
HOLD_START = 2.0e-6
SOURCE = "extracted register file, other blocks schematic"


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# runs and logs
# ------------------------------------------------------------------------------
def simulate(bench, corners, out, jobs, samples=0, reuse=False, at=None):
    """Runs one bench with signoff sim into out, unless reuse finds its logs."""
    if reuse and list(out.glob("spec/*/*/run.log")):
        return f"signoff sim {bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", str(samples), "--out", str(out.relative_to(ROOT)), "-j", str(jobs)]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise FigureError(f"signoff sim {bench} failed with exit code {result.returncode}")
    return f"signoff sim {bench}"


def runs_of(bench, corners, jobs, reuse, at=None):
    """The folder and origin of a bench's nominal runs: the whole signoff run's
    where it holds every corner, otherwise runs made here."""
    if all(list((SIGNOFF_RUN / "spec" / bench).glob(f"{corner}*/run.log")) for corner in corners):
        return SIGNOFF_RUN, SIGNOFF_ORIGIN
    out = RUNS / bench
    return out, simulate(bench, corners, out, jobs, reuse=reuse, at=at)


def figure_value(log, name):
    """Returns the number printed as 'name = value' in a run log."""
    matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(), re.M)
    if not matches:
        raise FigureError(f"{log}: no line '{name} = ...'")
    try:
        return float(matches[-1])
    except ValueError:
        raise FigureError(f"{log}: '{name} = {matches[-1]}' is not a number") from None


def run_folder(out, bench, name):
    folder = out / "spec" / bench / name
    log = folder / "run.log"
    if not log.is_file():
        raise FigureError(f"missing run log {log}")
    return folder, log


def program_points(out, corner):
    points = []
    for folder in sorted((out / "spec" / "program").glob(f"{corner}_fclk_mhz_5*_iin_ua_*")):
        # mismatch samples of the same inputs are not nominal points
        if "_sample_" in folder.name:
            continue
        iin = float(folder.name.split("_iin_ua_", 1)[1])
        points.append((iin, figure_value(folder / "run.log", "c_out_ua")))
    if len(points) < 3:
        raise FigureError(f"program at {corner}: {len(points)} runs found in {out}")
    return sorted(points)


def transfer_errors(out, corner):
    _, log = run_folder(out, "transfer", corner)
    pairs = re.findall(r"^IN (\S+) uA: error (\S+) nA\s*$", log.read_text(), re.M)
    if len(pairs) != 9:
        raise FigureError(f"{log}: {len(pairs)} of 9 transfer errors found")
    try:
        return sorted((float(iin), float(error)) for iin, error in pairs)
    except ValueError:
        raise FigureError(f"{log}: an unreadable transfer error") from None


def droop_waveform(out):
    folder, log = run_folder(out, "droop", "ff_hot")
    table = folder / "droop_hold.txt"
    if not table.is_file():
        raise FigureError(f"missing waveform {table}")
    lines = table.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(names) != 6 or len(rows) < 100 or any(len(row) != 6 for row in rows):
        raise FigureError(f"{table}: expected time and five columns")
    columns = list(zip(*[[float(value) for value in row] for row in rows]))
    reads = {name: figure_value(log, name) for name in ("droop_a_na", "droop_b_na", "droop_pct", "reset_end_s")}
    return columns, reads


def sample_logs(folder):
    return sorted(folder.glob("tt_sample_*/run.log"), key=lambda log: int(log.parent.name.rsplit("_", 1)[1]))


def trim_offsets(out, jobs, reuse, samples):
    """Offsets before and after trim per sample, from a signoff run or our own."""
    logs = sample_logs(SIGNOFF_RUN / "spec" / "trim")
    origin = SIGNOFF_ORIGIN
    if len(logs) != samples:
        simulate("trim", ["tt"], out, jobs, samples=samples, reuse=reuse)
        logs = sample_logs(out / "spec" / "trim")
        origin = f"signoff sim trim --samples {samples}"
    if len(logs) != samples:
        raise FigureError(f"trim: {len(logs)} of {samples} sample logs found")
    before = [figure_value(log, "offset_before_na") for log in logs]
    after = [figure_value(log, "offset_after_na") for log in logs]
    return before, after, origin


# ------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------
def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise FigureError(f"{path} is {size} bytes, over {SIZE_LIMIT}")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)")


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3")


def plot_program(out, origin):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        points = program_points(out, corner)
        iin = [p[0] for p in points]
        top.plot(iin, [p[1] for p in points], "o-", label=corner, markersize=4)
        bottom.plot(iin, [abs(c + 0.25 * i) / 10 * 100 for i, c in points], "o-", markersize=4)
    top.plot([-10, 10], [2.5, -2.5], "k--", linewidth=0.8, label="-0.25 IN")
    top.set_ylabel("C (uA)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.axhline(2.5, color="r", linewidth=0.8)
    bottom.set_ylabel("error (%FS)")
    bottom.set_xlabel("IN (uA)")
    bottom.grid(alpha=0.3)
    top.set_title("Program output C against IN")
    caption(figure, f"{origin}, nominal devices; {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "zinap_program.png")


def plot_transfer(out, origin):
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        points = transfer_errors(out, corner)
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", label=corner, markersize=4)
    axes.set_xlabel("IN (uA)")
    axes.set_ylabel("transfer error (nA)")
    axes.set_title("Single-transfer error against IN")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    caption(figure, f"{origin}, nominal devices; {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "zinap_transfer.png")


def plot_droop(out, origin):
    (time, current, a_coarse, a_fine, b_coarse, b_fine), reads = droop_waveform(out)
    # from the end of the reset on
    first = next(index for index, t in enumerate(time) if t >= reads["reset_end_s"])
    time = [t - reads["reset_end_s"] for t in time[first:]]
    current, a_coarse, a_fine, b_coarse, b_fine = (trace[first:] for trace in
                                                   (current, a_coarse, a_fine, b_coarse, b_fine))
    time_us = [t * 1e6 for t in time]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    top.plot(time_us, [i * 1e6 for i in current], linewidth=0.8)
    # the switching spikes of the read-out cycles run to hundreds of uA
    top.set_ylim(-15, 15)
    top.set_ylabel("read-out current (uA)")
    top.set_title(f"Held current at ff_hot: A {reads['droop_a_na']:+.1f} nA, "
                  f"B {reads['droop_b_na']:+.1f} nA over 5 us", fontsize=10)
    top.grid(alpha=0.3)
    start = next(index for index, t in enumerate(time) if t >= HOLD_START)
    for trace, label in ((a_coarse, "A coarse gate"), (a_fine, "A fine gate"),
                         (b_coarse, "B coarse gate"), (b_fine, "B fine gate")):
        bottom.plot(time_us[start:], [(v - trace[start]) * 1e3 for v in trace[start:]],
                    linewidth=0.8, label=label)
    bottom.set_ylabel(f"change from {HOLD_START * 1e6:.1f} us (mV)")
    bottom.set_xlabel("time from the end of the reset (us)")
    bottom.legend(fontsize=7, ncol=2)
    bottom.grid(alpha=0.3)
    caption(figure, f"{origin}, ff_hot; {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "zinap_droop.png")


def plot_trim(out, jobs, reuse, samples):
    before, after, origin = trim_offsets(out, jobs, reuse, samples)
    numbers = range(1, len(before) + 1)
    figure, axes = plt.subplots(figsize=(6, 3.8))
    axes.plot(numbers, before, "o", label="before trim (code 8, signed)", markersize=4)
    axes.plot(numbers, after, "s", label="after trim (magnitude)", markersize=4)
    axes.axhline(100, color="r", linewidth=0.8, label="limit after trim")
    axes.axhline(0, color="k", linewidth=0.5)
    axes.set_xlabel("mismatch sample at tt")
    axes.set_ylabel("comparator offset (nA)")
    axes.set_title(f"Comparator offset before and after trim, {len(before)} samples")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    caption(figure, f"{origin}; {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "zinap_trim_offset.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--trim-samples", type=int, default=30,
                        help="mismatch samples of the trim plot, as in the trim rows")
    parser.add_argument("--reuse", action="store_true",
                        help="plot runs already under build/figures instead of running them again")
    arguments = parser.parse_args()

    try:
        plot_program(*runs_of("program", CORNERS, arguments.jobs, arguments.reuse, at="fclk_mhz=5"))
        plot_transfer(*runs_of("transfer", CORNERS, arguments.jobs, arguments.reuse))
        plot_droop(*runs_of("droop", ["ff_hot"], arguments.jobs, arguments.reuse))

        plot_trim(RUNS / "trim", arguments.jobs, arguments.reuse, arguments.trim_samples)
    except FigureError as error:
        print(f"make_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
