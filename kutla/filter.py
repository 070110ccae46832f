"""Discrete-time response of the two-integrator loop as the circuit realizes it."""

import importlib.util
from pathlib import Path

import numpy as np

GENERATOR = Path(__file__).resolve().parent.parent / "spice" / "gen_caparray.py"
FS = 32000.0
F3DB = 1000.0
BUTTERWORTH_Q = 1 / np.sqrt(2)


# LOOP EQUATIONS
#
# INT1 integrates in PHI1, INT2 in PHI2 of the same period, so the loop
# holds one delay (C4 carries VOUT of the previous period):
#   V1(n) = V1(n-1) + a1 Vin(n-1/2) - a4 V2(n-1)
#   V2(n) = (1 - a6) V2(n-1) + a2 V1(n)
# with a1 = C1/CA, a4 = C4/CA, a2 = C2/CB and a6 = C6/CB. C6 samples VOUT
# while INT2 holds and returns it in the next integration phase.

def design_counts():
    """Unit counts of the arrays (C1, C4, CA, C2, CB, C6, CO), from the script that types them out."""
    if not GENERATOR.is_file():
        raise ValueError(f"{GENERATOR} is missing")
    spec = importlib.util.spec_from_file_location("gen_caparray", GENERATOR)
    arrays = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(arrays)
    counts = {name.removeprefix("carray_").upper(): units for name, units, _ in arrays.ARRAYS}
    for name in ("C1", "C4", "CA", "C2", "CB", "C6"):
        if not counts.get(name, 0) > 0:
            raise ValueError(f"{GENERATOR.name} holds no units for {name}")
    return counts


def coefficients(counts):
    """a1, a2, a4, a6 of the loop equations from unit counts."""
    return (counts["C1"] / counts["CA"], counts["C2"] / counts["CB"],
            counts["C4"] / counts["CA"], counts["C6"] / counts["CB"])


def design_gain(f):
    """|VOUT/VIN| of the designed unit counts at frequencies f."""
    return np.abs(transfer(f, *coefficients(design_counts()))[0])


def denominator(a2, a4, a6):
    """Coefficients of 1 + d1 z^-1 + d2 z^-2."""
    return np.array([1.0, -(2.0 - a6 - a2 * a4), 1.0 - a6])


def denominator_at(zi, a2, a4, a6):
    """1 + d1 z^-1 + d2 z^-2 at the values zi of z^-1."""
    return 1.0 - (2.0 - a6 - a2 * a4) * zi + (1.0 - a6) * zi ** 2


def transfer(f, a1, a2, a4, a6):
    """VOUT/VIN and V1/VIN at frequencies f, sampled at FS."""
    zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / FS)
    d = denominator_at(zi, a2, a4, a6)
    vout = a1 * a2 * zi / d
    v1 = a1 * zi * (1.0 - (1.0 - a6) * zi) / d
    return vout, v1


def f3db(a1, a2, a4, a6, fmax=FS / 2):
    """-3 dB frequency of |VOUT/VIN| against DC, by bisection."""
    dc = abs(transfer(1e-9, a1, a2, a4, a6)[0])
    target = dc / np.sqrt(2)
    lo, hi = 1.0, fmax
    if abs(transfer(hi, a1, a2, a4, a6)[0]) > target:
        raise ValueError("response does not fall 3 dB below fs/2")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if abs(transfer(mid, a1, a2, a4, a6)[0]) > target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def pole_q(d1, d2, fs=FS):
    """Natural frequency and Q of a discrete-time pole pair, mapped by s = ln(z) fs."""
    poles = np.roots([1.0, d1, d2])
    if np.all(np.isreal(poles)):
        s = np.log(poles.real.astype(complex)) * fs
        w0 = np.sqrt(np.prod(s).real)
        return w0 / (2 * np.pi), w0 / (-np.sum(s).real)
    s = np.log(poles[0]) * fs
    w0 = abs(s)
    return w0 / (2 * np.pi), w0 / (-2 * s.real)


def ideal_coefficients(f0, q=BUTTERWORTH_Q):
    """Damping a6 and loop product a2*a4 whose poles are z = exp(s/FS) of an
    analog pole pair at f0 and q."""
    w0 = 2 * np.pi * f0
    s = w0 * complex(-1 / (2 * q), np.sqrt(1 - 1 / (4 * q * q)))
    z = np.exp(s / FS)
    r, theta = abs(z), np.angle(z)
    a6 = 1 - r * r
    return a6, 2 - a6 - 2 * r * np.cos(theta)


def tuned_coefficients(f3db_target=F3DB, q=BUTTERWORTH_Q):
    """a6 and k = sqrt(a2*a4) with f3db of the realized response on target."""
    lo, hi = 0.8 * f3db_target, 1.2 * f3db_target
    for _ in range(60):
        f0 = 0.5 * (lo + hi)
        a6, k2 = ideal_coefficients(f0, q)
        k = np.sqrt(k2)
        if f3db(k, k, k, a6) > f3db_target:
            hi = f0
        else:
            lo = f0
    return a6, k, f0


# NOISE SHAPING

def impulse(num, den, n=4096):
    """Impulse response of num(z^-1)/den(z^-1)."""
    x = np.zeros(n)
    x[0] = 1.0
    y = np.zeros(n)
    for i in range(n):
        acc = sum(num[j] * x[i - j] for j in range(len(num)) if i - j >= 0)
        acc -= sum(den[j] * y[i - j] for j in range(1, len(den)) if i - j >= 0)
        y[i] = acc / den[0]
    return y


def branch_noise_gains(a1, a2, a4, a6):
    """Sum of the squared impulse response from a unit voltage sampled on each
    branch capacitor to VOUT at the ADC instant."""
    den = denominator(a2, a4, a6)
    paths = {
        "C1": [0.0, a1 * a2],
        "C4": [0.0, a4 * a2],
        "C2": [a2, -a2],
        "C6": [a6, -a6],
    }
    return {name: float(np.sum(impulse(num, den) ** 2)) for name, num in paths.items()}


def loop_step(v1, v2, vin, a1, a2, a4, a6):
    """V1 and VOUT after one period of the loop equations."""
    new1 = v1 + a1 * vin - a4 * v2
    return new1, (1 - a6) * v2 + a2 * new1


def full_scale_steps(counts, span=0.6, periods=2000):
    """Largest change of V1 and of VOUT in one integration, differential, for an input step of span
    from a settled -span/2 to +span/2."""
    a1, a2, a4, a6 = coefficients(counts)
    v1 = v2 = 0.0
    largest = [0.0, 0.0]
    for n in range(2 * periods):
        vin = span / 2 if n >= periods else -span / 2
        new1, new2 = loop_step(v1, v2, vin, a1, a2, a4, a6)
        if n >= periods:
            largest = [max(largest[0], abs(new1 - v1)), max(largest[1], abs(new2 - v2))]
        v1, v2 = new1, new2
    return tuple(largest)


def ota_noise_gain(f, counts, cell):
    """|VOUT / e| for an input-referred noise voltage e of the OTA of int1 or int2, at frequencies f.

    The virtual ground sits at e at the end of each transfer, so the integrator
    takes (1 + a1 + a4) e(n) - e(n-1) into V1 (int1), or (1 + a2 + a6) e(n) -
    e(n-1) into VOUT (int2). Parasitics at the virtual ground are left out;
    they change only the part that rises with frequency. At DC the gain from
    int1 is (a1 + a4) / a4, and the loop takes out int2's."""
    a1, a2, a4, a6 = coefficients(counts)
    zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / FS)
    d = denominator_at(zi, a2, a4, a6)
    if cell == "int1":
        return np.abs(a2 * ((1.0 + a1 + a4) - zi) / d)
    if cell == "int2":
        return np.abs(((1.0 + a2 + a6) - zi) * (1.0 - zi) / d)
    raise ValueError(f"no OTA noise gain for {cell!r}")


# SWING

FULL_SCALE = 0.3  # peak differential input, 0.6 Vpp


def l1_norms(counts, periods=4000):
    """Sum of |h(n)| of the impulse responses from the input to V1 and to VOUT."""
    loop = coefficients(counts)
    v1 = v2 = 0.0
    norms = [0.0, 0.0]
    for n in range(periods):
        v1, v2 = loop_step(v1, v2, 1.0 if n == 0 else 0.0, *loop)
        norms = [norms[0] + abs(v1), norms[1] + abs(v2)]
    return tuple(norms)


def output_swings(counts):
    """Largest differential swing of V1 and of VOUT that any input within full scale can drive."""
    return tuple(FULL_SCALE * norm for norm in l1_norms(counts))


def swing_include(counts):
    """The OTA bench's swing file: each OTA's differential output levels at full-scale swing."""
    v1, vout = output_swings(counts)
    return "\n".join([
        "* SWING AT FULL SCALE",
        "* Generated by python3 -m kutla.filter swing from the unit counts of spice/gen_caparray.py:",
        "* the l1-norm of the impulse response from the input to each integrator's output, times",
        "* the full-scale input, as a differential level.",
        ".control",
        f"set swing1 = {v1:.5f}",
        f"set swing2 = {vout:.5f}",
        ".endc",
        "",
    ])


if __name__ == "__main__":
    import sys

    if sys.argv[1:] != ["swing"]:
        sys.exit("usage: python3 -m kutla.filter swing")
    sys.stdout.write(swing_include(design_counts()))
