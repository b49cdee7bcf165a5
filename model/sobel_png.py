# ------------------------------------------------------------------------------
# sobel_png.py   input, ideal and model edge maps as one PNG
# ------------------------------------------------------------------------------
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(maps_path, png_path):
    maps = np.load(maps_path)
    ideal = -maps["ideal"] * 1e6
    model = -maps["model"] * 1e6
    peak = ideal.max()
    panels = [("Input (uA)", maps["image"] * 1e6, None),
              ("Ideal |Gx| + |Gy| (uA)", ideal, peak),
              ("Model |Gx| + |Gy| (uA)", model, peak)]
    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.4), dpi=90)
    for axis, (title, values, top) in zip(axes, panels):
        shown = axis.imshow(values, cmap="gray", vmin=0.0, vmax=top, interpolation="nearest")
        axis.set_title(title, fontsize=9)
        axis.set_xticks([])
        axis.set_yticks([])
        figure.colorbar(shown, ax=axis, fraction=0.046, pad=0.03)
    error = float(maps["rms_error_pct"])
    figure.suptitle(f"Fig. 6 Sobel program on the model, parameters fitted at {maps['corner']} from the "
                    f"extracted register file (signoff sim sobel); rms error {error:.2f} % of the ideal peak",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"{png_path}: {pathlib.Path(png_path).stat().st_size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: sobel_png.py MAPS.npz OUT.png", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
