# ------------------------------------------------------------------------------
# zinap_model.py   behavioural model of the ZINAP processing element
# ------------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
from scipy import signal

FULL_SCALE = 10e-6
BIAS_J = 20e-6
CYCLE = 200e-9
WEIGHTS = (1.0, 0.5, 0.25)

# trim DAC
TRIM_LSB = 150e-9
TRIM_HALF = 75e-9
TRIM_ZERO_CODE = 8
TRIM_BITS = 4


# ------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------
@dataclasses.dataclass
class Parameters:
    """Fitted errors of one corner, in amperes, seconds and per unit.

    register_sd and multiplier_sd hold the coefficients c1, c2, ... of
    d_sd(i) = sum_k c_k (i / FS)^k. output_si and output_g are keyed by the
    weight of M's output (1, 0.5, 0.25). Every d_si is referred to a hold of
    one cycle, and droop_rate (a register) and multiplier_droop (M's x1
    output) add the rest of a longer hold.
    """

    register_si: float = 0.0
    register_sd: tuple = ()
    multiplier_sd: tuple = ()
    output_si: dict = dataclasses.field(default_factory=lambda: {w: 0.0 for w in WEIGHTS})
    output_g: dict = dataclasses.field(default_factory=lambda: {w: 0.0 for w in WEIGHTS})
    noise_sigma: float = 0.0
    droop_rate: float = 0.0
    multiplier_droop: float = 0.0
    copy_sigma: float = 0.0

    def to_dict(self):
        table = dataclasses.asdict(self)
        table["output_si"] = {str(w): v for w, v in self.output_si.items()}
        table["output_g"] = {str(w): v for w, v in self.output_g.items()}
        return table

    @classmethod
    def from_dict(cls, table):
        table = dict(table)
        table["output_si"] = {float(w): v for w, v in table["output_si"].items()}
        table["output_g"] = {float(w): v for w, v in table["output_g"].items()}
        table["register_sd"] = tuple(table["register_sd"])
        table["multiplier_sd"] = tuple(table["multiplier_sd"])
        return cls(**table)


@dataclasses.dataclass
class Element:
    """What differs from one processing element to the next.

    copy_gain and copy_offset are M's copy mismatch for each output weight,
    comparator_offset the trimmed comparator offset.
    """

    copy_gain: dict = dataclasses.field(default_factory=lambda: {w: 0.0 for w in WEIGHTS})
    copy_offset: dict = dataclasses.field(default_factory=lambda: {w: 0.0 for w in WEIGHTS})
    comparator_offset: float = 0.0


IDEAL = Parameters()


# ------------------------------------------------------------------------------
# transfer equations
# ------------------------------------------------------------------------------
def signal_dependent(current, coefficients):
    """d_sd(i) = sum_k c_k (i / FS)^k, k = 1, 2, ..."""
    x = np.asarray(current) / FULL_SCALE
    return sum(c * x ** (k + 1) for k, c in enumerate(coefficients))


def noise(params, rng):
    """n, Gaussian with the per-transfer noise sigma; zero without a generator."""
    if rng is None or params.noise_sigma == 0.0:
        return 0.0
    return rng.normal(0.0, params.noise_sigma)


def transfer(bus, params, hold=CYCLE, rng=None):
    """Register write: i_out = -bus + d_si + d_sd(bus) + droop x hold + n."""
    droop = params.droop_rate * (hold - CYCLE)
    return -bus + params.register_si + signal_dependent(bus, params.register_sd) + droop + noise(params, rng)


def multiplier_write(bus, params, rng=None):
    """M's held current, referred to its x1 output: m = -bus + d_sd,M(bus) + n."""
    return -bus + signal_dependent(bus, params.multiplier_sd) + noise(params, rng)


def multiplier_read(m, weight, params, element=None, hold=CYCLE):
    """Output w of M: w m (1 + g_w) + d_si,w + w x droop x hold, plus the copy mismatch."""
    current = weight * m * (1.0 + params.output_g[weight]) + params.output_si[weight]
    current += weight * params.multiplier_droop * (hold - CYCLE)
    if element is not None:
        current += weight * m * element.copy_gain[weight] + element.copy_offset[weight]
    return current


def multiply(m, weights, params, element=None):
    """Bus current of M read through a sum of outputs, e.g. (0.5, 0.25) for x3/4."""
    return sum(multiplier_read(m, w, params, element) for w in weights)


def compare(bus, element=None):
    """Comparator decision: True when the bus current plus the offset is positive."""
    offset = element.comparator_offset if element is not None else 0.0
    return bus + offset > 0.0


# ------------------------------------------------------------------------------
# example program
# ------------------------------------------------------------------------------
def example_program(iin, params=IDEAL, element=None, rng=None):
    """A <- IN, M <- A, B <- M(1/2 + 1/4), D <- A, C <- B + D; returns C.

    Ideally C = -0.25 IN. A is read in cycles 2 and 4, so D <- A sees A after
    three cycles of hold.
    """
    a = transfer(iin, params, rng=rng)
    m = multiplier_write(a, params, rng=rng)
    b = transfer(multiply(m, (0.5, 0.25), params, element), params, rng=rng)
    a_late = a + params.droop_rate * 2 * CYCLE
    d = transfer(a_late, params, rng=rng)
    return transfer(b + d, params, rng=rng)


def program_error_pct(iin, c):
    """abs(C + 0.25 IN) in percent of full scale."""
    return abs(c + 0.25 * iin) / FULL_SCALE * 100.0


# ------------------------------------------------------------------------------
# Sobel program (Dudek and Hicks, TCAS-II 2000, Sec. V, Fig. 6)
# ------------------------------------------------------------------------------
def absolute_difference(left, right, params, element, rng, hold):
    """F <- A+B+C of each triple, B <- F + D, X <- B, IF (B) X <- F + D.

    D holds minus the first sum and F the second, so B = -(second - first).
    X ends on B or on its inverse, whichever the comparator finds positive.
    """
    f = transfer(sum(transfer(p, params, rng=rng) for p in left), params, rng=rng)
    d = transfer(f, params, rng=rng)
    f = transfer(sum(transfer(p, params, rng=rng) for p in right), params, rng=rng)
    b = transfer(f + d, params, rng=rng)
    x = transfer(b, params, hold=hold, rng=rng)
    if compare(b, element):
        x = transfer(f + d, params, hold=hold - 2 * CYCLE, rng=rng)
    return x


def sobel_pixel(window, params=IDEAL, element=None, rng=None):
    """Fig. 6 on one 3x3 window of input currents; returns the read-out of C.

    window[row][column] with row y-1..y+1 and column x-1..x+1. Ideally
    C = -(|Gx| + |Gy|) with unit weights on the three pixels of a column or row.
    """
    left = [window[0][0], window[1][0], window[2][0]]
    right = [window[0][2], window[1][2], window[2][2]]
    top = [window[0][0], window[0][1], window[0][2]]
    bottom = [window[2][0], window[2][1], window[2][2]]
    # E waits through the whole second half before C <- A + E
    e = absolute_difference(left, right, params, element, rng, hold=16 * CYCLE)
    a = absolute_difference(top, bottom, params, element, rng, hold=3 * CYCLE)
    return transfer(a + e, params, rng=rng)


def sobel_ideal(image):
    """-(|Gx| + |Gy|) of the Fig. 6 program, interior pixels only."""
    image = np.asarray(image, dtype=float)
    kernel = np.array([[-1.0, 0.0, 1.0]] * 3)
    gx = signal.correlate2d(image, kernel, mode="valid")
    gy = signal.correlate2d(image, kernel.T, mode="valid")
    return -(np.abs(gx) + np.abs(gy))


def sobel_image(image, params, elements, rng=None):
    """Fig. 6 at every interior pixel, each on its own processing element."""
    image = np.asarray(image, dtype=float)
    rows, columns = image.shape[0] - 2, image.shape[1] - 2
    out = np.empty((rows, columns))
    for y in range(rows):
        for x in range(columns):
            out[y, x] = sobel_pixel(image[y:y + 3, x:x + 3], params, elements[y][x], rng)
    return out


def rms_error_pct(model_map, ideal_map):
    """rms of the pixel-wise difference in percent of the ideal map's peak."""
    peak = np.max(np.abs(ideal_map))
    if peak == 0.0:
        raise ValueError("the ideal edge map is flat")
    return float(np.sqrt(np.mean((model_map - ideal_map) ** 2)) / peak * 100.0)


# ------------------------------------------------------------------------------
# copy mismatch of M
# ------------------------------------------------------------------------------
def unit_sigma(current, gm_id, width, length, kit):
    """Current sigma of one unit: I (gm/ID sVT + sbeta), width and length spread in squares.

    kit holds the kit's coefficients: avt (V um), abeta (um), dw and dl (um).
    """
    area = width * length
    matching = gm_id * kit["avt"] / math.sqrt(area) + kit["abeta"] / math.sqrt(area)
    geometry = math.hypot(kit["dw"] / width, kit["dl"] / length)
    return current * math.hypot(matching, geometry)


def copy_weight(units):
    """Variance weight of x1/2 + x1/4 against 0.75 x1: n_2 + n_4 + 0.75^2 n_1 (5.25 for 4:2:1)."""
    ratio = (units[0.5] + units[0.25]) / units[1.0]
    return units[0.5] + units[0.25] + ratio ** 2 * units[1.0]


def copy_sigma(sigma_nmos, sigma_pmos, units):
    """Sigma of the x1/2 + x1/4 copy error: sqrt(weight) x unit sigma, NMOS and PMOS in squares."""
    return math.sqrt(copy_weight(units)) * math.hypot(sigma_nmos, sigma_pmos)


def draw_element(sigma_nmos, sigma_pmos, units, rng, comparator_offset=0.0):
    """One element's copy mismatch from independent unit draws.

    Each copy errs by the sum of its own units less its share of the x1 units.
    The NMOS error scales with the coarse current J + m and the PMOS error stays
    with the bias, so each output gets an offset and a gain error.
    """
    nmos = {w: rng.normal(0.0, sigma_nmos, units[w]) for w in WEIGHTS}
    pmos = {w: rng.normal(0.0, sigma_pmos, units[w]) for w in WEIGHTS}
    element = Element(comparator_offset=comparator_offset)
    for w in (0.5, 0.25):
        share = units[w] / units[1.0]
        error_n = nmos[w].sum() - share * nmos[1.0].sum()
        error_p = pmos[w].sum() - share * pmos[1.0].sum()
        element.copy_offset[w] = error_n + error_p
        element.copy_gain[w] = error_n / (w * BIAS_J)
    return element


# ------------------------------------------------------------------------------
# trim search
# ------------------------------------------------------------------------------
def trim_dac(code, unit_errors):
    """DAC current against code 8: (code - 8) LSB plus the errors of the units switched."""
    current = (code - TRIM_ZERO_CODE) * TRIM_LSB
    for bit in range(TRIM_BITS):
        on = (code >> bit) & 1
        zero = (TRIM_ZERO_CODE >> bit) & 1
        current += (on - zero) * unit_errors[bit]
    return current


def trim_search(offset, unit_errors, half_error=0.0):
    """Successive approximation with the half-LSB sink on; returns (code, residual).

    offset is the bus current at code 8 that the comparator reads as zero. A
    bit is kept while the net current with the sink still flows out of the bus,
    and the final code is applied without the sink.
    """
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        if offset + trim_dac(trial, unit_errors) - (TRIM_HALF + half_error) < 0.0:
            code = trial
    return code, offset + trim_dac(code, unit_errors)


def draw_trimmed(count, relative_sigma, mean, sigma, rng):
    """Untrimmed offsets and DAC unit errors drawn per element; returns (offsets, codes, residuals).

    Bit k holds 2^k units, so its error is the sum of 2^k unit draws. The half-LSB
    sink takes the relative sigma of one unit at half the current.
    """
    offsets = rng.normal(mean, sigma, count)
    codes = np.empty(count, dtype=int)
    residuals = np.empty(count)
    for index, offset in enumerate(offsets):
        units = [rng.normal(0.0, relative_sigma * TRIM_LSB, 2 ** bit).sum() for bit in range(TRIM_BITS)]
        half = rng.normal(0.0, relative_sigma * TRIM_HALF)
        codes[index], residuals[index] = trim_search(offset, units, half)
    return offsets, codes, residuals
