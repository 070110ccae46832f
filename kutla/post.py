import os
import re
import sys

import numpy as np

from kutla import filter as design
from kutla import measure
from kutla.measure import MeasurementError

FS = 32000.0
PERIOD_TOLERANCE = 5e-3
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
TONE_SAMPLES = 64  # 1 cycle of 500 Hz, 8 of 4 kHz
TONE_RECORD = 97  # ADC samples that the tones deck holds after RST falls
THD_SAMPLES = 64  # 1 cycle of 500 Hz
THD_RECORD = 129  # ADC samples that the thd deck holds after RST falls
TONE_AMPLITUDE = 0.15  # V differential, each input tone
THD_AMPLITUDE = 0.3  # V differential input
SIGNAL_SHARE = 0.25  # of its expected amplitude, the least that a fitted tone must reach
STEP_SPAN = 0.6  # V differential, the full-scale input step
SETTLE_TOL = 1e-3  # of the integrator's full-scale step, the one band every phase is judged against
LANDED = 0.1  # of the input step, the distance from its final level at which the step has landed

COLUMNS = {
    "tones": ("time", "sample", "rst", "adcp", "adcn", "vinp", "vinn", "ivdd"),
    "step": ("time", "sample", "adcp", "adcn", "phi1", "phi1e", "phi2", "phi2e", "rst", "v1p", "v1n",
             "voutp", "voutn", "vinp", "vinn"),
    "thd": ("time", "sample", "rst", "adcp", "adcn"),
    "int1_settle": ("time", "phi1", "phi1e", "rst", "v1p", "v1n"),
    "startup": ("time", "pd", "phi1", "phi2", "rst", "vicm", "vcm", "in1p", "in1n",
                "out1p", "out1n", "in2p", "in2n", "out2p", "out2n", "tail1", "tail2"),
}
STARTUP_RUNS = ("low", "high")  # CMFB nodes start at VSSA, then at VDDA
STARTUP_PERIODS = 8  # periods after the fall of RST, at least
CM_PERIODS = 4  # last periods of the record that the steady common mode is averaged over
TAIL_DESIGN = {"tail1": 1.0e-6, "tail2": 2.0e-6}
TAIL_TOLERANCE = 0.05
CM_TOLERANCE = 10e-3

FORMATS = {
    "gain_500_db": "{:.4f}",
    "gain_4k_db": "{:.4f}",
    "stopband_db": "{:.4f}",
    "power_uw": "{:.4f}",
    "f3db_hz": "{:.3f}",
    "dc_gain_db": "{:.4f}",
    "q": "{:.5f}",
    "offset_mv": "{:.4f}",
    "settle_int1_us": "{:.4f}",
    "settle_int2_us": "{:.4f}",
    "step_int1_mv": "{:.3f}",
    "step_int2_mv": "{:.3f}",
    "step_share": "{:.4f}",
    "step_mv": "{:.3f}",
    "settle_us": "{:.4f}",
    "thd_db": "{:.3f}",
    "startup_us": "{:.3f}",
    "startup_low_us": "{:.3f}",
    "startup_high_us": "{:.3f}",
    "tail1_ua": "{:.4f}",
    "tail2_ua": "{:.4f}",
    "cm_int1_phi1_mv": "{:.3f}",
    "cm_int1_phi2_mv": "{:.3f}",
    "cm_int2_phi1_mv": "{:.3f}",
    "cm_int2_phi2_mv": "{:.3f}",
    "cm_error_mv": "{:.3f}",
}


# WRDATA FILES

def _key(name):
    """Vector name without a v() wrapper, so that phi1 and v(phi1) both match."""
    name = name.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = [_key(name) for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasurementError(f"{path} does not start with a header whose first vector is time")
    for name in names:
        if header.count(name) != 1:
            found = "missing" if name not in header else "repeated"
            raise MeasurementError(f"{path}: column {name} is {found}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path} line {number}: {len(fields)} fields, header names {len(header)}")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasurementError(f"{path} line {number}: unparsable number")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than 2 data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds NaN or infinite values")
    return {name: table[:, header.index(name)] for name in names}


def _last(values, count, what):
    if values.size < count:
        raise MeasurementError(f"short record: {values.size} {what}, {count} needed")
    return values[-count:]


def _check_rate(falls):
    periods = np.diff(falls)
    worst = periods[np.argmax(np.abs(periods * FS - 1))]
    if abs(worst * FS - 1) > PERIOD_TOLERANCE:
        raise MeasurementError(f"ADC period {worst * 1e6:.4g} us does not match {FS:g} S/s")


def rst_release(data, vdd, bench):
    """Time at which RST falls, which it must do exactly once."""
    falls = measure.crossings(data["time"], data["rst"], 0.5 * vdd, rising=False)
    if falls.size != 1:
        raise MeasurementError(f"{falls.size} falling edges of RST in the {bench} record, exactly 1 needed")
    return falls[0]


def _planned(falls, planned):
    if falls.size < planned:
        raise MeasurementError(
            f"short record: {falls.size} ADC samples after the fall of RST, {planned} planned")


# ADC

def adc_output(data, vdd, bench):
    """Falls of SAMPLE and the differential output that the ADC's sampler holds at each.

    SAMPLE runs only once RST has fallen, so a fall ahead of RST's is a garbled record.
    """
    falls, held = measure.adc_samples(data["time"], data["sample"], data["adcp"] - data["adcn"], vdd)
    released = rst_release(data, vdd, bench)
    if falls[0] <= released:
        raise MeasurementError(
            f"SAMPLE falls at {falls[0] * 1e6:.6g} us, before RST falls at {released * 1e6:.6g} us")
    return falls, held


def adc_input(data, falls):
    """Differential input at the falls of SAMPLE, where the ADC's switch opens."""
    return np.interp(falls, data["time"], data["vinp"] - data["vinn"])


# BENCHES

def tones(data, vdd):
    falls, vout = adc_output(data, vdd, "tones")
    _planned(falls, TONE_RECORD)
    _check_rate(falls)
    falls = _last(falls, TONE_SAMPLES, "ADC samples")

    frequencies = (500.0, 4000.0)
    gains = design.design_gain(frequencies)
    input_floor = {freq: SIGNAL_SHARE * TONE_AMPLITUDE for freq in frequencies}
    output_floor = {freq: SIGNAL_SHARE * TONE_AMPLITUDE * gain for freq, gain in zip(frequencies, gains)}
    figures = measure.stopband(
        adc_input(data, falls), _last(vout, TONE_SAMPLES, "ADC samples"), FS, input_floor, output_floor)
    figures["power_uw"] = measure.power_uw(
        data["time"], data["sample"], data["ivdd"], vdd, periods=TONE_SAMPLES)
    return list(figures.items())


def step_samples(data, vdd):
    """Falls of SAMPLE, input and held output of a step record, from one period after RST."""
    falls, vout = adc_output(data, vdd, "step")
    _check_rate(falls)

    # The filter runs its difference equation only from the first whole period after RST.
    running = falls > rst_release(data, vdd, "step") + 1 / FS
    return falls[running], adc_input(data, falls[running]), vout[running]


def fit_step(vin, vout, what="output"):
    """Second-order fit of ADC samples of a step, which fails on an inverted output."""
    fit = measure.step_fit(vin, vout, FS)
    if fit["dc_sign"] < 0:
        raise MeasurementError(f"{what} is inverted against the input (negative DC gain)")
    return fit


def step_landing(data, vdd):
    """Instant the input step lands: the first time after the fall of RST that the differential input
    comes within LANDED of the step of its final level.

    The levels before and after are the medians over the first period after RST and the last period
    of the record, which the kicks of the sampling branches leave alone.
    """
    time = data["time"]
    released = rst_release(data, vdd, "step")
    vin = data["vinp"] - data["vinn"]
    first = (time >= released) & (time <= released + 1 / FS)
    last = time >= time[-1] - 1 / FS
    if time[-1] - released < 2 / FS:
        raise MeasurementError("the step record holds fewer than 2 periods after the fall of RST")
    initial, final = np.median(vin[first]), np.median(vin[last])
    span = final - initial
    if abs(span) < LANDED * STEP_SPAN:
        raise MeasurementError(
            f"the input moves {span * 1e3:.4g} mV after the fall of RST, which is no step")
    away = np.abs(vin - final) - LANDED * abs(span)
    landed = np.flatnonzero((away <= 0) & (time > released))[0]
    if time[landed - 1] < released:
        return time[landed]
    e0, e1 = away[landed - 1], away[landed]
    return time[landed - 1] + e0 * (time[landed] - time[landed - 1]) / (e0 - e1)


def step_phases(data, vdd):
    """Settling of every integration phase of each integrator that starts after the input step
    lands, each judged against SETTLE_TOL of its integrator's full-scale step.

    A phase ends at the fall of its early phase, the instant the next branch samples the output.
    Returns the phases of INT1 and INT2 and the two full-scale steps.
    """
    time = data["time"]
    landed = step_landing(data, vdd)
    full_int1, full_int2 = design.full_scale_steps(design.design_counts(), STEP_SPAN)
    int1 = measure.settle_phases(time, data["phi1"], data["v1p"] - data["v1n"], vdd,
                                 SETTLE_TOL * full_int1, after=landed, early=data["phi1e"])
    int2 = measure.settle_phases(time, data["phi2"], data["voutp"] - data["voutn"], vdd,
                                 SETTLE_TOL * full_int2, after=landed, early=data["phi2e"])
    return int1, int2, full_int1, full_int2


def step(data, vdd):
    _, vin, vout = step_samples(data, vdd)
    fit = fit_step(vin, vout)
    int1, int2, full_int1, full_int2 = step_phases(data, vdd)
    slow_int1, slow_int2 = measure.slowest(int1), measure.slowest(int2)
    return [
        ("f3db_hz", fit["f3db_hz"]),
        ("dc_gain_db", fit["dc_gain_db"]),
        ("q", fit["q"]),
        ("offset_mv", fit["offset"] * 1e3),
        ("settle_int1_us", slow_int1.settle * 1e6),
        ("step_int1_mv", slow_int1.step * 1e3),
        ("settle_int2_us", slow_int2.settle * 1e6),
        ("step_int2_mv", slow_int2.step * 1e3),
        ("settle_us", slow_int1.settle * 1e6),
        ("settle_us", slow_int2.settle * 1e6),
        ("step_share", measure.largest_step(int1) / full_int1),
        ("step_share", measure.largest_step(int2) / full_int2),
    ]


def int1_settle_phases(data, vdd):
    """Settling of every integration of the first integrator alone after the fall of RST, each judged
    against SETTLE_TOL of the full-scale step of (a1 + a4) 0.3 V. Returns the phases and that step."""
    time = data["time"]
    released = rst_release(data, vdd, "int1_settle")
    if np.count_nonzero(measure.crossings(time, data["phi1"], 0.5 * vdd, rising=True) > released) < 3:
        raise MeasurementError("fewer than 3 integrations after the fall of RST")
    a1, _, a4, _ = design.coefficients(design.design_counts())
    full = (a1 + a4) * STEP_SPAN / 2
    phases = measure.settle_phases(time, data["phi1"], data["v1p"] - data["v1n"], vdd, SETTLE_TOL * full,
                                   after=released, early=data["phi1e"])
    return phases, full


def int1_settle(data, vdd):
    """Settling of the first integrator alone: the slowest of its integrations, with its step."""
    phases, full = int1_settle_phases(data, vdd)
    slow = measure.slowest(phases)
    return [("settle_us", slow.settle * 1e6), ("step_mv", slow.step * 1e3),
            ("step_share", measure.largest_step(phases) / full)]


def thd(data, vdd):
    falls, vout = adc_output(data, vdd, "thd")
    _planned(falls, THD_RECORD)
    _check_rate(falls)
    floor = SIGNAL_SHARE * THD_AMPLITUDE * design.design_gain(500.0)
    return [("thd_db", measure.thd(_last(vout, THD_SAMPLES, "ADC samples"), FS, 500.0, floor))]


def startup_run(data, vdd):
    """Start-up time of one run, the tail currents at its end and the steady output common modes."""
    time = data["time"]

    def at(name, instants):
        return np.interp(instants, time, data[name])

    def common(p, n, reference):
        return lambda t: np.abs(0.5 * (at(p, t) + at(n, t)) - at(reference, t)) <= CM_TOLERANCE

    def tail(name):
        return lambda t: np.abs(at(name, t) / TAIL_DESIGN[name] - 1) <= TAIL_TOLERANCE

    checks = {
        "tail of OTA1": tail("tail1"),
        "tail of OTA2": tail("tail2"),
        "OTA1 input common mode": common("in1p", "in1n", "vicm"),
        "OTA1 output common mode": common("out1p", "out1n", "vcm"),
        "OTA2 input common mode": common("in2p", "in2n", "vicm"),
        "OTA2 output common mode": common("out2p", "out2n", "vcm"),
    }
    start = measure.startup_time(
        time, data["pd"], (data["phi1"], data["phi2"]), data["rst"], checks, vdd,
        periods_after_rst=STARTUP_PERIODS)

    return start, data["tail1"][-1], data["tail2"][-1], steady_common_modes(data, vdd)


def steady_common_modes(data, vdd):
    """Each integrator's output common mode against VCM at the end of each phase, averaged over the
    last periods of a start-up record."""
    common_modes = {}
    for cell, (p, n) in (("int1", ("out1p", "out1n")), ("int2", ("out2p", "out2n"))):
        error = 0.5 * (data[p] + data[n]) - data["vcm"]
        for phase in ("phi1", "phi2"):
            common_modes[f"{cell}_{phase}"] = measure.phase_end_average(
                data["time"], data[phase], error, vdd, CM_PERIODS)
    return common_modes


def startup(directory, vdd):
    results, tails, errors = [], None, []
    for run in STARTUP_RUNS:
        data = read_wrdata(os.path.join(directory, f"startup_{run}.dat"), COLUMNS["startup"])
        start, tail1, tail2, common_modes = startup_run(data, vdd)
        results.append((f"startup_{run}_us", start * 1e6))
        tails = tails or [("tail1_ua", tail1 * 1e6), ("tail2_ua", tail2 * 1e6)]
        errors += [(f"cm_{name}_mv", value * 1e3) for name, value in common_modes.items()]
        worst = max(common_modes.values(), key=abs)
        errors.append(("cm_error_mv", abs(worst) * 1e3))
    rows = [("startup_us", value) for _, value in results]
    return results + rows + tails + errors


BENCHES = {"tones": tones, "step": step, "thd": thd, "startup": startup, "int1_settle": int1_settle}


# COMMAND LINE

def figures(bench, directory, vdd):
    if bench == "startup":
        return startup(directory, vdd)
    path = os.path.join(directory, f"{bench}.dat")
    data = read_wrdata(path, COLUMNS[bench])
    return BENCHES[bench](data, vdd)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m kutla.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2

    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasurementError("SIGNOFF_DIR is not set")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise MeasurementError("SIGNOFF_VDD is not set to a number") from None
        if not vdd > 0:
            raise MeasurementError(f"SIGNOFF_VDD = {vdd} is not positive")
        results = figures(argv[0], directory, vdd)
    except (ValueError, np.linalg.LinAlgError) as error:
        print(f"kutla.post {argv[0]}: {error}", file=sys.stderr)
        return 1

    # Figures are printed only once all of them exist.
    for name, value in results:
        text = FORMATS[name].format(value)
        if float(text) == 0:
            text = FORMATS[name].format(0.0)  # no "-0.0000"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
