# ------------------------------------------------------------------------------
# records.py   model records outside CI: linearity and trim
# ------------------------------------------------------------------------------
import argparse
import json
import pathlib
import sys

import numpy as np

import fit
import zinap_model as zm


def linearity(parameters_path, steps):
    """Single-transfer error e(IN) = A + IN over +-10 uA, against e(0)."""
    table = json.loads(pathlib.Path(parameters_path).read_text())
    params = zm.Parameters.from_dict(table["parameters"])
    inputs = np.linspace(-zm.FULL_SCALE, zm.FULL_SCALE, steps)
    errors = np.array([zm.transfer(i, params) + i for i in inputs])
    offset = zm.transfer(0.0, params)
    deviation = np.abs(errors - offset)
    worst = int(np.argmax(deviation))
    print(f"parameters: {parameters_path} (corner {table.get('corner', '?')})")
    print(f"steps: {steps} from {inputs[0] * 1e6:.1f} to {inputs[-1] * 1e6:.1f} uA")
    print(f"offset at IN = 0: {offset * 1e9:.2f} nA")
    print(f"worst at IN = {inputs[worst] * 1e6:+.3f} uA: {deviation[worst] * 1e9:.2f} nA")
    print(f"sd_error_pct = {deviation[worst] / zm.FULL_SCALE * 100:.4f}")


def trimmed(count, seed):
    """Trim search over count elements with drawn offsets and DAC unit errors."""
    relative, ratio = fit.dac_unit_sigma((fit.ROOT / "spice" / "zinap_trim_dac.sp").read_text())
    rng = np.random.default_rng(seed)
    offsets, codes, residuals = zm.draw_trimmed(count, relative, fit.UNTRIMMED_MEAN, fit.UNTRIMMED_SIGMA, rng)
    magnitude = np.abs(residuals) * 1e9
    print(f"elements: {count}, seed {seed}")
    print(f"untrimmed offset drawn: mean {fit.UNTRIMMED_MEAN * 1e9:.1f} nA, sigma {fit.UNTRIMMED_SIGMA * 1e9:.1f} nA "
          f"(drawn mean {offsets.mean() * 1e9:.1f}, sigma {offsets.std() * 1e9:.1f})")
    print(f"DAC unit: relative sigma {relative * 100:.2f} % (gm/ID {ratio:.1f}), "
          f"step 7 to 8 sigma {relative * zm.TRIM_LSB * np.sqrt(15) * 1e9:.1f} nA")
    print(f"codes used: {', '.join(f'{c}: {n}' for c, n in zip(*np.unique(codes, return_counts=True)))}")
    print(f"residual mean {residuals.mean() * 1e9:.1f} nA, sigma {residuals.std() * 1e9:.1f} nA")
    for q in (50, 90, 99, 99.9):
        print(f"|residual| {q} %: {np.percentile(magnitude, q):.1f} nA")
    print(f"over 75 nA: {np.sum(magnitude > 75)}, over 100 nA: {np.sum(magnitude > 100)}")
    print(f"worst_trimmed_offset_na = {magnitude.max():.1f}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("linearity")
    command.add_argument("parameters")
    command.add_argument("--steps", type=int, default=1000)
    command = commands.add_parser("trim")
    command.add_argument("--count", type=int, default=1000)
    command.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    try:
        if args.command == "linearity":
            linearity(args.parameters, args.steps)
        else:
            trimmed(args.count, args.seed)
    except (OSError, KeyError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
