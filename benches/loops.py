"""Differential and common-mode loop gain of each integrator in every frozen state of the phases."""

import numpy as np

import frozen
from kutla import loops as loop
from kutla.measure import MeasurementError

SWEEP = "dec 20 1 1g"


def injection_lines(cell, mode, kind):
    """alter lines that arm one injection; mode dm or cm, kind v or i."""
    path = f"xdut.x{cell}"
    phase = 180 if mode == "dm" else 0
    lines = []
    # every probe of both integrators is disarmed first
    for other in frozen.INTEGRATORS:
        for source in ("vtp", "vtn", "itp", "itn"):
            lines.append(f"alter @{source[0]}.xdut.x{other}.{source}[acmag] = 0")
    armed = ("vtp", "vtn") if kind == "v" else ("itp", "itn")
    lines.append(f"alter @{armed[0][0]}.{path}.{armed[0]}[acmag] = 1")
    lines.append(f"alter @{armed[1][0]}.{path}.{armed[1]}[acmag] = 1")
    lines.append(f"alter @{armed[1][0]}.{path}.{armed[1]}[acphase] = {phase}")
    lines.append(f"alter @{armed[0][0]}.{path}.{armed[0]}[acphase] = 0")
    return lines


def loop_runs(cell, state):
    outp, outn = frozen.TOP_OUTPUTS[cell]
    path = f"xdut.x{cell}"
    lines = []
    for mode in ("dm", "cm"):
        for kind in ("v", "i"):
            lines += injection_lines(cell, mode, kind)
            lines.append(f"ac {SWEEP}")
            lines.append(f"let xp = v({path}.probe_xp)")
            lines.append(f"let xn = v({path}.probe_xn)")
            lines.append(f"let yp = v({outp})")
            lines.append(f"let yn = v({outn})")
            lines.append(f"let ip = i(v.{path}.vtp)")
            lines.append(f"let in = i(v.{path}.vtn)")
            lines.append(f"wrdata {cell}_{state}_{mode}_{kind}.dat xp xn yp yn ip in")
    return lines


def read_complex(path):
    """wrdata of complex vectors: frequency, then real and imaginary of each."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle)
    columns = {}
    # with wr_singlescale, a complex vector takes two columns after the scale
    data = rows[:, 1:]
    # each complex vector is named twice in the header
    vectors = list(dict.fromkeys(name for name in names if name != "frequency"))
    if data.shape[1] != 2 * len(vectors):
        raise frozen.BenchError(f"{path}: {data.shape[1]} columns for {len(vectors)} complex vectors")
    for index, name in enumerate(vectors):
        columns[name] = data[:, 2 * index] + 1j * data[:, 2 * index + 1]
    return rows[:, 0].real, columns


# The loop is broken at the OTA output by a series voltage and a shunt current
# injection. Their combination holds whatever the impedance on either side of
# the break, which a single injection at a gate cannot promise.
def loop_gain(run, cell, state, mode):
    f, v = read_complex(run.dir / f"{cell}_{state}_{mode}_v.dat")
    _, c = read_complex(run.dir / f"{cell}_{state}_{mode}_i.dat")
    return f, loop.loop_gain(v, c, mode)


def main():
    try:
        run = frozen.Run()
        values = frozen.reference(run)
        worst_op = 0.0
        failures = []
        for state in frozen.STATES:
            deck = frozen.frozen_deck(run, state, values, f"loop gain, frozen in {state}")
            deck += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
            deck += frozen.op_lines()
            for cell in frozen.INTEGRATORS:
                deck += loop_runs(cell, state)
            deck += [".endc", ".end"]
            text = run.ngspice(f"loops_{state}", "\n".join(deck) + "\n")
            worst_op = max(worst_op, frozen.op_check(state, values, text))
            for cell in frozen.INTEGRATORS:
                role = frozen.role(state, cell)
                for mode in ("dm", "cm"):
                    f, t = loop_gain(run, cell, state, mode)
                    try:
                        pm, fc, t0 = loop.phase_margin(f, t)
                    except MeasurementError as error:
                        failures.append(f"{cell} in {state} ({role}) {mode}: {error}")
                        continue
                    print(f"{cell}_{state}_{mode}_gain_db = {20 * np.log10(t0):.2f}")
                    print(f"{cell}_{state}_{mode}_crossover_khz = {fc / 1e3:.3f}")
                    print(f"{cell}_{state}_{mode}_pm_deg = {pm:.2f}")
                    print(f"{mode}_pm_deg = {pm:.2f}")
        print(f"op_error_mv = {worst_op * 1e3:.3f}")
        if failures:
            frozen.fail("; ".join(failures))
        frozen.op_limit(worst_op)
        print(f"cpu_s = {run.cpu_seconds():.1f}")
    except (frozen.BenchError, MeasurementError) as error:
        frozen.fail(str(error))


if __name__ == "__main__":
    main()
