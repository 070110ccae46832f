import re
from pathlib import Path

import numpy as np

from kutla import filter as design
from kutla import netlist
from kutla import noise as sampled
from kutla import post
from kutla.measure import MeasurementError

FS = design.FS
BOLTZMANN = sampled.BOLTZMANN
OTAS = ("ota1", "ota2")
CELL_OTA = {"int1": "ota1", "int2": "ota2"}

# BLOCK BENCHES
DRIVE = 1.0  # V, differential AC drive of the OTA deck, split +-DRIVE/2 between the inputs
SWING = 0.3  # V differential output, +-0.15 V per side, at which the gain is measured
INPUT_HZ = 10e3  # frequency of the input-capacitance run
UNIT_HZ = 1e3  # frequency of the unit-capacitance run, 1 V AC
ADC_LOAD = 2e-12  # F per side, the ADC's sampler, on VOUT while SAMPLE is high

# LONG RECORD
RECORD = 16384  # ADC samples
LEAD = 512  # ADC samples between the fall of RST and the record
TONE_HZ = 500.0
TONE_AMPLITUDE = 0.3  # V differential, 0.6 Vpp
LEAKAGE_DB = -50.0  # most that a neighbour bin of the tone may hold against the tone

VIRTUAL_GROUNDS = {"int1": ("inn", "inp"), "int2": ("inn", "inp")}  # p side first
INTEGRATING = {"int1": "CA", "int2": "CB"}
OUTPUTS = {"int1": ("v1p", "v1n"), "int2": ("voutp", "voutn")}
SENSE_PLATES = (("xcmfb/sp", "xcmfb/scp"), ("xcmfb/sn", "xcmfb/scn"))  # CMFB Cs, on the outputs in hold
MIM = netlist.MIM_MODEL
NUMBER = sampled.NUMBER


# BLOCK-SIMULATION OUTPUT

def printed_values(text, names):
    """Values that a log prints as 'name = number', for each of names.

    Every name must be printed, as a finite number, and a name printed twice
    must hold the same value both times."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([a-z_0-9]+)\s*=\s*(\S*)\s*$", line, re.I)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if not NUMBER.fullmatch(word):
            raise MeasurementError(f"the log printed {name} = {word!r}, which is no number")
        value = float(word)
        if name in found and found[name] != value:
            raise MeasurementError(f"the log printed {name} twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise MeasurementError(f"the log printed no {', '.join(missing)}")
    return found


def block_names():
    """Names that the block deck prints."""
    names = ["unit_i", "wire_i"]
    for ota in OTAS:
        names += [f"{ota}_isc", f"{ota}_iin", f"{ota}_tail",
                  f"{ota}_a0_low_db", f"{ota}_a0_mid_db", f"{ota}_a0_high_db"]
    return names


def unit_capacitance(values):
    """F of one cunit from the imaginary current of its 1 V AC run at UNIT_HZ."""
    unit = abs(values["unit_i"]) / (2 * np.pi * UNIT_HZ)
    if not 50e-15 < unit < 1e-12:
        raise MeasurementError(f"unit capacitance of {unit * 1e15:.4g} fF is no cunit")
    return unit


def wire_scale(values):
    """Factor of the kit's cparasitic at the corner, from the 1 V AC run of 1 pF at UNIT_HZ."""
    scale = abs(values["wire_i"]) / (2 * np.pi * UNIT_HZ * 1e-12)
    if not 0.5 < scale < 1.5:
        raise MeasurementError(f"cparasitic of 1 pF measures {scale:.4g} pF")
    return scale


def ota_parameters(values, f, density, ota, kelvin):
    """gm, gains, tail current, input capacitance and noise of one OTA from its block runs.

    The deck drives DRIVE V differentially, so each input moves DRIVE/2, and
    shorts the outputs, so the short carries one side's current, gm DRIVE/2."""
    gm = 2 * abs(values[f"{ota}_isc"]) / DRIVE
    tail = values[f"{ota}_tail"]
    input_cap = abs(values[f"{ota}_iin"]) / (2 * np.pi * INPUT_HZ * DRIVE / 2)
    gains = {level: values[f"{ota}_a0_{level}_db"] for level in ("low", "mid", "high")}
    if not (gm > 0 and tail > 0):
        raise MeasurementError(f"{ota}: gm {gm:.4g} S and tail {tail:.4g} A must be positive")
    if min(gains.values()) <= 0:
        raise MeasurementError(f"{ota}: open-loop gain of {min(gains.values()):.4g} dB is no amplifier")
    nf, white, flicker = ota_noise_factor(ota, f, density, gm, kelvin)
    return {"gm": gm, "tail": tail, "input_cap": input_cap, "a0_low_db": gains["low"],
            "a0_mid_db": gains["mid"], "a0_high_db": gains["high"], "white": white,
            "flicker": flicker, "nf": nf}


def ota_noise_factor(ota, f, density, gm, kelvin):
    """sampled.noise_factor of one OTA, with the OTA named in any failure."""
    try:
        return sampled.noise_factor(f, density, gm, kelvin)
    except MeasurementError as error:
        raise MeasurementError(f"{ota}: {error}") from None


def ota_bench_noise(text, folder):
    """gm (S), n_f, white density and flicker coefficient of each OTA of benches/ota_gain.sp.

    text is the deck's log, which prints gm and the temperature, and folder
    holds the noise sweep that it wrote for each OTA."""
    values = printed_values(text, [*(f"{ota}_gm_us" for ota in OTAS), "temperature_k"])
    found = {}
    for ota in OTAS:
        gm = values[f"{ota}_gm_us"] * 1e-6
        f, density = sampled.read_spectrum(Path(folder) / f"{ota}_noise.dat")
        nf, white, flicker = ota_noise_factor(ota, f, density, gm, values["temperature_k"])
        found[ota] = {"gm": gm, "nf": nf, "white": white, "flicker": flicker}
    return found


# NETLIST

def capacitance(device, scales):
    """F of a capacitor device, cap_cmim counted in units; None for any other device.

    scales holds the unit and the factor of the kit's wire loads at the corner."""
    if device.model == MIM:
        area = netlist.number(device.params["w"]) * netlist.number(device.params["l"])
        return netlist.number(device.params.get("m", "1")) * area / netlist.UNIT_SIDE ** 2 * scales["unit"]
    if device.model == "cparasitic":
        return netlist.number(device.params["c"]) * scales["wire"]
    if device.path[-1].startswith("c") and len(device.nets) == 2:
        return netlist.number(device.model)
    return None


def node_capacitance(flat, net, scales, weights):
    """Capacitance on net in the differential half circuit.

    weights maps another net to what its capacitor counts for: 2 for the
    mirror net of the other side, 0 for a net handled elsewhere; any other net
    counts once, as a ground."""
    net = flat.net(net)
    weights = {flat.net(other): weight for other, weight in weights.items()}
    total = 0.0
    for device in flat.devices:
        value = capacitance(device, scales)
        if value is None or net not in device.nets or device.nets[0] == device.nets[1]:
            continue
        other = device.nets[1] if device.nets[0] == net else device.nets[0]
        total += weights.get(other, 1) * value
    return total


def between(flat, a, b, scales):
    """Capacitance of every capacitor between nets a and b."""
    plates = {flat.net(a), flat.net(b)}
    return sum(capacitance(device, scales) or 0.0 for device in flat.devices
               if len(device.nets) == 2 and set(device.nets) == plates)


def array_capacitance(flat, sides, plates, scales):
    """Per-side capacitance of a differential array in the half circuit, with its wiring.

    plates lists, for each side, the nets whose charge the array's far plate
    moves onto the virtual ground. A capacitor from one of them to the far
    plate of the same side adds to the array, and one to the far plate of the
    other side takes away from it."""
    (_, far_p), (_, far_n) = sides
    p = sum(between(flat, plate, far_p, scales) - between(flat, plate, far_n, scales) for plate in plates[0])
    n = sum(between(flat, plate, far_n, scales) - between(flat, plate, far_p, scales) for plate in plates[1])
    if not (p > 0 and n > 0):
        raise MeasurementError(f"{flat.cell}: no capacitance between {sides[0][0]} and {far_p}")
    return 0.5 * (p + n)


def circuit(subcircuits, scales):
    """Per-side capacitances (F) of the half circuit, read from the netlist by nets.

    A branch is its units at the measured unit plus the wiring from every
    switched top plate of its side to its bottom plate, because each top plate
    is reset in sampling and joins the virtual ground in the transfer. The
    virtual ground itself is never reset, so its wiring to a bottom plate
    gives back in one phase what it took in the other and only loads it. The
    integrating array takes the wiring from the virtual ground and the
    switched top plates to the output. Each virtual ground carries its wiring
    to every other net, each output its wiring and every cap_cmim on it other
    than the integrating array, over the whole filter, and the CMFB Cs joins
    its output in hold."""
    top = netlist.flatten(subcircuits, "kutla_biquad")
    values = {}
    for cell, arrays in sampled.ARRAY_NETS.items():
        flat = netlist.flatten(subcircuits, cell)
        (ground_p, ground_n), (out_p, out_n) = VIRTUAL_GROUNDS[cell], OUTPUTS[cell]
        branches = [name for name in arrays if name != INTEGRATING[cell]]
        tops = [[arrays[branch][side][0] for branch in branches] for side in (0, 1)]
        for name, sides in arrays.items():
            plates = tops if name in branches else [[ground_p, *tops[0]], [ground_n, *tops[1]]]
            values[name] = array_capacitance(flat, sides, plates, scales)

        virtual = [node_capacitance(flat, ground, scales, {mirror: 2, own: 0, cross: 2})
                   for ground, mirror, own, cross in ((ground_p, ground_n, out_p, out_n),
                                                      (ground_n, ground_p, out_n, out_p))]
        output = [node_capacitance(top, out, scales, {mirror: 2, f"x{cell}/{ground}": 0})
                  for out, mirror, ground in ((out_p, out_n, ground_p), (out_n, out_p, ground_n))]
        sense = [flat.mim_units(*nets) * scales["unit"] for nets in SENSE_PLATES]
        if min(sense) <= 0:
            raise MeasurementError(f"{cell}: no CMFB Cs between {SENSE_PLATES[0][0]} and {SENSE_PLATES[0][1]}")
        values[f"{cell}_virtual"] = float(np.mean(virtual))
        values[f"{cell}_output"] = float(np.mean(output))
        values[f"{cell}_sense"] = float(np.mean(sense))
    return values


# NOISE AND SETTLING

def branch_sigmas(caps, nf, kelvin):
    """Differential rms V that each branch samples: (1 + 4 n_f/3) kT/C on each side, the sides uncorrelated."""
    return {branch: float(np.sqrt(2 * sampled.sampled_noise(caps[branch], nf[sampled.TRANSFER[branch]], kelvin)))
            for branch in sampled.BRANCHES}


def virtual_ground(caps, otas, cell):
    """Capacitance on the virtual ground of cell, other than its branches and integrating array."""
    return caps[f"{cell}_virtual"] + otas[CELL_OTA[cell]]["input_cap"]


def settling(caps, otas):
    """beta, C_L,eff (F) and tau (s) of each integrator in its transfer, and of INT2 while the ADC samples.

    The ADC takes VOUT at the fall of SAMPLE, while PHI1 and PHI1E are high, so
    VOUT carries C6 (its top plate at VICM), CMFB2's Cs and the ADC's sampler.
    The sampler is off VOUT while INT2 transfers."""
    grounds = {cell: virtual_ground(caps, otas, cell) for cell in CELL_OTA}
    phases = {
        "int1": (caps["CA"], grounds["int1"] + caps["C1"] + caps["C4"], caps["int1_output"] + caps["C2"]),
        "int2": (caps["CB"], grounds["int2"] + caps["C2"] + caps["C6"], caps["int2_output"] + caps["C4"]),
        "hold": (caps["CB"], grounds["int2"], caps["int2_output"] + caps["C6"] + caps["int2_sense"] + ADC_LOAD),
    }
    ota_of = {**CELL_OTA, "hold": CELL_OTA["int2"]}
    found = {}
    for phase, (integrating, ground, load) in phases.items():
        beta = integrating / (integrating + ground)
        effective = load + (1 - beta) * integrating
        found[phase] = {"beta": beta, "load": effective, "tau": effective / (beta * otas[ota_of[phase]]["gm"])}
    return found


def hold_sigma(nf, kelvin, beta, load):
    """Differential rms V of OTA2's wideband noise that the ADC takes, (4 n_f/3) kT/(beta C_L) on each side.

    beta and C_L are INT2's in the state of the fall of SAMPLE (settling()["hold"])."""
    if not (nf >= sampled.LEAST_NOISE_FACTOR and kelvin > 0 and 0 < beta <= 1 and load > 0):
        raise MeasurementError(f"no hold noise for n_f {nf:.4g}, T {kelvin:.4g} K, beta {beta:.4g}, C_L {load:.4g} F")
    return float(np.sqrt(2 * 4 * nf / 3 * BOLTZMANN * kelvin / (beta * load)))


# MODEL PARAMETERS

def model_parameters(caps, otas, kelvin, seed, noise):
    """Every parameter that the model requires, by its plusarg name."""
    nf = {cell: otas[ota]["nf"] for cell, ota in CELL_OTA.items()}
    hold = settling(caps, otas)["hold"]
    values = {
        "c1": caps["C1"], "c4": caps["C4"], "ca": caps["CA"],
        "c2": caps["C2"], "c6": caps["C6"], "cb": caps["CB"],
        "c_adc": ADC_LOAD,
        "gain_swing": SWING,
        "sample_rate": FS,
        "noise": 1.0 if noise else 0.0,
        "seed": float(seed),
        "noise_hold": hold_sigma(nf["int2"], kelvin, hold["beta"], hold["load"]),
    }
    for branch, sigma in branch_sigmas(caps, nf, kelvin).items():
        values[f"noise_{branch.lower()}"] = sigma
    for index, (cell, ota) in enumerate(CELL_OTA.items(), start=1):
        found = otas[ota]
        values[f"int{index}_c_virtual"] = virtual_ground(caps, otas, cell)
        values[f"int{index}_c_output"] = caps[f"{cell}_output"]
        values[f"int{index}_c_sense"] = caps[f"{cell}_sense"]
        for name in ("gm", "tail", "a0_low_db", "a0_mid_db", "a0_high_db", "white", "flicker"):
            values[f"int{index}_{name}"] = found[name]
    return values


def plusargs(values):
    """Command-line words of vvp for each value, at full precision."""
    words = []
    for name, value in values.items():
        if isinstance(value, str):
            words.append(f"+{name}={value}")
        elif np.isfinite(value):
            words.append(f"+{name}={float(value)!r}")
        else:
            raise MeasurementError(f"model parameter {name} is {value}")
    return words


# MODEL RECORDS

RECORD_COLUMNS = ("time", "since_rst", "vin", "v1", "vout")


def read_record(path):
    """Columns of a record that the model's testbench wrote, one row for each ADC sample after RST."""
    try:
        lines = [line for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not lines or tuple(lines[0].split()) != RECORD_COLUMNS:
        raise MeasurementError(f"{path} does not start with the header '{' '.join(RECORD_COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(RECORD_COLUMNS) or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasurementError(f"{path} line {number} is not {len(RECORD_COLUMNS)} numbers")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than 2 ADC samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path} holds a value that is not finite or a time that does not rise")
    return {name: table[:, index] for index, name in enumerate(RECORD_COLUMNS)}


def step_figures(record):
    """Step fit of the model's ADC samples from one period after RST, as the transistor step is fitted."""
    running = record["since_rst"] > 1 / FS
    return post.fit_step(record["vin"][running], record["vout"][running], "model output")


def tone_samples(record, lead=LEAD, length=RECORD):
    """The length ADC samples that follow lead samples after RST."""
    count = record["vout"].size
    if count < lead + length:
        raise MeasurementError(f"short record: {count} ADC samples after RST, {lead + length} needed")
    return record["vout"][lead:lead + length]


def long_record(samples, floor, fs=FS, f0=TONE_HZ, length=RECORD):
    """THD and SNR in dB of a coherent record, from one FFT without a window.

    THD counts harmonics 2 up to the last below fs/2, and with them the noise
    in their bins. For a 500 Hz tone that is 30 bins of 8,192, so THD cannot
    read under about -(SNR + 24 dB). Noise is every bin from DC to fs/2 except DC, the tone and
    those harmonics, scaled up by the share of bins left out. The tone must
    reach floor (V amplitude) and its neighbour bins must hold no leakage."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size != length:
        raise MeasurementError(f"record holds {samples.size} samples, {length} needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("record holds NaN or infinite values")
    cycles = length * f0 / fs
    tone = int(round(cycles))
    if abs(cycles - tone) > 1e-9 or not 0 < tone < length // 4:
        raise MeasurementError(f"{length} samples hold {cycles:.6g} cycles of {f0:g} Hz, no coherent record")

    spectrum = np.fft.rfft(samples) / length
    power = np.abs(spectrum) ** 2
    power[1:-1] *= 2  # one-sided, the last bin is fs/2
    amplitude = np.sqrt(2 * power[tone])
    if not amplitude >= floor > 0:
        raise MeasurementError(f"tone of {amplitude * 1e3:.4g} mV, under its floor of {floor * 1e3:.4g} mV")
    leakage = max(power[tone - 1], power[tone + 1]) / power[tone]
    if 10 * np.log10(leakage) > LEAKAGE_DB:
        raise MeasurementError(f"tone leaks {10 * np.log10(leakage):.1f} dB into its neighbour bins: "
                               "the record is not coherent")

    harmonics = [order * tone for order in range(2, length) if order * f0 < fs / 2]
    harmonic = float(np.sum(power[harmonics]))
    if harmonic <= 0:
        raise MeasurementError("harmonic power is exactly zero")
    kept = np.ones(power.size, dtype=bool)
    kept[[0, tone, *harmonics]] = False
    noise = float(np.sum(power[kept])) * (power.size - 1) / np.count_nonzero(kept)
    if noise <= 0:
        raise MeasurementError("noise power is exactly zero")
    return {"thd_db": float(10 * np.log10(harmonic / power[tone])),
            "snr_db": float(10 * np.log10(power[tone] / noise))}
