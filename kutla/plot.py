"""Response plot of a step run: the fitted H(z) against the designed one, and the step with its fit."""

import importlib.util
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kutla import filter as design  # noqa: E402
from kutla import post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SETTLED_AFTER = 2e-3  # s after the step to which the fit is continued, 9 time constants of the poles at 1 kHz


class PlotError(ValueError):
    pass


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


# SOURCES OF THE CELLS

def _configuration(path, root=ROOT):
    """[library] and the [[cell]] entries of a configuration and of the files it includes."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the configuration {path}: {error}") from None
    library, cells = {}, []
    if "include" in config:
        library, cells = _configuration(root / config["include"], root)
    library = library | config.get("library", {})
    return library, cells + config.get("cell", [])


def cell_sources(path, root=ROOT):
    """Cell name -> how the run simulates it, from a signoff configuration: a cell with a layout
    (its own or [library]'s, which an empty string takes away) runs extracted, with its parasitics
    (C only by default), any other on its schematic. In the order of [library] cells."""
    library, entries = _configuration(path, root)
    own = {entry["name"]: entry for entry in entries if "name" in entry}
    names = list(library.get("cells", [])) + [name for name in own if name not in library.get("cells", [])]
    if not names:
        raise PlotError(f"the configuration {path} names no cells")
    sources = {}
    for name in names:
        entry = own.get(name, {})
        layout = entry.get("layout", library.get("layout", ""))
        if layout:
            parasitics = entry.get("parasitics", library.get("parasitics", "c")).lower()
            sources[name] = "extracted (C only)" if parasitics == "c" else f"extracted ({parasitics.upper()})"
        else:
            sources[name] = "schematic"
    return sources


def sources_text(sources):
    """'int1 extracted (C only); int2, bias, clkdrv schematic', grouped by source in order."""
    groups = {}
    for name, source in sources.items():
        groups.setdefault(source, []).append(name)
    return "; ".join(f"{', '.join(names)} {source}" for source, names in groups.items())


# STEP

def continued(fit, vin, vout, extra):
    """The fitted difference equation run from the first two samples on the record's input, and on
    for extra samples with the input held at its last value."""
    a1, a2, b0, b1, b2 = fit["coefficients"]
    u = np.concatenate([vin, np.full(extra, vin[-1])])
    y = np.empty(u.size)
    y[:2] = vout[:2]
    for n in range(2, u.size):
        y[n] = a1 * y[n - 1] + a2 * y[n - 2] + b0 * u[n] + b1 * u[n - 1] + b2 * u[n - 2] + fit["constant"]
    return u, y


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 -m kutla.plot CONFIG STEP_DAT OUT_PNG [VDD]", file=sys.stderr)
        return 2
    config, source, target = Path(argv[0]), Path(argv[1]), Path(argv[2])
    try:
        vdd = float(argv[3]) if len(argv) == 4 else 1.2
        title = sources_text(cell_sources(config))
        data = post.read_wrdata(source, post.COLUMNS["step"])
        edges, vin, vout = post.step_samples(data, vdd)
        fit = post.fit_step(vin, vout)
        landed = post.step_landing(data, vdd)
    except (PlotError, ValueError) as error:
        print(f"kutla.plot: {error}", file=sys.stderr)
        return 1

    f = np.logspace(1, np.log10(post.FS / 2), 400)
    figure, (response, step) = plt.subplots(1, 2, figsize=(10, 4))
    response.semilogx(f, 20 * np.log10(np.abs(designed(f))), label="designed H(z)")
    response.semilogx(f, 20 * np.log10(np.abs(fitted(fit["coefficients"], f))), "--", label="fitted to the run")
    response.axvline(1000, color="grey", lw=0.5)
    response.set_ylim(-40, 5)
    response.set_xlabel("frequency (Hz)")
    response.set_ylabel("|VOUT/VIN| (dB)")
    response.legend(loc="lower left")
    response.grid(True, which="both", lw=0.3)

    # The record ends before the step has settled, so the fit carries it on.
    extra = max(0, int(np.ceil((landed + SETTLED_AFTER - edges[-1]) * post.FS)))
    u, y = continued(fit, vin, vout, extra)
    instants = (edges[0] + np.arange(u.size) / post.FS - landed) * 1e3
    record_end = (edges[-1] - landed) * 1e3
    step.plot(instants, y, "-", lw=1, color="C1", label="fit to the run, continued past the record")
    step.plot((edges - landed) * 1e3, vout, ".", ms=3, color="C0", label="VOUT held by the ADC's sampler, simulated")
    step.plot(instants, u, "-", lw=0.8, color="grey", label="VIN, held after the record")
    step.axvline(record_end, color="k", ls=":", lw=0.8)
    step.annotate("end of the record", (record_end, 0.5 * (u[-1] + u[0])), xytext=(4, 0),
                  textcoords="offset points", fontsize=8, rotation=90, va="center")
    step.set_xlabel("time after the input step (ms)")
    step.set_ylabel("differential (V)")
    step.legend(loc="lower right", fontsize=8)
    step.grid(True, lw=0.3)

    figure.suptitle(f"{title}\nf3db {fit['f3db_hz']:.1f} Hz, DC gain {fit['dc_gain_db']:.3f} dB, "
                    f"Q {fit['q']:.3f}, output offset {fit['offset'] * 1e3:.3f} mV", fontsize=10)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    plt.close(figure)
    print(f"f3db_hz = {fit['f3db_hz']:.3f}")
    print(f"dc_gain_db = {fit['dc_gain_db']:.4f}")
    print(f"q = {fit['q']:.5f}")
    print(f"offset_mv = {fit['offset'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
