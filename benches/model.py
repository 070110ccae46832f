import os
import re
import resource
import subprocess

import numpy as np

import frozen
from kutla import filter as design
from kutla import post
from kutla import model, netlist
from kutla import noise as sampled
from kutla.measure import MeasurementError

MODEL_SOURCES = ("rtl/phasegen.sv", "model/kutla_biquad.sv", "model/kutla_biquad_tb.sv")
STEP_DECK = frozen.BENCHES / "step.sp"
NOISE_SEED = 1
# ngspice control lines of step.sp that switch to reltol 1e-5 at the low supply, dropped here
FINE_TOLERANCE = re.compile(r"^(\*[^\n]*\n)*let supply = .*?^end\n", re.M | re.S)

BLOCK_DECK = """OTA and unit capacitance at the corner, for the model
.include {header}
.include {ota}
{cells}

* SUPPLIES AND BIAS
VDD vdda 0 {{vdd}}
VDD1 vdda1 0 {{vdd}}
VDD2 vdda2 0 {{vdd}}
VCM vcm 0 {{vdd/2}}
VPD pd 0 0
VRST rst 0 0
VRSTB rstb 0 {{vdd}}
IREF 0 ibias 100n
RREF ibias 0 1g
XBIAS ibias pd rst rstb vbn_tail vbn_cas vbp_cas vbp_load vicm vdda 0 bias
{otas}
VTARGET target 0 0

.include {hold}

* UNIT CAPACITOR AND KIT WIRE LOAD
XCU unit_top 0 cunit
VCU unit_top 0 dc 0 ac 1
XCW wire_top 0 cparasitic c=1p
VCW wire_top 0 dc 0 ac 1

.nodeset v(ibias)=0.2 v(xbias.ibias)=0.2 v(vbn_tail)=0.2 v(vbn_cas)=0.45 v(vbp_load)={{vdd-0.6}} v(vbp_cas)={{vdd-0.6}}
+ v(vicm)=0.3 v(outp1)={{vdd/2}} v(outn1)={{vdd/2}} v(outp2)={{vdd/2}} v(outn2)={{vdd/2}}
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* OPERATING POINTS
* Each level's operating point, both OTAs at once, must have the bias cell agree with the holds
* of bias_hold.inc and the outputs at their targets, or the run ends with an error. Each later
* ac at a level solves the same circuit from the same start, so this check stands for it.
foreach level {levels}
  alter vtarget dc=$level
  op
  let hold_na = 1e9 * (abs(i(vhbl)) + abs(i(vhbc)) + abs(i(vhpt)) + abs(i(vhpc)) + abs(i(vhic)))
  let off_mv = 1e3 * (abs(v(outp1) - v(outn1) - $level) + abs(v(outp2) - v(outn2) - $level))
  let cm_mv = 1e3 * (abs(v(outp1) + v(outn1) - 2*v(vcm)) + abs(v(outp2) + v(outn2) - 2*v(vcm))) / 2
  if (hold_na > 1) | (off_mv > 1) | (cm_mv > 5)
    echo "error: operating point at level $level off: $&hold_na nA in the bias holds, differential outputs $&off_mv mV and common mode $&cm_mv mV from their levels"
    quit 1
  end
end
setplot const

* UNIT AND WIRE LOAD
ac lin 1 {unit_hz:g} {unit_hz:g}
let unit_i = imag(i(vcu))
let wire_i = imag(i(vcw))
print unit_i wire_i

* GAIN AGAINST OUTPUT LEVEL
{gains}

* GM AND INPUT CAPACITANCE, OUTPUTS SHORTED
alter vtarget dc=0
alter cs1 c=1
alter cs2 c=1
alter vac1 ac=1
alter vac2 ac=1
ac lin 1 1 1
let ota1_isc = mag(i(vs1))
let ota2_isc = mag(i(vs2))
print ota1_isc ota2_isc
ac lin 1 {input_hz:g} {input_hz:g}
let ota1_iin = imag(i(vip1))
let ota2_iin = imag(i(vip2))
print ota1_iin ota2_iin

* TAIL CURRENTS
alter cs1 c=1e-15
alter cs2 c=1e-15
op
let ota1_tail = -i(vdd1)
let ota2_tail = -i(vdd2)
print ota1_tail ota2_tail

* INPUT-REFERRED NOISE
alter vac2 ac=0
noise v(outp1, outn1) vac1 dec 10 1 1meg
setplot previous
wrdata ota1_noise.dat inoise_spectrum
alter vac1 ac=0
alter vac2 ac=1
noise v(outp2, outn2) vac2 dec 10 1 1meg
setplot previous
wrdata ota2_noise.dat inoise_spectrum
.endc
.end
"""

# Each OTA has its own supply, so that source carries its tail alone. The differential
# servo holds the output level through a filter of 1e12 s, so at 1 Hz the loop is open.
OTA_LINES = """
* OTA{n} WITH OUTPUT SERVOS
XOTA{n} inp{n} inn{n} outp{n} outn{n} cmfb{n} vbn_tail vbn_cas vbp_cas vbp_load vdda{n} 0 {ota}
ECM{n} cmfb{n} 0 vol='min(max(V(vbp_load) + 30*((V(outp{n})+V(outn{n}))/2 - V(vcm)), 0), {{vdd}})'
EERR{n} err{n} 0 vol='V(target) - (V(outp{n})-V(outn{n}))'
RF{n} err{n} errf{n} 1e12
CF{n} errf{n} 0 1
VAC{n} vid{n} errf{n} dc 0 ac {ac}
EP{n} drivep{n} vicm vid{n} 0 {half}
VIP{n} drivep{n} inp{n} 0
EN{n} inn{n} vicm vid{n} 0 -{half}
CL{n}P outp{n} 0 5p
CL{n}N outn{n} 0 5p
CS{n} outp{n} cs{n} 1e-15
VS{n} cs{n} outn{n} 0"""

GAIN_LINES = """alter vac1 ac={first}
alter vac2 ac={second}
alter vtarget dc={level}
ac lin 1 1 1
let ota{n}_a0_{name}_db = db(mag(v(outp{n})-v(outn{n})))
print ota{n}_a0_{name}_db"""


def noise_seed():
    """The fixed seed of the model's noise sources, moved by the mismatch sample where there is one."""
    sample = os.environ.get("SIGNOFF_SEED", "").strip()
    if sample and not re.fullmatch(r"\d+", sample):
        raise frozen.BenchError(f"SIGNOFF_SEED = {sample!r} is not an integer")
    return NOISE_SEED + int(sample or 0)


def cpu_seconds():
    """CPU of this bench and of every tool that it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


# BLOCK RUNS

def block_deck(run):
    otas = "".join(OTA_LINES.format(n=n, ota=ota, ac=1 if n == 1 else 0, half=model.DRIVE / 2)
                   for n, ota in enumerate(model.OTAS, start=1))
    gains = []
    for n in (1, 2):
        for name, level in (("low", -model.SWING), ("mid", 0.0), ("high", model.SWING)):
            gains.append(GAIN_LINES.format(n=n, name=name, level=level,
                                           first=int(n == 1) * model.DRIVE, second=int(n == 2) * model.DRIVE))
    cells = run.cells.get("bias"), run.cells.get("cunit")
    if None in cells:
        raise frozen.BenchError("the netlist defines no bias or no cunit subcircuit")
    return BLOCK_DECK.format(header=run.header, ota=frozen.ROOT / "spice/ota.spice",
                             hold=frozen.ROOT / "benches/bias_hold.inc",
                             levels=f"{-model.SWING:g} 0 {model.SWING:g}",
                             cells="\n".join(cells[0] + cells[1]), otas=otas, gains="\n".join(gains),
                             unit_hz=model.UNIT_HZ, input_hz=model.INPUT_HZ)


def block_parameters(run):
    text = run.ngspice("blocks", block_deck(run))
    values = model.printed_values(text, model.block_names())
    kelvin = run.temp + 273.15
    otas = {}
    for ota in model.OTAS:
        f, density = sampled.read_spectrum(run.dir / f"{ota}_noise.dat")
        otas[ota] = model.ota_parameters(values, f, density, ota, kelvin)
    return {"unit": model.unit_capacitance(values), "wire": model.wire_scale(values)}, otas


def netlist_parameters(run, scales):
    top = run.dir / "kutla_biquad_top.spice"
    top.write_text("\n".join(run.top) + "\n")
    subcircuits = netlist.read(run.netlist, top)
    counts = sampled.unit_counts(subcircuits)
    flat_int2 = run.flat["int2"]
    counts["CO"] = flat_int2.mim_units("voutp", "vssa")
    return counts, model.circuit(subcircuits, scales)


# MODEL RUNS

def compile_model(run):
    target = run.dir / "kutla_biquad.vvp"
    sources = [str(frozen.ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-s", "kutla_biquad_tb", "-o", str(target), *sources],
                            cwd=run.dir, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise frozen.BenchError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return target


def run_model(run, compiled, name, arguments):
    words = model.plusargs(arguments)
    (run.dir / f"{name}.args").write_text("\n".join(words) + "\n")
    log = run.dir / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.call(["vvp", "-n", str(compiled), *words], cwd=run.dir,
                               stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if code != 0 or re.search(r"^\s*(fatal|error)", text, re.I | re.M):
        raise frozen.BenchError(f"model run {name} failed (code {code}); see {log}")
    return model.read_record(run.dir / f"{name}.dat")


def step_timing():
    """pd_fall, the time of the step and the end of the window of the transistor step, from its deck."""
    text = STEP_DECK.read_text()
    found = {}
    for name in ("pd_fall", "t_step"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M | re.I)
        if not match:
            raise frozen.BenchError(f"{STEP_DECK.name} sets no .param {name}")
        found[name] = netlist.number(match.group(1))
    match = re.search(r"^tran\s+\S+\s+(\S+)", text, re.M)
    if not match:
        raise frozen.BenchError(f"{STEP_DECK.name} holds no tran line")
    found["stop"] = netlist.number(match.group(1))
    return found


def model_runs(run, parameters):
    compiled = compile_model(run)
    timing = step_timing()
    step = dict(parameters, noise=0.0, stimulus="step", record="model_step.dat",
                pd_fall=timing["pd_fall"], stop_time=timing["stop"], step_time=timing["t_step"],
                step_low=-post.STEP_SPAN / 2, step_high=post.STEP_SPAN / 2)
    fit = model.step_figures(run_model(run, compiled, "model_step", step))

    # The record ends a few periods past the last sample it needs.
    stop = frozen.first_phi1() + (model.LEAD + model.RECORD + 4) * frozen.PERIOD
    tone = dict(parameters, stimulus="tone", record="model_tone.dat", pd_fall=frozen.PD_FALL,
                stop_time=stop, tone_amplitude=model.TONE_AMPLITUDE, tone_frequency=model.TONE_HZ)
    samples = model.tone_samples(run_model(run, compiled, "model_tone", tone))
    floor = post.SIGNAL_SHARE * model.TONE_AMPLITUDE * design.design_gain(model.TONE_HZ)
    spectrum = model.long_record(samples, floor)

    # The noise in the harmonic bins bounds the THD of the noisy record, so the same
    # record without noise shows the distortion of the gain and settling alone.
    quiet = dict(tone, noise=0.0, record="model_tone_quiet.dat")
    samples = model.tone_samples(run_model(run, compiled, "model_tone_quiet", quiet))
    spectrum["thd_quiet_db"] = model.long_record(samples, floor)["thd_db"]
    return fit, spectrum


# TRANSISTOR STEP

def step_deck(run):
    """benches/step.sp on the netlist of the corner, at reltol 1e-4 at every supply."""
    text = STEP_DECK.read_text()
    text, dropped = FINE_TOLERANCE.subn("", text)
    if dropped != 1:
        raise frozen.BenchError(f"{STEP_DECK.name}: the reltol 1e-5 switch was not found once")
    body = [line for line in text.splitlines()[1:] if not line.lower().startswith(".include")]
    deck = run.preamble("full-scale step at reltol 1e-4, for the model", run.cell_lines())
    return "\n".join(deck + frozen.clock_lines(run) + frozen.fixture() + body) + "\n"


def transistor_step(run):
    run.ngspice("step", step_deck(run))
    data = post.read_wrdata(run.dir / "step.dat", post.COLUMNS["step"])
    _, vin, vout = post.step_samples(data, run.vdd)
    return post.fit_step(vin, vout, "transistor output")


# FIGURES

def parameter_lines(scales, counts, caps, otas, parameters):
    lines = [("unit_ff", scales["unit"] * 1e15), ("wire_scale", scales["wire"])]
    lines += [(f"units_{name.lower()}", counts[name]) for name in ("C1", "C4", "CA", "C2", "C6", "CB", "CO")]
    lines += [(f"{name.lower()}_ff", caps[name] * 1e15) for name in ("C1", "C4", "CA", "C2", "C6", "CB")]
    for cell in model.CELL_OTA:
        lines += [(f"{cell}_{part}_ff", caps[f"{cell}_{part}"] * 1e15) for part in ("virtual", "output", "sense")]
    for ota in model.OTAS:
        found = otas[ota]
        lines += [
            (f"gm_{ota}_us", found["gm"] * 1e6),
            (f"a0_{ota}_low_db", found["a0_low_db"]),
            (f"a0_{ota}_mid_db", found["a0_mid_db"]),
            (f"a0_{ota}_high_db", found["a0_high_db"]),
            (f"tail_{ota}_ua", found["tail"] * 1e6),
            (f"cin_{ota}_ff", found["input_cap"] * 1e15),
            (f"nf_{ota}", found["nf"]),
            (f"white_{ota}_nv", np.sqrt(found["white"]) * 1e9),
            (f"flicker_{ota}_1hz_nv", np.sqrt(found["flicker"]) * 1e9),
        ]
    for phase, found in model.settling(caps, otas).items():
        lines += [(f"beta_{phase}", found["beta"]), (f"load_{phase}_pf", found["load"] * 1e12),
                  (f"tau_{phase}_us", found["tau"] * 1e6)]
    lines += [(name + "_uv", parameters[name] * 1e6) for name in
              ("noise_c1", "noise_c4", "noise_c2", "noise_c6", "noise_hold")]
    return lines


def main():
    try:
        run = frozen.Run()
        seed = noise_seed()
        scales, otas = block_parameters(run)
        counts, caps = netlist_parameters(run, scales)
        parameters = model.model_parameters(caps, otas, run.temp + 273.15, seed, noise=True)
        fit, spectrum = model_runs(run, parameters)
        transistors = transistor_step(run)
    except (frozen.BenchError, MeasurementError, OSError, KeyError, ZeroDivisionError, np.linalg.LinAlgError) as error:
        frozen.fail(f"model bench incomplete: {error}")

    lines = parameter_lines(scales, counts, caps, otas, parameters)
    lines += [
        ("f3db_hz", fit["f3db_hz"]),
        ("dc_gain_db", fit["dc_gain_db"]),
        ("q", fit["q"]),
        ("thd_db", spectrum["thd_db"]),
        ("snr_db", spectrum["snr_db"]),
        ("thd_quiet_db", spectrum["thd_quiet_db"]),
        ("step_f3db_hz", transistors["f3db_hz"]),
        ("step_dc_gain_db", transistors["dc_gain_db"]),
        ("step_q", transistors["q"]),
        ("f3db_error_pct", 100 * abs(fit["f3db_hz"] - transistors["f3db_hz"]) / transistors["f3db_hz"]),
        ("cpu_s", cpu_seconds()),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
