"""Response plot of a step run: the fitted H(z) against the designed one."""

import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kutla import filter as design  # noqa: E402
from kutla import measure, post  # noqa: E402


def unit_counts():
    """Unit counts of the arrays, from the script that types them out."""
    path = Path(__file__).resolve().parent.parent / "spice" / "gen_caparray.py"
    spec = importlib.util.spec_from_file_location("gen_caparray", path)
    arrays = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(arrays)
    return {name.removeprefix("carray_").upper(): units for name, units, _ in arrays.ARRAYS}


def fitted(coefficients, f):
    a1, a2, b0, b1, b2 = coefficients
    zi = np.exp(-2j * np.pi * f / post.FS)
    return (b0 + b1 * zi + b2 * zi ** 2) / (1 - a1 * zi - a2 * zi ** 2)


def designed(f):
    counts = unit_counts()
    a1, a4 = counts["C1"] / counts["CA"], counts["C4"] / counts["CA"]
    a2, a6 = counts["C2"] / counts["CB"], counts["C6"] / counts["CB"]
    return design.transfer(f, a1, a2, a4, a6)[0]


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m kutla.plot STEP_DAT OUT_PNG [VDD]", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    vdd = float(argv[2])
    try:
        data = post.read_wrdata(source, post.COLUMNS["step"])
        edges, vin, vout = post.step_samples(data, vdd)
        fit = measure.step_fit(vin, vout, post.FS)
    except measure.MeasurementError as error:
        print(f"kutla.plot: {error}", file=sys.stderr)
        return 1

    f = np.logspace(1, np.log10(post.FS / 2), 400)
    figure, (response, step) = plt.subplots(1, 2, figsize=(9, 3.6))
    response.semilogx(f, 20 * np.log10(np.abs(designed(f))), label="designed H(z)")
    response.semilogx(f, 20 * np.log10(np.abs(fitted(fit["coefficients"], f))), "--", label="fitted to the run")
    response.axvline(1000, color="grey", lw=0.5)
    response.set_ylim(-40, 5)
    response.set_xlabel("frequency (Hz)")
    response.set_ylabel("|VOUT/VIN| (dB)")
    response.legend(loc="lower left")
    response.grid(True, which="both", lw=0.3)

    step.plot((edges - edges[0]) * 1e3, vout, ".", ms=3, label="VOUT at the ADC instant")
    step.plot((edges - edges[0]) * 1e3, vin, "-", lw=0.8, label="VIN")
    step.set_xlabel("time (ms)")
    step.set_ylabel("differential (V)")
    step.legend(loc="lower right")
    step.grid(True, lw=0.3)

    figure.suptitle(f"schematic: f3db {fit['f3db_hz']:.1f} Hz, DC gain {fit['dc_gain_db']:.3f} dB, Q {fit['q']:.3f}")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"f3db_hz = {fit['f3db_hz']:.3f}")
    print(f"dc_gain_db = {fit['dc_gain_db']:.4f}")
    print(f"q = {fit['q']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] + ([] if len(sys.argv) > 3 else ["1.2"])))
