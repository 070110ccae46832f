"""Output noise estimate: sampled branch noise shaped by H(z), plus OTA2 at the ADC instant.

ngspice has no periodic noise analysis, so this is an estimate and is printed
as one. Each switched branch puts (1 + 4 n_f / 3) kT/C per side on its
capacitor, and the differential output sees twice that times the sum of the
squared impulse response from the branch to VOUT. The noise on VOUT in the
hold phase (OTA2, and the switches and CMFB that load VOUT) is integrated by
.noise of the circuit frozen in PHI1 from fs/2 to 1 GHz, because the ADC
samples it wideband.

The hold term starts at fs/2 because below it the frozen circuit is no SC
loop: C6 is off the virtual ground in PHI1, so the gate-current noise of the
input pair integrates on CB as 1/f^2, which the running loop damps. Flicker
and gate-current noise inside 0 to fs/2 are not counted."""

import numpy as np

import frozen
from kutla import filter as loop
from kutla.measure import noise_total

BOLTZMANN = 1.380649e-23
BRANCHES = {"C1": "carray_c1", "C4": "carray_c4", "C2": "carray_c2", "C6": "carray_c6"}
ARRAYS = {"CA": "carray_ca", "CB": "carray_cb", **BRANCHES}
# the OTA that transfers each branch's charge
TRANSFER = {"C1": "int1", "C4": "int1", "C2": "int2", "C6": "int2"}


def unit_counts(run):
    counts = {}
    for name, cell in ARRAYS.items():
        lines = run.cells.get(cell)
        if lines is None:
            raise frozen.BenchError(f"{cell} not in the netlist")
        counts[name] = sum(1 for line in lines if line.split() and line.split()[-1].lower() == "cunit")
        if counts[name] == 0:
            raise frozen.BenchError(f"{cell} has no unit capacitor")
    return counts


def ota_devices(run, cell):
    """Input-pair and load devices of the OTA that an integrator instantiates."""
    _, words = frozen.ota_line(run.cells[cell])
    ota = words[-1].lower()
    lines = run.cells[ota]
    ports = lines[0].split()[2:]
    inputs, vssa = ports[:2], ports[-1]
    found = {"in": [], "load": []}
    for line in lines[1:]:
        part = line.split()
        if not part or part[0][0].lower() != "x" or len(part) < 6:
            continue
        model = part[5].lower()
        if not model.startswith("sg13_lv_"):
            continue
        gate, source = part[2:4]
        path = f"@n.xdut.x{cell}.xota.{part[0].lower()}.n{model}[gm]"
        if gate in inputs:
            found["in"].append(path)
        elif model.endswith("nmos") and source == vssa:
            found["load"].append(path)
    if not found["in"] or not found["load"]:
        raise frozen.BenchError(f"{ota}: input pair or loads not found")
    return found


def main():
    try:
        run = frozen.Run()
        counts = unit_counts(run)
        values = frozen.reference(run)
        devices = {cell: ota_devices(run, cell) for cell in frozen.OUTPUTS}

        # INT2 holds in PHI1, which is when the ADC samples
        deck = frozen.frozen_deck(run, "phi1", values, "output noise, frozen in phi1")
        deck += ["XCU unit_top 0 cunit", "VCU unit_top 0 dc 0 ac 0"]
        deck += [".control", "op"]
        deck += frozen.op_lines(run)
        for cell, found in devices.items():
            deck.append(f"let gm_in_{cell} = " + " + ".join(found["in"]))
            deck.append(f"let gm_load_{cell} = " + " + ".join(found["load"]))
            deck.append(f"print gm_in_{cell} gm_load_{cell}")
        deck += ["alter @vcu[acmag] = 1", "ac lin 1 1k 1k",
                 "let unit_cap = abs(imag(i(vcu))) / (2 * pi * 1k)", "print unit_cap",
                 "alter @vcu[acmag] = 0",
                 "alter @vsp[acmag] = 1", "noise v(voutp, voutn) vsp dec 20 16k 1g", "setplot noise2",
                 "let hold_v = onoise_total", "print hold_v", ".endc", ".end"]
        text = run.ngspice("noise_phi1", "\n".join(deck) + "\n")
        worst_op = frozen.op_check(run, "phi1", values, text)
        printed = frozen.printed(text)

        kt = BOLTZMANN * (run.temp + 273.15)
        unit = printed["unit_cap"]
        nf = {}
        for cell in frozen.OUTPUTS:
            nf[cell] = 1.0 + printed[f"gm_load_{cell}"] / printed[f"gm_in_{cell}"]
            print(f"nf_{cell} = {nf[cell]:.3f}")
            print(f"gm_in_{cell}_us = {printed[f'gm_in_{cell}'] / 2e-6:.3f}")
        print(f"unit_cap_ff = {unit * 1e15:.2f}")

        a1, a4 = counts["C1"] / counts["CA"], counts["C4"] / counts["CA"]
        a2, a6 = counts["C2"] / counts["CB"], counts["C6"] / counts["CB"]
        gains = loop.branch_noise_gains(a1, a2, a4, a6)
        terms = {}
        for branch in BRANCHES:
            cap = counts[branch] * unit
            per_side = (1 + 4 * nf[TRANSFER[branch]] / 3) * kt / cap
            terms[branch] = np.sqrt(2 * per_side * gains[branch]) * 1e6
            print(f"noise_{branch.lower()}_uvrms = {terms[branch]:.2f}")
        terms["hold"] = printed["hold_v"] * 1e6
        print(f"noise_hold_uvrms = {terms['hold']:.2f}")
        total = noise_total(list(terms.values()))
        print(f"op_error_mv = {worst_op * 1e3:.3f}")
        if worst_op > frozen.OP_TOLERANCE:
            frozen.fail(f"frozen operating point {worst_op * 1e3:.2f} mV from the transient (limit 5 mV)")
        print(f"noise_uvrms = {total:.2f}")
        print(f"cpu_s = {run.cpu_seconds():.1f}")
    except (frozen.BenchError, KeyError, ValueError, ZeroDivisionError) as error:
        frozen.fail(f"noise estimate incomplete: {error}")


if __name__ == "__main__":
    main()
