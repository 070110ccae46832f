import re

import numpy as np

from kutla import filter as design
from kutla import netlist
from kutla.measure import MeasurementError, noise_total

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

BOLTZMANN = 1.380649e-23
BRANCHES = ("C1", "C4", "C2", "C6")
TRANSFER = {"C1": "int1", "C4": "int1", "C2": "int2", "C6": "int2"}  # the OTA that transfers each branch
FIT_TOLERANCE = 0.1  # rms misfit, relative, of white plus 1/f noise that a density may show
WHITE_POINTS = 5  # sweep points where 1/f noise is under a tenth of the white
LEAST_NOISE_FACTOR = 0.75  # 2qI in each input device at a slope factor of 1

# Plates of each array in its integrator, top plate first, p side then n side
ARRAY_NETS = {
    "int1": {
        "C1": (("c1tp", "c1bp"), ("c1tn", "c1bn")),
        "C4": (("c4tp", "c4bp"), ("c4tn", "c4bn")),
        "CA": (("inn", "v1p"), ("inp", "v1n")),
    },
    "int2": {
        "C2": (("c2tp", "c2bp"), ("c2tn", "c2bn")),
        "C6": (("c6tp", "c6bp"), ("c6tn", "c6bn")),
        "CB": (("inn", "voutp"), ("inp", "voutn")),
    },
}


# UNIT COUNTS

def unit_counts(subcircuits):
    """Units of each array, counted by its nets in int1 and int2, equal on both sides."""
    counts = {}
    for cell, arrays in ARRAY_NETS.items():
        flat = netlist.flatten(subcircuits, cell)
        for name, sides in arrays.items():
            found = [flat.mim_units(*plates) for plates in sides]
            if found[0] != found[1]:
                raise MeasurementError(
                    f"{cell}: {name} holds {found[0]:g} units on the p side and {found[1]:g} on the n side")
            if not found[0] > 0:
                raise MeasurementError(f"{cell}: no cap_cmim units between {sides[0][0]} and {sides[0][1]}")
            counts[name] = found[0]
    return counts


# OTA NOISE FACTOR

def density_fit(f, density):
    """White density W (V^2/Hz) and flicker coefficient F (V^2) of S(f) = W + F/f.

    The fit weighs every point by its own level, so the flicker region and the
    white floor count alike. It fails where the sweep is not white plus 1/f, or
    where fewer than WHITE_POINTS of its points lie in the white region."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.size < 2 or density.shape != f.shape:
        raise MeasurementError("noise density and frequency differ in length or hold fewer than 2 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density)) and np.all(density > 0) and f[0] > 0):
        raise MeasurementError("noise density sweep holds a point that is not finite and positive")
    power = density ** 2
    basis = np.column_stack([1 / power, 1 / (f * power)])
    (white, flicker), _, rank, _ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    # A white sweep fits a flicker of rounding size and either sign.
    if rank < 2 or not (white > 0 and flicker > -1e-9 * white * f[0]):
        raise MeasurementError(f"noise density gives white {white:.3g} V^2/Hz and flicker {flicker:.3g} V^2")
    flicker = max(flicker, 0.0)
    misfit = float(np.sqrt(np.mean(((white + flicker / f) / power - 1) ** 2)))
    if misfit > FIT_TOLERANCE:
        raise MeasurementError(f"noise density departs from white plus 1/f by {misfit:.1%} rms")
    reach = int(np.sum(flicker / f < 0.1 * white))
    if reach < WHITE_POINTS:
        raise MeasurementError(f"noise sweep ends at {f[-1]:.4g} Hz with {reach} points above ten times its "
                               f"flicker corner of {flicker / white:.4g} Hz, at least {WHITE_POINTS} needed")
    return float(white), float(flicker)


def noise_factor(f, density, gm, kelvin):
    """n_f, white density (V^2/Hz) and flicker coefficient (V^2) of an OTA.

    density is the OTA's input-referred differential density and gm the
    transconductance of one input device, so the white part is
    16 kT n_f / (3 gm)."""
    if not (np.isfinite(gm) and gm > 0 and np.isfinite(kelvin) and kelvin > 0):
        raise MeasurementError(f"gm {gm:.4g} S and T {kelvin:.4g} K give no noise factor")
    white, flicker = density_fit(f, density)
    nf = 3 * gm * white / (16 * BOLTZMANN * kelvin)
    if nf < LEAST_NOISE_FACTOR:
        raise MeasurementError(f"noise factor {nf:.3f} is under {LEAST_NOISE_FACTOR}, "
                               "the shot noise of an input pair with a slope factor of 1")
    return nf, white, flicker


# SAMPLED NOISE

def sampled_noise(cap, nf, kelvin):
    """Noise power in V^2 that one side of a switched branch leaves on its capacitor."""
    if not (cap > 0 and nf >= LEAST_NOISE_FACTOR and kelvin > 0):
        raise MeasurementError(f"no sampled noise for C = {cap:.4g} F, n_f = {nf:.4g}, T = {kelvin:.4g} K")
    return (1 + 4 * nf / 3) * BOLTZMANN * kelvin / cap


def branch_terms(counts, unit_cap, nf, temp_c):
    """uVrms at the differential output of each branch, for n_f of each OTA and temp_c in C.

    Both sides add, so the differential output sees twice the per-side power
    times the sum of the squared impulse response from the branch to VOUT.
    """
    gains = design.branch_noise_gains(*design.coefficients(counts))
    kelvin = temp_c + 273.15
    terms = {}
    for branch in BRANCHES:
        per_side = sampled_noise(counts[branch] * unit_cap, nf[TRANSFER[branch]], kelvin)
        terms[branch] = float(np.sqrt(2 * per_side * gains[branch]) * 1e6)
    return terms


def total(terms):
    """Root-sum-square of uVrms terms."""
    return noise_total(list(terms.values()))


# NOISE SWEEPS

def read_spectrum(path, least=10):
    """Frequency and input-referred density (V/rtHz) of a noise sweep that wrdata wrote with vector names."""
    try:
        lines = [line for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["frequency", "inoise_spectrum"]:
        raise MeasurementError(f"{path} does not start with the header 'frequency inoise_spectrum'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasurementError(f"{path} line {number}: {line.strip()!r} is not two numbers")
        rows.append([float(field) for field in fields])
    if len(rows) < least:
        raise MeasurementError(f"{path} holds {len(rows)} points of the noise sweep, at least {least} needed")
    table = np.array(rows)
    f, density = table[:, 0], table[:, 1]
    if not (np.all(np.diff(f) > 0) and f[0] > 0 and np.all(density > 0)):
        raise MeasurementError(f"{path}: frequency does not rise or a density is not positive")
    return f, density


# IN-BAND OTA NOISE

def inband_term(f, density, gain):
    """uVrms at the output of an input-referred density (V/sqrt(Hz)) shaped by gain, over the sweep f."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if f.ndim != 1 or f.size < 2 or density.shape != f.shape or gain.shape != f.shape:
        raise MeasurementError("noise density, gain and frequency differ in length or hold fewer than 2 points")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(gain)) and np.all(np.diff(f) > 0)):
        raise MeasurementError("noise density sweep is not finite and rising in frequency")
    if np.any(density < 0) or np.any(gain < 0):
        raise MeasurementError("negative noise density or gain")
    power = (density * gain) ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))) * 1e6)
