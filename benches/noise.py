"""Output noise estimate at the ADC instant, the fall of SAMPLE.

ngspice has no periodic noise analysis, so this is an estimate and is printed
as one. It counts three kinds of terms:

- each switched branch (C1, C4, C2, C6) leaves (1 + 4 n_f / 3) kT/C per side
  on its capacitor, and the differential output sees twice that times the sum
  of the squared impulse response from the branch to VOUT. n_f of each OTA
  comes from the OTA bench deck (benches/ota_gain.sp), which this bench runs
  itself at its own corner and temperature;
- the wideband noise that the ADC's hold capacitors take from VOUT when
  SAMPLE falls, from .noise of the circuit frozen in that state (PHI1 and
  PHI1E high, so C6 and CMFB2's Cs load VOUT, and the sampler's track switch
  closed), from fs/2 to 1 GHz, which the ADC folds;
- each OTA's own noise inside the band, from its input-referred .noise
  density from 1 Hz to 16 kHz, shaped by the noise gain of its integrator and
  the response of the loop.

The kT/C of the ADC's own track switch belongs to the ADC, not to the filter,
so the frozen circuit closes the track with a noiseless resistor of the
switch's on-resistance and the estimate leaves it out.

In the frozen circuit each virtual ground carries a noiseless resistor of the
mean resistance T/C of its switched branches, so that the gate current of the
input pair sees the impedance of the running loop instead of integrating on
the integrating capacitor."""

import numpy as np

import frozen
from kutla import filter as design
from kutla import model
from kutla import noise as sampled
from kutla.measure import MeasurementError

STATE = frozen.TRACKING
BAND = (1.0, 16e3)
# The virtual-ground resistors only set the impedance that the input pair's gate current
# sees, and the deck that measures the unit at the corner is the one that needs them, so
# they take the nominal unit.
NOMINAL_UNIT = 200e-15
VG_BRANCHES = {"int1": ("C1", "C4"), "int2": ("C2", "C6")}
OTA_DECK = frozen.BENCHES / "ota_gain.sp"


def ota_deck(run):
    """benches/ota_gain.sp at the corner of this run, with its includes resolved and the bias cell of the netlist."""
    lines = OTA_DECK.read_text().splitlines()
    bias = run.cells.get("bias")
    if bias is None:
        raise frozen.BenchError("the netlist defines no bias subcircuit")
    deck = [lines[0], f".include {run.header}", *bias]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(OTA_DECK.parent / words[1]).resolve()}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def main():
    try:
        run = frozen.Run()
        counts = sampled.unit_counts(run.subcircuits)
        values = frozen.reference(run)
        resistance = {cell: frozen.PERIOD / (NOMINAL_UNIT * sum(counts[b] for b in branches))
                      for cell, branches in VG_BRANCHES.items()}

        deck = frozen.frozen_deck(run, STATE, values, "output noise at the ADC instant", resistance, input_probe=True)
        plates = ", ".join(plate for _, _, plate, _ in frozen.adc_track_switches())
        deck += ["XCU unit_top 0 cunit", "VCU unit_top 0 dc 0 ac 0"]
        deck += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
        deck += frozen.op_lines()
        deck += ["alter @vcu[acmag] = 1", "ac lin 1 1k 1k",
                 "let unit_cap = abs(imag(i(vcu))) / (2 * pi * 1k)", "print unit_cap",
                 "alter @vcu[acmag] = 0",
                 "alter @vsp[acmag] = 1", f"noise v({plates}) vsp dec 20 16k 1g", "setplot noise2",
                 "let hold_v = onoise_total", "print hold_v", "alter @vsp[acmag] = 0"]
        plot = 3
        for cell in frozen.INTEGRATORS:
            outp, outn = frozen.TOP_OUTPUTS[cell]
            source = f"v.xdut.x{cell}.vnq"
            deck += [f"alter @{source}[acmag] = 1",
                     f"noise v({outp}, {outn}) {source} dec 20 {BAND[0]:g} {BAND[1]:g}",
                     f"setplot noise{plot}", f"wrdata {cell}_inband.dat inoise_spectrum",
                     f"alter @{source}[acmag] = 0"]
            plot += 2
        deck += [".endc", ".end"]
        text = run.ngspice("noise", "\n".join(deck) + "\n")
        worst_op = frozen.op_check(STATE, values, text)
        printed = frozen.printed(text)

        otas = model.ota_bench_noise(run.ngspice("ota_gain", ota_deck(run)), run.dir)
        nf = {}
        for cell, ota in model.CELL_OTA.items():
            nf[cell] = otas[ota]["nf"]
            print(f"nf_{cell} = {nf[cell]:.3f}")
            print(f"ota_gm_{cell}_us = {otas[ota]['gm'] * 1e6:.3f}")
            print(f"ota_white_{cell}_nv = {np.sqrt(otas[ota]['white']) * 1e9:.2f}")
        unit = printed["unit_cap"]
        print(f"unit_cap_ff = {unit * 1e15:.2f}")

        terms = sampled.branch_terms(counts, unit, nf, run.temp)
        terms["hold"] = printed["hold_v"] * 1e6
        for cell in frozen.INTEGRATORS:
            f, density = sampled.read_spectrum(run.dir / f"{cell}_inband.dat", least=20)
            gain = design.ota_noise_gain(f, counts, cell)
            print(f"{cell}_density_1hz_nv = {np.interp(1.0, f, density) * 1e9:.1f}")
            print(f"{cell}_density_16khz_nv = {density[-1] * 1e9:.2f}")
            terms[f"{cell}_inband"] = sampled.inband_term(f, density, gain)
        for name, term in terms.items():
            print(f"noise_{name.lower()}_uvrms = {term:.2f}")
        total = sampled.total(terms)
        print(f"op_error_mv = {worst_op * 1e3:.3f}")
        frozen.op_limit(worst_op)
        print(f"noise_uvrms = {total:.2f}")
        print(f"cpu_s = {run.cpu_seconds():.1f}")
    except (frozen.BenchError, MeasurementError, KeyError, ValueError, ZeroDivisionError) as error:
        frozen.fail(f"noise estimate incomplete: {error}")


if __name__ == "__main__":
    main()
