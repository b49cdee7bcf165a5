# ------------------------------------------------------------------------------
# model.py   model fit and program against the transistors
# ------------------------------------------------------------------------------
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402
import zinap_model as zm  # noqa: E402

PROGRAM_INPUTS_UA = (-10.0, 0.0, 10.0)


def label(iin_ua):
    return f"{'m' if iin_ua < 0 else 'p' if iin_ua > 0 else ''}{abs(iin_ua):.0f}"


def program_deck(iin_ua):
    """benches/program.sp at 5 MHz and one input."""
    body = fit.deck_body(fit.ROOT / "benches" / "program.sp")
    return fit.wrap("ZINAP model bench: example program", body, {"fclk_mhz": 5, "iin_ua": iin_ua})


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    programs = {f"program_{label(iin_ua)}": program_deck(iin_ua) for iin_ua in PROGRAM_INPUTS_UA}
    try:
        # the transistor programs run beside the block decks
        params, reads, mismatch, cpu, outputs = fit.simulate_and_fit(workdir, extra=programs)
        measured = {}
        for iin_ua in PROGRAM_INPUTS_UA:
            name = f"program_{label(iin_ua)}"
            measured[iin_ua] = fit.figures(outputs[name], ["c_out_ua"], name)["c_out_ua"] * 1e-6
    except (fit.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # parameters
    (workdir / "parameters.json").write_text(json.dumps({"corner": corner, "parameters": params.to_dict(),
                                                         "reads": reads, "mismatch": mismatch,
                                                         "cpu_s": cpu}, indent=2))
    print(f"register_si_na = {params.register_si * 1e9:.2f}")
    for order, coefficient in enumerate(params.register_sd, 1):
        print(f"register_sd{order}_na = {coefficient * 1e9:.2f}")
    for order, coefficient in enumerate(params.multiplier_sd, 1):
        print(f"multiplier_sd{order}_na = {coefficient * 1e9:.2f}")
    for weight, name in ((1.0, "x1"), (0.5, "x2"), (0.25, "x4")):
        print(f"output_si_{name}_na = {params.output_si[weight] * 1e9:.2f}")
        print(f"output_g_{name}_pct = {params.output_g[weight] * 100:.4f}")
    print(f"noise_sigma_na = {params.noise_sigma * 1e9:.2f}")
    print(f"droop_rate_na_per_us = {params.droop_rate * 1e3:.3f}")
    print(f"multiplier_droop_na_per_us = {params.multiplier_droop * 1e3:.3f}")
    print(f"multiplier_hold_max_us = {fit.hold_limit(params.multiplier_droop) * 1e6:.3f}")
    print(f"copy_sigma_na = {params.copy_sigma * 1e9:.1f}")

    # program on the model, n = 0, against the transistors
    agreement = 0.0
    model_error = 0.0
    for iin_ua in PROGRAM_INPUTS_UA:
        iin = iin_ua * 1e-6
        c_model = zm.example_program(iin, params)
        c_transistor = measured[iin_ua]
        difference = abs(c_model - c_transistor) / zm.FULL_SCALE * 100.0
        agreement = max(agreement, difference)
        model_error = max(model_error, zm.program_error_pct(iin, c_model))
        print(f"IN {iin_ua:+.0f} uA: C model {c_model * 1e6:.4f} uA, transistors {c_transistor * 1e6:.4f} uA, "
              f"difference {difference:.4f} %FS")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    print(f"model_error_pct = {model_error:.4f}")
    print(f"agreement_pct = {agreement:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
