# ------------------------------------------------------------------------------
# sobel.py   Sobel program of the reference on the model
# ------------------------------------------------------------------------------
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402
import zinap_model as zm  # noqa: E402

SEED = 20001
SIZE = 40
PIXEL_FULL = 2.5e-6


def test_image(size=SIZE):
    """Pixel currents of 0 to 2.5 uA: a ramp, a bright disc, a dark bar and a diagonal edge.

    A column or row sum of three pixels reaches 7.5 uA and |Gx| + |Gy| stays
    within 10 uA, so every register stays inside full scale.
    """
    y, x = np.mgrid[0:size, 0:size].astype(float)
    image = 0.2 + 0.3 * x / (size - 1)
    image = np.where((x - 0.3 * size) ** 2 + (y - 0.35 * size) ** 2 < (0.18 * size) ** 2, 0.9, image)
    image = np.where((abs(y - 0.75 * size) < 0.06 * size) & (x > 0.15 * size) & (x < 0.6 * size), 0.05, image)
    image = np.where(x + y > 1.45 * size, 0.7, image)
    return image * PIXEL_FULL


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        params, reads, mismatch, cpu, _ = fit.simulate_and_fit(workdir)
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        dac_sigma, _ = fit.dac_unit_sigma(netlist)
    except (fit.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"sobel: {error}", file=sys.stderr)
        return 1

    # one element per output pixel, each with its own copy mismatch and trim
    rng = np.random.default_rng(SEED)
    image = test_image()
    rows, columns = image.shape[0] - 2, image.shape[1] - 2
    _, _, residuals = zm.draw_trimmed(rows * columns, dac_sigma, fit.UNTRIMMED_MEAN, fit.UNTRIMMED_SIGMA, rng)
    elements = [[zm.draw_element(mismatch["sigma_nmos"], mismatch["sigma_pmos"], mismatch["units"], rng,
                                 residuals[y * columns + x]) for x in range(columns)] for y in range(rows)]

    ideal = zm.sobel_ideal(image)
    model = zm.sobel_image(image, params, elements, rng)
    error = zm.rms_error_pct(model, ideal)
    np.savez(workdir / "sobel_maps.npz", image=image, ideal=ideal, model=model, rms_error_pct=error,
             corner=os.environ.get("SIGNOFF_CORNER", "?"))
    (workdir / "parameters.json").write_text(json.dumps({"parameters": params.to_dict(), "reads": reads,
                                                         "mismatch": mismatch, "cpu_s": cpu}, indent=2))
    print(f"noise_sigma_na = {params.noise_sigma * 1e9:.2f}")
    print(f"copy_sigma_na = {params.copy_sigma * 1e9:.1f}")
    print(f"trimmed_offset_worst_na = {np.max(np.abs(residuals)) * 1e9:.1f}")
    print(f"peak_ua = {np.max(np.abs(ideal)) * 1e6:.3f}")
    print(f"rms_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
