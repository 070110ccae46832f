"""Performance table and curves of the datasheet, typed out from one run of signoff.

python3 -m kutla.datasheet BUILD RUN writes doc/performance.rst, the results
table of README.md between its markers, and the PNGs of doc/, from the
folders that `signoff run` left in BUILD (kutla_biquad and int1). RUN names
that run in the table, for example "CI run of .ci/run on commit 1234567"."""

import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

from kutla import measure, model, post  # noqa: E402
from kutla import plot as response_plot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kutla_biquad.toml"
DOC = ROOT / "doc"
README = ROOT / "README.md"
README_START = "<!-- results table, typed out by python3 -m kutla.datasheet -->"
README_END = "<!-- end of results table -->"
CORNERS = ("typ", "slow", "fast")
CORNER_VDD = {"typ": 1.2, "slow": 1.08, "fast": 1.32}

# Where each bench's figures come from
SOURCES = {
    "tones": "extracted", "step": "extracted", "thd": "extracted", "startup": "extracted",
    "loops": "extracted", "noise": "extracted, estimate",
    "model": "model",
    "tgate_rc": "schematic", "ota_gain": "schematic", "clkdrv_edges": "schematic", "bias_start": "schematic",
    "phasegen_tb": "RTL", "phasegen_flow": "routed netlist",
    "int1_settle": "extracted int1 alone",
}
RUN = ["run not named"]  # set by main, and written into every picture
NOISE_TERMS = ("c1", "c4", "c2", "c6", "hold", "int1_inband", "int2_inband")


class DatasheetError(RuntimeError):
    pass


# ROWS AND VALUES

def config_rows(path):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    rows = []
    config = tomllib.loads(path.read_text())
    if "include" in config:
        rows += config_rows(ROOT / config["include"])
    return rows + config.get("spec", [])


def read_values(build):
    """Row name -> [(where, value, unit)] from a run's spec/values.csv."""
    path = build / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:4] != ["row", "where", "value", "unit"]:
        raise DatasheetError(f"{path} does not start with the header row,where,value,unit")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            values.setdefault(fields[0], []).append((fields[1], float(fields[2]), fields[3]))
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}:{number}: {line!r} is no row of values") from None
    return values


def statuses(build):
    """Row name -> pass, fail or open, from the run's report."""
    path = build / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    report = json.loads(path.read_text())
    return {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}


def number(value):
    if abs(value) >= 100 and value == int(value):
        return f"{int(value):,}"
    if abs(value) >= 100:
        return f"{value:,.1f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"{row['min']:g}{unit} or more"
    return f"{row['max']:g}{unit} or less"


def holds(row, value):
    return row.get("min", -np.inf) <= value <= row.get("max", np.inf)


def corner_text(row, found):
    """The figure at one corner: a single value, the worst of several, or the range of mismatch samples."""
    if not found:
        return ""
    numbers = [value for _, value, _ in found]
    conditions = sorted({where.split(" ", 1)[1] for where, _, _ in found if " " in where})
    if any(condition.startswith("sample") for condition in conditions):
        return f"{number(min(numbers))} to {number(max(numbers))} ({len(numbers)} samples)"
    if "min" in row and "max" in row:
        text = number(numbers[0]) if len(numbers) == 1 else f"{number(min(numbers))} to {number(max(numbers))}"
    elif "min" in row:
        text = number(min(numbers))
    else:
        text = number(max(numbers))
    return text + (f" ({', '.join(conditions)})" if conditions else "")


def status_text(row, status, values):
    if not values:
        return "not measured"
    if row.get("stretch"):
        # signoff reports no status for a stretch row, which gates nothing
        met = all(holds(row, value) for _, value, _ in values)
        return "stretch, met" if met else "stretch, missed"
    return {"pass": "met", "fail": "missed", "open": "open"}.get(status, status)


def table(build):
    """Rows of the performance table: description, limit, typ, slow, fast, source, status."""
    values = read_values(build)
    status = statuses(build)
    lines = []
    for row in config_rows(CONFIG):
        found = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        cells = [corner_text(row, [item for item in found if item[0].split(" ")[0] == corner])
                 for corner in CORNERS]
        source = SOURCES.get(bench, "")
        if row["name"] == "model_agreement":
            source = "model against extracted"
        lines.append([row.get("about", row["name"]), limit_text(row), *cells, source,
                      status_text(row, status.get(row["name"], "fail"), found)])
    return lines


def sample_folder(where):
    """Folder of one run under spec/BENCH/, as signoff names it from where: 'typ sample 3' -> typ_sample_3."""
    return re.sub(r"[^\w.+-]", "_", where)


def offset_statistics(build, corner="typ", config=CONFIG):
    """Mean and standard deviation (n - 1) in mV of offset_mv over the mismatch samples of the step
    bench at corner, and the number of samples.

    values.csv holds only the figures of [[spec]] rows, and names a mismatch sample 'CORNER sample N'.
    The samples are those of the rows on the step bench with samples (f3db_mismatch), every one that
    the rows plan must be there, and each one's offset_mv is read from the post log of its run,
    spec/step/CORNER_sample_N/post.log.
    """
    values = read_values(build)
    rows = [row for row in config_rows(config) if row["figure"].split(".")[0] == "step" and row.get("samples")]
    samples = sorted({where for row in rows for where, _, _ in values.get(row["name"], [])
                      if re.fullmatch(rf"{re.escape(corner)} sample \d+", where)},
                     key=lambda where: int(where.rsplit(" ", 1)[1]))
    planned = max((row["samples"] for row in rows), default=0)
    if len(samples) < max(planned, 2):
        raise DatasheetError(f"{len(samples)} mismatch samples of the step bench at {corner} in "
                             f"{build / 'spec' / 'values.csv'}, {max(planned, 2)} needed")
    offsets = []
    for where in samples:
        log = build / "spec" / "step" / sample_folder(where) / "post.log"
        try:
            offsets.append(printed(log, ["offset_mv"])["offset_mv"])
        except measure.MeasurementError as error:
            raise DatasheetError(f"{log}: {error}") from None
    return {"mean_mv": float(np.mean(offsets)), "std_mv": float(np.std(offsets, ddof=1)), "samples": len(offsets)}


HEADINGS = ["Row", "Limit", "typ", "slow", "fast", "Source", "Status"]


def rst_table(rows, run, tables=()):
    out = [".. Typed out by python3 -m kutla.datasheet from the run below; edit the script, not this file.", "",
           f"Figures of the {run}.", "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADINGS] + rows:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(out + [""] + list(tables)) + "\n"


def markdown_table(rows, run):
    out = [README_START, "", f"Figures of the {run}.", "", "| " + " | ".join(HEADINGS) + " |",
           "|" + "---|" * len(HEADINGS)]
    out += ["| " + " | ".join(cells) + " |" for cells in rows]
    return "\n".join(out + ["", README_END])


def replace_readme(text, block):
    pattern = re.compile(re.escape(README_START) + ".*?" + re.escape(README_END), re.S)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError("README.md holds no single pair of results-table markers")
    return pattern.sub(lambda _: block, text)


# MODEL PARAMETERS AND LOGIC

MODEL_FIGURES = [
    ("unit capacitor (fF)", "unit_ff"),
    ("OTA1 gm (uS)", "gm_ota1_us"), ("OTA1 A0 at mid swing (dB)", "a0_ota1_mid_db"),
    ("OTA1 A0 at +-0.15 V per side (dB)", "a0_ota1_low_db"), ("OTA1 n_f", "nf_ota1"),
    ("OTA1 white input noise (nV/rtHz)", "white_ota1_nv"),
    ("OTA2 gm (uS)", "gm_ota2_us"), ("OTA2 A0 at mid swing (dB)", "a0_ota2_mid_db"),
    ("OTA2 A0 at +-0.15 V per side (dB)", "a0_ota2_low_db"), ("OTA2 n_f", "nf_ota2"),
    ("OTA2 white input noise (nV/rtHz)", "white_ota2_nv"),
    ("INT1 feedback factor", "beta_int1"), ("INT1 time constant (us)", "tau_int1_us"),
    ("INT2 feedback factor", "beta_int2"), ("INT2 time constant (us)", "tau_int2_us"),
    ("model -3 dB corner (Hz)", "f3db_hz"), ("model Q", "q"),
    ("transistor step -3 dB corner (Hz)", "step_f3db_hz"), ("model against transistors (%)", "f3db_error_pct"),
    ("model THD, long record (dB)", "thd_db"), ("model THD, long record without noise (dB)", "thd_quiet_db"),
    ("model SNR, 0 to 16 kHz (dB)", "snr_db"),
]
LOGIC_FIGURES = [
    ("setup slack, slow (ns)", "setup_slow_ns"), ("hold slack, slow (ns)", "hold_slow_ns"),
    ("setup slack, fast (ns)", "setup_fast_ns"), ("hold slack, fast (ns)", "hold_fast_ns"),
    ("routing and antenna violations", "violations"), ("slew, load and fanout violations", "electrical_violations"),
    ("cells", "cells"), ("cell area (um²)", "cell_area_um2"), ("core area (um²)", "core_area_um2"),
    ("testbench failures on the routed netlist", "gate_failures"), ("checks on the routed netlist", "gate_checks"),
]


def printed(log, names):
    """The value of each of names in a command bench's log."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    return model.printed_values(log.read_text(), names)


def figure_table(title, columns, figures, logs):
    out = [title, "", ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    out += [f"     - {column}" for column in columns]
    values = [printed(log, [name for _, name in figures]) for log in logs]
    for label, name in figures:
        out.append(f"   * - {label}")
        out += [f"     - {number(found[name])}" for found in values]
    return out


def offset_table(build, config=CONFIG):
    """The differential output offset over the mismatch samples of the step at typ."""
    found = offset_statistics(build, config=config)
    return [f"Differential output offset over the {found['samples']} mismatch samples of the step at typ "
            "(offset_mv, the constant term of each sample's step fit, with int1 extracted):", "",
            ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - value",
            "   * - mean (mV)", f"     - {number(found['mean_mv'])}",
            "   * - standard deviation, n - 1 (mV)", f"     - {number(found['std_mv'])}"]


def bench_tables(build):
    model_logs = [build / "spec" / "model" / corner / "command.log" for corner in CORNERS]
    out = figure_table("Model parameters and figures from the model bench, as it measured them at each corner "
                       "(block simulations on the schematic OTAs, capacitors from the netlist with int1 "
                       "extracted):", list(CORNERS), MODEL_FIGURES, model_logs)
    out += [""]
    out += offset_table(build)
    out += [""]
    out += figure_table("Phase generator after the stock flow (phasegen_flow, slow and fast Liberty with a 5 % "
                        "derate):", ["value"], LOGIC_FIGURES,
                        [build / "spec" / "phasegen_flow" / "typ" / "command.log"])
    return out


# CURVES

def step_record(build, corner):
    path = build / "spec" / "step" / corner / "step.dat"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return post.read_wrdata(path, post.COLUMNS["step"])


def plot_response(build, target):
    """Transistor step fits at the three corners over the designed H(z)."""
    f = np.logspace(1, np.log10(post.FS / 2), 400)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.semilogx(f, 20 * np.log10(np.abs(response_plot.designed(f))), "k", lw=2, alpha=0.4,
                  label="designed H(z), unit counts")
    for corner in CORNERS:
        _, vin, vout = post.step_samples(step_record(build, corner), CORNER_VDD[corner])
        fit = post.fit_step(vin, vout)
        axis.semilogx(f, 20 * np.log10(np.abs(response_plot.fitted(fit["coefficients"], f))), "--", lw=1,
                      label=f"{corner}: step fit, {fit['f3db_hz']:.1f} Hz, Q {fit['q']:.3f}")
    axis.axvline(1000, color="grey", lw=0.5)
    axis.set_ylim(-40, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|VOUT/VIN| (dB)")
    axis.set_title("magnitude response, transistors with int1 extracted", fontsize=10)
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    save(figure, target)


def plot_step(build, target):
    """Both integrators' outputs around the input step at the slow corner."""
    data = step_record(build, "slow")
    time = data["time"]
    window = (time > 550e-6) & (time < 700e-6)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for axis, (name, p, n) in zip(axes, (("V1, INT1", "v1p", "v1n"), ("VOUT, INT2", "voutp", "voutn"))):
        axis.plot(time[window] * 1e6, (data[p] - data[n])[window] * 1e3, lw=0.8, label=name)
        axis.plot(time[window] * 1e6, (data["phi1"] if p == "v1p" else data["phi2"])[window] * 50, lw=0.5,
                  color="grey", label="PHI1" if p == "v1p" else "PHI2")
        axis.set_ylabel("differential (mV)")
        axis.legend(loc="lower right", fontsize=8)
        axis.grid(True, lw=0.3)
    axes[1].set_xlabel("time (us)")
    axes[0].set_title("full-scale step at the slow corner, int1 extracted", fontsize=10)
    save(figure, target)


def noise_terms(build, corner):
    logs = sorted((build / "spec" / "noise").glob(f"{corner}*/command.log"))
    if len(logs) != 1:
        raise DatasheetError(f"{len(logs)} noise runs at {corner} in {build}")
    found = printed(logs[0], [f"noise_{term}_uvrms" for term in NOISE_TERMS] + ["noise_uvrms"])
    return {term: found[f"noise_{term}_uvrms"] for term in NOISE_TERMS}, found["noise_uvrms"]


def plot_noise(build, target):
    """Noise estimate by term at the three corners, hot."""
    labels = ["C1", "C4", "C2", "C6", "wideband at the ADC", "OTA1 in band", "OTA2 in band"]
    figure, axis = plt.subplots(figsize=(6, 3.4))
    positions = np.arange(len(NOISE_TERMS))
    for index, corner in enumerate(CORNERS):
        terms, total = noise_terms(build, corner)
        axis.barh(positions + (index - 1) * 0.27, [terms[term] for term in NOISE_TERMS], height=0.27,
                  label=f"{corner}, total {total:.1f} uVrms")
    axis.set_yticks(positions, labels)
    axis.invert_yaxis()
    axis.set_xlabel("differential output noise, 0 to 16 kHz (uVrms)")
    axis.set_title("noise estimate by term at 70 C, int1 extracted", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, axis="x", lw=0.3)
    save(figure, target)


def plot_spectrum(build, target):
    """Spectrum of the model's long record at the typical corner, in dB of the tone."""
    path = build / "spec" / "model" / "typ" / "model_tone.dat"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    samples = model.tone_samples(model.read_record(path))
    figures = model.long_record(samples, 0.25 * model.TONE_AMPLITUDE)
    power = np.abs(np.fft.rfft(samples)) ** 2
    f = np.fft.rfftfreq(samples.size, 1 / post.FS)
    tone = int(round(model.TONE_HZ * samples.size / post.FS))
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(f[1:] / 1e3, 10 * np.log10(np.maximum(power[1:], 1e-30) / power[tone]), lw=0.4)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB against the tone")
    axis.set_ylim(-170, 5)
    axis.set_title(f"model, typ: 16,384 samples, 0.6 Vpp at 500 Hz, THD {figures['thd_db']:.1f} dB, "
                   f"SNR {figures['snr_db']:.1f} dB", fontsize=9)
    axis.grid(True, lw=0.3)
    save(figure, target)


def plot_int1(render, area_um2, target):
    """The drawn int1, rendered by layout/plot.py, titled with its area."""
    picture = plt.imread(render)
    height, width = picture.shape[:2]
    figure, axis = plt.subplots(figsize=(6, 6 * height / width + 0.4))
    axis.imshow(picture)
    axis.set_axis_off()
    axis.set_title(f"int1 as drawn, {area_um2:,.0f} um²", fontsize=10)
    save(figure, target)

    # The resampled layout holds thousands of shades, so a palette of 64 keeps the file small.
    with Image.open(target) as picture:
        small = picture.convert("RGB").quantize(colors=64)
    small.save(target, optimize=True, pnginfo=comment())


def made_by():
    return f"Made by python3 -m kutla.datasheet from the {RUN[0]}"


def comment():
    info = PngInfo()
    info.add_text("Comment", made_by())
    return info


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=90, metadata={"Comment": made_by()})
    plt.close(figure)


def int1_area(build):
    path = build.parent / "int1" / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return json.loads(path.read_text())["figures"]["int1.area_um2"]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kutla.datasheet BUILD/signoff/kutla_biquad RUN", file=sys.stderr)
        return 2
    build, run = Path(argv[0]), argv[1]
    RUN[0] = run
    try:
        rows = table(build)
        (DOC / "performance.rst").write_text(rst_table(rows, run, bench_tables(build)))
        README.write_text(replace_readme(README.read_text(), markdown_table(rows, run)))
        plot_response(build, DOC / "response.png")
        plot_step(build, DOC / "step_slow.png")
        plot_noise(build, DOC / "noise.png")
        plot_spectrum(build, DOC / "spectrum.png")
        render = ROOT / "build" / "int1_render.png"
        if not render.is_file():
            raise DatasheetError(f"{render} is missing; make it with layout/plot.py")
        plot_int1(render, int1_area(build), DOC / "int1.png")
    except (DatasheetError, measure.MeasurementError, OSError, KeyError) as error:
        print(f"kutla.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
