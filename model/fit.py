# ------------------------------------------------------------------------------
# fit.py   block simulations and the fit of the model parameters
# ------------------------------------------------------------------------------
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess

import numpy as np

import zinap_model as zm

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIT_INPUTS_UA = (-10.0, 0.0, 10.0)
FAILED = 1e98


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# block deck
# ------------------------------------------------------------------------------
# ICW bit numbers
SIO, W_A, S_A, W_M, S_M1, S_M2, S_M4 = 0, 1, 7, 13, 14, 15, 16
CLEAR = set(range(1, 15))
READ_BITS = {"a": {SIO, S_A}, "m1": {SIO, S_M1}, "m2": {SIO, S_M2}, "m4": {SIO, S_M4}}


HOLD_CYCLES = 6


def block_cycles(inputs_ua=FIT_INPUTS_UA, hold_cycles=HOLD_CYCLES):
    """(bits, input in uA, read name) for every cycle of the block deck.

    Each input runs A <- IN, read A, M <- A and reads of M's three outputs, so
    A and M are read one cycle after their writes as in the program. A is then
    read once more, and after an idle hold with the phases stopped (bits None)
    M's x1 output and A are read again, with no write between the two reads of
    either memory.
    """
    cycles = [(CLEAR, 0.0, None)]
    for index, value in enumerate(inputs_ua):
        cycles.append(({SIO, W_A, S_A}, value, None))
        cycles.append((READ_BITS["a"], 0.0, f"a_{index}"))
        cycles.append(({S_A, W_M, S_M1}, 0.0, None))
        for output in ("m1", "m2", "m4"):
            cycles.append((READ_BITS[output], 0.0, f"{output}_{index}"))
    cycles.append((READ_BITS["a"], 0.0, "a_before_hold"))
    cycles += [(None, 0.0, None)] * hold_cycles
    cycles.append((READ_BITS["m1"], 0.0, "m1_after_hold"))
    cycles.append((READ_BITS["a"], 0.0, "a_after_hold"))
    return cycles


def read_cycles(cycles):
    """Cycle index of every named read."""
    return {name: k for k, (_, _, name) in enumerate(cycles) if name}


def phase_pwl(cycles, period, start, stop, high_at_zero=False, edge=1e-9):
    """A phase high from start to stop (fractions of the cycle) in every cycle with bits."""
    points = [(0.0, "{vdd}" if high_at_zero else "0")]
    for k, (bits, _, _) in enumerate(cycles):
        if bits is None:
            continue
        rise, fall = (k + start) * period, (k + stop) * period
        if not (k == 0 and high_at_zero):
            points += [(rise, "0"), (rise + edge, "{vdd}")]
        points += [(fall, "{vdd}"), (fall + edge, "0")]
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def pwl(levels, period, edge=1e-9):
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(k * period, levels[k - 1]), (k * period + edge, levels[k])]
    return "pwl(" + " ".join(f"{t:.4g} {v}" for t, v in points) + ")"


def block_deck(cycles, period=zm.CYCLE, step=2e-9):
    """Deck body (after the title line) that runs the cycles through zinap_core.

    The deck starts from power-up. Every source holds its first level (the
    clear word with pha high) until t0, the end of the reset, and the cycles,
    the reads and the stop time count from there. The phases follow the
    program bench (pha 0.05 to 0.30, phb 0.35 to 0.925 of the cycle) and stop
    in hold cycles. The step may grow to 20 ns between the PWL breakpoints,
    which crosses the hold cycles in a few steps (design notes, 10.2).
    """
    count = len(cycles)
    lines = [
        "* written by model/fit.py",
        ".include benches/include/harness.sp",
        "vpha spha 0 " + phase_pwl(cycles, period, 0.05, 0.30, high_at_zero=True) + " td={t0}",
        "vphb sphb 0 " + phase_pwl(cycles, period, 0.35, 0.925) + " td={t0}",
    ]
    for bit in range(18):
        levels = ["{vdd}" if bits and bit in bits else "0" for bits, _, _ in cycles]
        lines.append(f"vs{bit} s{bit} 0 {pwl(levels, period)} td={{t0}}")
    lines.append("viin iin 0 " + pwl([value for _, value, _ in cycles], period) + " td={t0}")
    lines.append("vread read 0 " + pwl([1 if name else 0 for _, _, name in cycles], period) + " td={t0}")
    lines.append(f".csparam tstop = {{t0 + {count * period:.4g}}}")
    lines.append(".save v(io) v(vref) i(vmeter) v(xcore.bus)")
    lines.append(".option klu")
    lines.append(".control")
    lines.append(f"tran {step:.4g} $&tstop 0 20n")
    for k, (_, _, name) in enumerate(cycles):
        if name:
            end = (k + 1) * period
            lines.append(f"let {name} = 1e99")
            lines.append(f"let tfrom = t0 + {end - 20e-9:.4g}")
            lines.append(f"let tto = t0 + {end:.4g}")
            lines.append(f"meas tran {name} avg i(vmeter) from=$&tfrom to=$&tto")
            lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# running ngspice
# ------------------------------------------------------------------------------
def deck_body(path):
    """A bench deck without its title line."""
    text = pathlib.Path(path).read_text()
    return text.split("\n", 1)[1]


def wrap(title, body, params=None):
    """Run deck: the signoff header and netlist, parameters, then the body."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    lines = [title, f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name} = {value}")
    return "\n".join(lines) + "\n" + body


def run_deck(name, text, workdir):
    """Run one deck in workdir; returns (log text, CPU seconds of that ngspice)."""
    workdir = pathlib.Path(workdir)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}, see {log}")
    if "Simulation interrupted" in output or "no simulations run" in output:
        raise SimulationError(f"{name}: ngspice stopped, see {log}")
    return output, cpu


def run_decks(decks, workdir):
    """Run several decks side by side, one single-threaded ngspice each.

    Returns {name: (log text, CPU seconds)}. The first failure raises once
    every run has ended. ZINAP_MODEL_JOBS caps the runs at once on a shared
    machine.
    """
    jobs = int(os.environ.get("ZINAP_MODEL_JOBS", len(decks)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(decks)))) as pool:
        futures = {name: pool.submit(run_deck, name, text, workdir) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def figures(text, names, source="simulation"):
    """Values printed as 'name = number'; a missing, garbled or failed one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise SimulationError(f"{source}: {name} was not printed")
        try:
            value = float(found[-1])
        except ValueError:
            raise SimulationError(f"{source}: {name} = {found[-1]} is not a number") from None
        if not math.isfinite(value) or abs(value) > FAILED:
            raise SimulationError(f"{source}: the measure of {name} failed")
        values[name] = value
    return values


# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------
def fit_parameters(reads, noise_na, inputs_ua=FIT_INPUTS_UA, period=zm.CYCLE, cycles=None):
    """Parameters from the block reads (amperes, as the read-out ammeter shows them).

    Every fit has three points, one for each input, so each polynomial of
    degree 2 passes through them exactly. The droop rates come from the reads
    on either side of the idle hold.
    """
    inputs = np.array(inputs_ua) * 1e-6
    last = len(inputs) - 1
    at = read_cycles(cycles or block_cycles(inputs_ua))
    a = np.array([reads[f"a_{k}"] for k in range(len(inputs))])
    m1 = np.array([reads[f"m1_{k}"] for k in range(len(inputs))])
    params = zm.Parameters(noise_sigma=noise_na * 1e-9)

    # droop of A and of M's x1 output over the hold
    params.droop_rate = ((reads["a_after_hold"] - reads["a_before_hold"])
                         / ((at["a_after_hold"] - at["a_before_hold"]) * period))
    params.multiplier_droop = ((reads["m1_after_hold"] - reads[f"m1_{last}"])
                               / ((at["m1_after_hold"] - at[f"m1_{last}"]) * period))

    # register: A + IN = d_si + d_sd(IN)
    c2, c1, c0 = np.polyfit(inputs / zm.FULL_SCALE, a + inputs, 2)
    params.register_si = float(c0)
    params.register_sd = (float(c1), float(c2))

    # M: x1 + A = d_si,1 + d_sd,M(A), with A on the bus
    c2, c1, c0 = np.polyfit(a / zm.FULL_SCALE, m1 + a, 2)
    params.output_si[1.0] = float(c0)
    params.output_g[1.0] = 0.0
    params.multiplier_sd = (float(c1), float(c2))
    held = m1 - params.output_si[1.0]

    # x1/2 read two cycles and x1/4 three cycles after the write, each drooping
    # with its share of M
    for weight, name, hold in ((0.5, "m2", 2), (0.25, "m4", 3)):
        values = np.array([reads[f"{name}_{k}"] for k in range(len(inputs))])
        values -= weight * params.multiplier_droop * (hold - 1) * period
        slope, intercept = np.polyfit(weight * held, values - weight * held, 1)
        params.output_g[weight] = float(slope)
        params.output_si[weight] = float(intercept)
    return params


def hold_limit(rate, limit=20e-9):
    """Hold in seconds after which a read has moved by limit at the given droop rate."""
    if not math.isfinite(rate):
        raise ValueError("droop rate is not a number")
    return math.inf if rate == 0.0 else limit / abs(rate)


# ------------------------------------------------------------------------------
# copy mismatch from the netlist and the kit
# ------------------------------------------------------------------------------
SELECT_WEIGHT = {"sm1": 1.0, "sm2": 0.5, "sm4": 0.25}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SI[match.group(2)]


def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"subcircuit {name} is not in the netlist")
    return match.group(0)


def multiplier_units(netlist_text):
    """M's memory units by output weight: {'nmos': {w: [(W, L) um]}, 'pmos': ...}.

    A unit has its gate on gc or gf. Its drain feeds a cascode, whose drain
    reaches the bus through the select switch driven by sm1, sm2 or sm4.
    """
    devices = []
    for line in subcircuit(netlist_text, "zinap_multiplier").splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].upper().startswith("X") and fields[5].startswith("sg13_lv_"):
            params = dict(f.split("=", 1) for f in fields[6:] if "=" in f)
            devices.append({"drain": fields[1], "gate": fields[2], "source": fields[3],
                            "model": fields[5], "w": number(params["w"]) * 1e6,
                            "l": number(params["l"]) * 1e6})
    units = {"nmos": {w: [] for w in zm.WEIGHTS}, "pmos": {w: [] for w in zm.WEIGHTS}}
    for device in devices:
        if device["gate"] not in ("gc", "gf"):
            continue
        cascodes = [d for d in devices if d["source"] == device["drain"] and d["gate"] in ("vcn", "vcp")]
        branches = {d["drain"] for d in cascodes}
        selects = [d for d in devices if d["drain"] in branches and d["gate"] in SELECT_WEIGHT]
        weights = {SELECT_WEIGHT[d["gate"]] for d in selects}
        if len(weights) != 1:
            raise ValueError(f"unit on {device['gate']} with drain {device['drain']} reaches no single output")
        kind = "nmos" if device["model"].endswith("nmos") else "pmos"
        units[kind][weights.pop()].append((device["w"], device["l"]))
    for kind in units:
        if not units[kind][1.0]:
            raise ValueError(f"no {kind} units found on M's x1 output")
    return units


def kit_mismatch(kit_root=None):
    """Per-device coefficients of sg13_lv from the kit's mismatch library, in um."""
    kit_root = pathlib.Path(kit_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = kit_root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    coefficients = {}
    for kind in ("nmos", "pmos"):
        values = {}
        for key in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"\.param\s+sg13g2_lv_{kind}_{key}_mm\s*=\s*(\S+)", text)
            if not match:
                raise ValueError(f"{path}: sg13g2_lv_{kind}_{key}_mm is missing")
            values[key] = float(match.group(1))
        # delvto and factuo are divided by sqrt(W L) in um2; dw and dl are in metres
        coefficients[kind] = {"avt": values["delvto"], "abeta": values["factuo"],
                              "dw": values["dw"] * 1e6, "dl": values["dl"] * 1e6}
    return coefficients


def gm_id(kind, current_density_ua, length_um, tables=ROOT / "tables"):
    """gm/ID at a current density (uA/um) and length, from the sizing table."""
    rows = []
    for line in (pathlib.Path(tables) / f"gmid_{kind}.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = [float(f) for f in line.split()]
        if math.isclose(fields[0], length_um, rel_tol=1e-3):
            rows.append((fields[3], fields[1]))
    if not rows:
        raise ValueError(f"gmid_{kind}: no rows at L = {length_um} um")
    density, ratio = zip(*sorted(rows))
    if not density[0] <= current_density_ua <= density[-1]:
        raise ValueError(f"gmid_{kind}: {current_density_ua} uA/um is outside the table at L = {length_um} um")
    return float(np.interp(math.log(current_density_ua), np.log(density), ratio))


def multiplier_mismatch(netlist_text, kit_root=None):
    """Unit sigmas and unit counts of M, and the copy sigma of architecture section 5."""
    units = multiplier_units(netlist_text)
    kit = kit_mismatch(kit_root)
    unit_current = zm.BIAS_J / len(units["nmos"][1.0])
    sigma = {}
    detail = {}
    for kind in ("nmos", "pmos"):
        width, length = units[kind][1.0][0]
        ratio = gm_id(kind, unit_current * 1e6 / width, length)
        sigma[kind] = zm.unit_sigma(unit_current, ratio, width, length, kit[kind])
        detail[kind] = {"w_um": width, "l_um": length, "gm_id": ratio, "sigma_na": sigma[kind] * 1e9}
    counts = {w: len(units["nmos"][w]) for w in zm.WEIGHTS}
    copy = zm.copy_sigma(sigma["nmos"], sigma["pmos"], counts)
    return {"sigma_nmos": sigma["nmos"], "sigma_pmos": sigma["pmos"], "units": counts,
            "unit_current": unit_current, "copy_sigma": copy, "detail": detail}


# untrimmed comparator offset at code 8, trim bench at tt over 30 samples: 3 sigma
# about the mean spans -83 to +66 nA
UNTRIMMED_MEAN = -8.5e-9
UNTRIMMED_SIGMA = 24.8e-9


def dac_unit_sigma(netlist_text, kit_root=None):
    """Relative current sigma of one trim DAC source unit (150 nA), and its gm/ID."""
    body = subcircuit(netlist_text, "zinap_trim_dac")
    match = re.search(r"^XMsrc0_0\s+\S+\s+vbp_dac\s+vdd\s+vdd\s+sg13_lv_pmos\s+w=(\S+)\s+l=(\S+)", body,
                      re.MULTILINE)
    if not match:
        raise ValueError("zinap_trim_dac: source unit XMsrc0_0 not found")
    width, length = number(match.group(1)) * 1e6, number(match.group(2)) * 1e6
    kit = kit_mismatch(kit_root)["pmos"]
    ratio = gm_id("pmos", zm.TRIM_LSB * 1e6 / width, length)
    return zm.unit_sigma(1.0, ratio, width, length, kit), ratio


# ------------------------------------------------------------------------------
# the whole fit at one corner
# ------------------------------------------------------------------------------
def simulate_and_fit(workdir, log=print, extra=None):
    """Block deck and noise deck at the signoff corner, with any extra decks beside them.

    Returns (Parameters, reads, mismatch, cpu, outputs), where outputs holds the
    log text of each extra deck by name.
    """
    workdir = pathlib.Path(workdir)
    cycles = block_cycles()
    decks = {"blocks": wrap("ZINAP model blocks", block_deck(cycles)),
             "noise": wrap("ZINAP model noise", deck_body(ROOT / "benches" / "noise.sp"))}
    decks.update(extra or {})
    results = run_decks(decks, workdir)
    cpu = {name: seconds for name, (_, seconds) in results.items()}

    names = [name for _, _, name in cycles if name]
    reads = figures(results["blocks"][0], names, "blocks")
    noise_na = figures(results["noise"][0], ["noise_na"], "noise")["noise_na"]
    params = fit_parameters(reads, noise_na)
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    mismatch = multiplier_mismatch(netlist)
    params.copy_sigma = mismatch["copy_sigma"]
    for name, seconds in cpu.items():
        log(f"cpu_{name}_s = {seconds:.1f}")
    outputs = {name: results[name][0] for name in (extra or {})}
    return params, reads, mismatch, cpu, outputs
