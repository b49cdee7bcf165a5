# ------------------------------------------------------------------------------
# test_model.py   model equations, fit and output parsing
# ------------------------------------------------------------------------------
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import zinap_model as zm  # noqa: E402

INPUTS = np.linspace(-10e-6, 10e-6, 9)

# errors of the size the transistor benches print, all different
KNOWN = zm.Parameters(
    register_si=-62e-9,
    register_sd=(14e-9, -9e-9),
    multiplier_sd=(31e-9, 6e-9),
    output_si={1.0: 118e-9, 0.5: 47e-9, 0.25: 29e-9},
    output_g={1.0: 0.0, 0.5: 2.1e-3, 0.25: -3.4e-3},
    noise_sigma=25e-9,
    droop_rate=-8e-3,
    multiplier_droop=-95e-3,
)


def synthetic_reads(params, inputs_ua=fit.FIT_INPUTS_UA, period=zm.CYCLE):
    """What the block deck would read from a circuit that follows the model exactly."""
    reads = {}
    for k, value in enumerate(inputs_ua):
        a = zm.transfer(value * 1e-6, params)
        m = zm.multiplier_write(a, params)
        reads[f"a_{k}"] = a
        reads[f"m1_{k}"] = zm.multiplier_read(m, 1.0, params)
        reads[f"m2_{k}"] = zm.multiplier_read(m, 0.5, params, hold=2 * period)
        reads[f"m4_{k}"] = zm.multiplier_read(m, 0.25, params, hold=3 * period)
    # A before the hold, four cycles after its write; M's x1 after the hold
    at = fit.read_cycles(fit.block_cycles(inputs_ua))
    last = len(inputs_ua) - 1
    a_write = at[f"a_{last}"] - 1
    m_write = at[f"m1_{last}"] - 1
    reads["a_before_hold"] = zm.transfer(inputs_ua[-1] * 1e-6, params, hold=(at["a_before_hold"] - a_write) * period)
    reads["a_after_hold"] = zm.transfer(inputs_ua[-1] * 1e-6, params, hold=(at["a_after_hold"] - a_write) * period)
    m = zm.multiplier_write(reads[f"a_{last}"], params)
    reads["m1_after_hold"] = zm.multiplier_read(m, 1.0, params, hold=(at["m1_after_hold"] - m_write) * period)
    return reads


def with_multiplier_offset(offset):
    """M's held current off by offset, which each output carries in its weight."""
    return zm.Parameters(output_si={w: w * offset for w in zm.WEIGHTS})


# ------------------------------------------------------------------------------
# program
# ------------------------------------------------------------------------------
def test_ideal_program_is_minus_a_quarter():
    for iin in INPUTS:
        assert zm.example_program(iin) == pytest.approx(-0.25 * iin, abs=1e-15)


def test_multiplier_offset_reaches_c_with_three_quarters():
    for iin in (-10e-6, 0.0, 10e-6):
        moved = zm.example_program(iin, with_multiplier_offset(100e-9)) - zm.example_program(iin)
        assert moved == pytest.approx(75e-9, abs=1e-12)


def test_register_offset_reaches_c_with_minus_three_quarters():
    # equal offsets in A to D leave e/4 - e - e + e, and M's share is missing
    moved = zm.example_program(4e-6, zm.Parameters(register_si=100e-9)) - zm.example_program(4e-6)
    assert moved == pytest.approx(-75e-9, abs=1e-12)


def test_equal_offsets_everywhere_cancel():
    params = zm.Parameters(register_si=100e-9, output_si={w: w * 100e-9 for w in zm.WEIGHTS})
    assert zm.example_program(-7e-6, params) == pytest.approx(1.75e-6, abs=1e-12)


def test_noise_is_zero_without_a_generator():
    assert zm.example_program(5e-6, KNOWN) == zm.example_program(5e-6, KNOWN)
    rng = np.random.default_rng(1)
    spread = np.std([zm.example_program(5e-6, KNOWN, rng=rng) for _ in range(2000)])
    # five transfers with 1, 1, 1, 1 and 1 weights on their noise reach C
    assert 25e-9 < spread < 80e-9


def test_program_error_is_a_magnitude():
    assert zm.program_error_pct(10e-6, -2.5e-6 - 41e-9) == pytest.approx(0.41)
    assert zm.program_error_pct(-10e-6, 2.5e-6 - 41e-9) == pytest.approx(0.41)


# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------
def test_fit_recovers_known_parameters():
    fitted = fit.fit_parameters(synthetic_reads(KNOWN), noise_na=25.0)
    assert fitted.register_si == pytest.approx(KNOWN.register_si, rel=1e-6)
    assert fitted.register_sd == pytest.approx(KNOWN.register_sd, rel=1e-6)
    assert fitted.multiplier_sd == pytest.approx(KNOWN.multiplier_sd, rel=1e-6)
    for weight in zm.WEIGHTS:
        assert fitted.output_si[weight] == pytest.approx(KNOWN.output_si[weight], rel=1e-6)
        assert fitted.output_g[weight] == pytest.approx(KNOWN.output_g[weight], abs=1e-9)
    assert fitted.droop_rate == pytest.approx(KNOWN.droop_rate, rel=1e-6)
    assert fitted.multiplier_droop == pytest.approx(KNOWN.multiplier_droop, rel=1e-6)
    assert fitted.noise_sigma == pytest.approx(25e-9)


@pytest.mark.parametrize("name", ["register_si", "register_sd", "multiplier_sd", "droop_rate",
                                  "output_si_0.5", "output_si_0.25", "output_g_0.5", "output_g_0.25"])
@pytest.mark.parametrize("factor", [2.0, -1.0])
def test_corrupted_parameter_moves_the_program(name, factor):
    # each parameter that the program uses, doubled or with its sign swapped,
    # moves C by more than 2 nA at one of the three inputs
    corrupted = zm.Parameters.from_dict(KNOWN.to_dict())
    if name.startswith("output_"):
        table, weight = name.rsplit("_", 1)
        getattr(corrupted, table)[float(weight)] *= factor
    elif name.endswith("_sd"):
        setattr(corrupted, name, tuple(factor * c for c in getattr(KNOWN, name)))
    else:
        setattr(corrupted, name, factor * getattr(KNOWN, name))
    moved = max(abs(zm.example_program(iin, corrupted) - zm.example_program(iin, KNOWN))
                for iin in (-10e-6, 0.0, 10e-6))
    assert moved > 2e-9


def test_fit_sees_a_doubled_read():
    reads = synthetic_reads(KNOWN)
    reads["m2_0"] *= 2
    fitted = fit.fit_parameters(reads, noise_na=25.0)
    assert abs(fitted.output_g[0.5] - KNOWN.output_g[0.5]) > 0.1


def test_missing_read_fails():
    reads = synthetic_reads(KNOWN)
    del reads["m4_1"]
    with pytest.raises(KeyError):
        fit.fit_parameters(reads, noise_na=25.0)


# ------------------------------------------------------------------------------
# simulation output
# ------------------------------------------------------------------------------
def test_figures_are_read():
    text = "Circuit: x\na_0 = 1.5e-06\nc_out_ua = -2.5\n"
    assert fit.figures(text, ["a_0", "c_out_ua"]) == {"a_0": 1.5e-06, "c_out_ua": -2.5}


@pytest.mark.parametrize("text", ["", "a_0 = \n", "a_0 = nan\n", "a_0 = 1e+99\n", "a_0 = 2.3uA\n",
                                  "Error: no such vector a_0\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(fit.SimulationError):
        fit.figures(text, ["a_0"])


def test_wrap_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(fit.SimulationError):
        fit.wrap("title", "body")


def test_block_deck_reads_every_output():
    cycles = fit.block_cycles()
    names = [name for _, _, name in cycles if name]
    assert names == ["a_0", "m1_0", "m2_0", "m4_0", "a_1", "m1_1", "m2_1", "m4_1",
                     "a_2", "m1_2", "m2_2", "m4_2", "a_before_hold", "m1_after_hold", "a_after_hold"]
    deck = fit.block_deck(cycles)
    assert deck.count("meas tran") == len(names)
    assert ".csparam tstop = {t0 + 5.6e-06}" in deck
    assert "tran 2e-09 $&tstop 0 20n" in deck


def test_block_deck_holds_the_clear_word_until_t0():
    deck = fit.block_deck(fit.block_cycles())
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("v")}
    assert len(sources) == 22
    first = {}
    for name, line in sources.items():
        assert line.endswith(") td={t0}")
        first[name] = line.split("pwl(", 1)[1].split()[1]
    assert first["vpha"] == "{vdd}" and first["vphb"] == "0"
    assert {name for name, level in first.items() if level == "{vdd}"} == (
        {"vpha"} | {f"vs{bit}" for bit in fit.CLEAR})
    assert "let tfrom = t0 + 5.8e-07" in deck and "let tto = t0 + 6e-07" in deck


def test_hold_has_no_write_between_the_reads():
    cycles = fit.block_cycles()
    at = fit.read_cycles(cycles)
    writes = {fit.W_A, fit.W_A + 1, fit.W_A + 2, fit.W_A + 3, fit.W_A + 4, fit.W_A + 5, fit.W_M}
    for first, second in (("a_before_hold", "a_after_hold"), ("m1_2", "m1_after_hold")):
        between = cycles[at[first] + 1:at[second]]
        assert not any(bits and bits & writes for bits, _, _ in between)
    assert sum(1 for bits, _, _ in cycles if bits is None) == fit.HOLD_CYCLES


def test_phases_stop_in_the_hold():
    cycles = [({1}, 0.0, None), (None, 0.0, None), ({1}, 0.0, None)]
    pha = fit.phase_pwl(cycles, 200e-9, 0.05, 0.30, high_at_zero=True)
    phb = fit.phase_pwl(cycles, 200e-9, 0.35, 0.925)
    assert pha == ("pwl(0 {vdd} 6e-08 {vdd} 6.1e-08 0 4.1e-07 0 4.11e-07 {vdd} 4.6e-07 {vdd} 4.61e-07 0)")
    assert phb == ("pwl(0 0 7e-08 0 7.1e-08 {vdd} 1.85e-07 {vdd} 1.86e-07 0 4.7e-07 0 4.71e-07 {vdd} "
                   "5.85e-07 {vdd} 5.86e-07 0)")


@pytest.mark.parametrize("factor", [2.0, -1.0])
def test_multiplier_droop_moves_a_late_read(factor):
    # doubled or with its sign swapped, M's droop moves x1/4 after three cycles
    # by more than 2 nA and the 20 nA hold limit by the same factor
    corrupted = zm.Parameters.from_dict(KNOWN.to_dict())
    corrupted.multiplier_droop *= factor
    moved = (zm.multiplier_read(5e-6, 0.25, corrupted, hold=3 * zm.CYCLE)
             - zm.multiplier_read(5e-6, 0.25, KNOWN, hold=3 * zm.CYCLE))
    assert abs(moved) > 2e-9
    assert fit.hold_limit(KNOWN.multiplier_droop) == pytest.approx(20e-9 / 95e-3)
    assert fit.hold_limit(corrupted.multiplier_droop) == pytest.approx(20e-9 / 95e-3 / abs(factor))


def test_hold_limit_of_a_failed_rate_fails():
    with pytest.raises(ValueError):
        fit.hold_limit(float("nan"))


def test_register_droop_is_not_m_droop():
    # unequal droops in both orders: each rate is fitted from its own memory
    for register, multiplier in ((-3e-3, -95e-3), (-95e-3, -3e-3)):
        params = zm.Parameters.from_dict(KNOWN.to_dict())
        params.droop_rate, params.multiplier_droop = register, multiplier
        fitted = fit.fit_parameters(synthetic_reads(params), noise_na=25.0)
        assert fitted.droop_rate == pytest.approx(register, rel=1e-6)
        assert fitted.multiplier_droop == pytest.approx(multiplier, rel=1e-6)


def test_pwl_edges():
    assert fit.pwl([0, 1, 1, 0], 200e-9) == "pwl(0 0 2e-07 0 2.01e-07 1 6e-07 1 6.01e-07 0)"


# ------------------------------------------------------------------------------
# copy mismatch
# ------------------------------------------------------------------------------
def test_copy_weight_of_four_two_one():
    assert zm.copy_weight({1.0: 4, 0.5: 2, 0.25: 1}) == pytest.approx(5.25)


def test_unit_sigma_by_hand():
    kit = {"avt": 3.9e-3, "abeta": 5e-3, "dw": 0.0, "dl": 0.0}
    # 5 uA x (7 x 3.9 mV / 10 um + 0.5 % / 10 um) = 5 uA x 0.323 %
    assert zm.unit_sigma(5e-6, 7.0, 10.0, 10.0, kit) == pytest.approx(16.15e-9, rel=1e-3)


def test_multiplier_units_from_the_netlist():
    units = fit.multiplier_units((ROOT / "spice" / "zinap_multiplier.sp").read_text())
    assert {w: len(units["nmos"][w]) for w in zm.WEIGHTS} == {1.0: 4, 0.5: 2, 0.25: 1}
    assert {w: len(units["pmos"][w]) for w in zm.WEIGHTS} == {1.0: 4, 0.5: 2, 0.25: 1}
    assert set(sum(units["nmos"].values(), [])) == {(6.0, 16.0)}
    assert set(sum(units["pmos"].values(), [])) == {(13.0, 4.0)}


def test_missing_multiplier_fails():
    with pytest.raises(ValueError):
        fit.multiplier_units(".subckt zinap_bias a b\n.ends\n")


def test_kit_coefficients_and_garbled_kit(tmp_path):
    kit = fit.kit_mismatch()
    assert kit["nmos"]["avt"] == pytest.approx(3.9e-3)
    assert kit["pmos"]["abeta"] == pytest.approx(3.3e-3)
    assert kit["nmos"]["dw"] == pytest.approx(4e-3)
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(ValueError):
        fit.kit_mismatch(tmp_path)


def test_gm_id_from_the_table():
    # NMOS at L 16: gm/ID 6 at 1.093 uA/um and 8 at 0.608
    assert fit.gm_id("nmos", 1.093, 16.0) == pytest.approx(6.0, abs=0.01)
    assert 6.0 < fit.gm_id("nmos", 0.833, 16.0) < 8.0
    with pytest.raises(ValueError):
        fit.gm_id("nmos", 0.833, 17.0)


def test_drawn_copy_error_has_the_formula_sigma():
    units = {1.0: 4, 0.5: 2, 0.25: 1}
    rng = np.random.default_rng(3)
    errors = []
    for _ in range(4000):
        element = zm.draw_element(17e-9, 18e-9, units, rng)
        errors.append(element.copy_offset[0.5] + element.copy_offset[0.25])
    assert np.std(errors) == pytest.approx(zm.copy_sigma(17e-9, 18e-9, units), rel=0.05)


def test_copy_gain_follows_the_coarse_units():
    units = {1.0: 4, 0.5: 2, 0.25: 1}
    element = zm.draw_element(20e-9, 0.0, units, np.random.default_rng(5))
    for weight in (0.5, 0.25):
        # with no PMOS error the whole offset scales with J + m
        assert element.copy_gain[weight] * weight * zm.BIAS_J == pytest.approx(element.copy_offset[weight])


# ------------------------------------------------------------------------------
# trim search
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset, code", [(20e-9, 8), (-20e-9, 8), (130e-9, 7), (-130e-9, 9),
                                          (74e-9, 8), (-76e-9, 9), (-500e-9, 11)])
def test_trim_search_with_an_ideal_dac(offset, code):
    found, residual = zm.trim_search(offset, [0.0] * 4)
    assert found == code
    assert residual == pytest.approx(offset + (code - 8) * 150e-9)
    assert abs(residual) <= 75e-9 + 1e-15


def test_trim_dac_unit_errors_count_against_code_eight():
    errors = [1e-9, 2e-9, 4e-9, 8e-9]
    assert zm.trim_dac(8, errors) == pytest.approx(0.0)
    assert zm.trim_dac(7, errors) == pytest.approx(-150e-9 + 7e-9 - 8e-9)


def test_trimmed_offsets_stay_within_half_an_lsb_plus_steps():
    rng = np.random.default_rng(7)
    _, codes, residuals = zm.draw_trimmed(500, 0.02, -8.5e-9, 24.8e-9, rng)
    assert np.all(np.abs(residuals) < 75e-9 + 20e-9)
    assert set(codes) <= set(range(16))


# ------------------------------------------------------------------------------
# Sobel
# ------------------------------------------------------------------------------
def test_sobel_of_a_vertical_edge():
    window = [[0.0, 0.0, 2e-6]] * 3
    # |Gx| = 6 uA, Gy = 0, C = -(|Gx| + |Gy|)
    assert zm.sobel_pixel(window) == pytest.approx(-6e-6, abs=1e-15)
    assert zm.sobel_pixel([row[::-1] for row in window]) == pytest.approx(-6e-6, abs=1e-15)


def test_sobel_of_a_horizontal_edge_both_orders():
    window = [[1e-6] * 3, [0.5e-6] * 3, [0.0] * 3]
    assert zm.sobel_pixel(window) == pytest.approx(-3e-6, abs=1e-15)
    assert zm.sobel_pixel(window[::-1]) == pytest.approx(-3e-6, abs=1e-15)


def test_ideal_model_map_equals_the_ideal_map():
    image = np.random.default_rng(11).uniform(0, 2.5e-6, (8, 9))
    elements = [[zm.Element() for _ in range(7)] for _ in range(6)]
    model = zm.sobel_image(image, zm.IDEAL, elements)
    assert np.allclose(model, zm.sobel_ideal(image), atol=1e-15)
    assert zm.rms_error_pct(model, zm.sobel_ideal(image)) == pytest.approx(0.0, abs=1e-9)


def test_comparator_offset_flips_the_sign_near_zero():
    window = [[0.0, 0.0, 10e-9]] * 3
    honest = zm.sobel_pixel(window, element=zm.Element())
    wrong = zm.sobel_pixel(window, element=zm.Element(comparator_offset=50e-9))
    assert honest == pytest.approx(-30e-9, abs=1e-15)
    assert wrong == pytest.approx(30e-9, abs=1e-15)


def test_rms_error_is_relative_to_the_peak():
    ideal = np.array([[-4e-6, 0.0], [0.0, 0.0]])
    assert zm.rms_error_pct(ideal + 0.2e-6, ideal) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        zm.rms_error_pct(ideal, np.zeros((2, 2)))


def test_copy_sigma_is_known_by_hand():
    sigma = zm.copy_sigma(3e-9, 4e-9, {1.0: 4, 0.5: 2, 0.25: 1})
    assert sigma == pytest.approx(math.sqrt(5.25) * 5e-9)


# ------------------------------------------------------------------------------
# failing simulations
# ------------------------------------------------------------------------------
def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'a_0 = 1e-6'\nexit 1\n")
    with pytest.raises(fit.SimulationError, match="exited with 1"):
        fit.run_deck("blocks", "title\n.end\n", tmp_path)


def test_interrupted_simulation_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'doAnalyses: TRAN:  Timestep too small'\n"
                                        "echo 'Simulation interrupted due to error!'\n")
    with pytest.raises(fit.SimulationError, match="stopped"):
        fit.run_deck("blocks", "title\n.end\n", tmp_path)


@pytest.mark.parametrize("bench", ["model.py", "sobel.py"])
def test_bench_exits_non_zero_outside_signoff(tmp_path, monkeypatch, bench):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / bench)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr


def test_dac_unit_sigma_from_the_netlist():
    relative, ratio = fit.dac_unit_sigma((ROOT / "spice" / "zinap_trim_dac.sp").read_text())
    # 1 um x 4 um PMOS at 150 nA: 2.2 mV / 2 x gm/ID plus 0.33 % / 2
    assert 12.0 < ratio < 16.0
    assert relative == pytest.approx(math.hypot(ratio * 1.1e-3 + 1.65e-3, math.hypot(4e-3, 0.5e-3)), rel=1e-6)


def test_sobel_image_stays_in_full_scale():
    sys.path.insert(0, str(ROOT / "benches"))
    import sobel
    image = sobel.test_image()
    assert image.min() >= 0.0 and 3 * image.max() <= zm.FULL_SCALE
    assert np.max(np.abs(zm.sobel_ideal(image))) <= zm.FULL_SCALE
