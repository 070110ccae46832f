"""Differential and common-mode loop gain of each integrator in both phases."""

import numpy as np

import frozen

SWEEP = "dec 20 1 1g"


def injection_lines(cell, mode, kind):
    """alter lines that arm one injection; mode dm or cm, kind v or i."""
    path = f"xdut.x{cell}"
    phase = 180 if mode == "dm" else 0
    lines = []
    # every probe of both integrators is disarmed first
    for other in frozen.OUTPUTS:
        for source in ("vtp", "vtn", "itp", "itn"):
            lines.append(f"alter @{source[0]}.xdut.x{other}.{source}[acmag] = 0")
    armed = ("vtp", "vtn") if kind == "v" else ("itp", "itn")
    lines.append(f"alter @{armed[0][0]}.{path}.{armed[0]}[acmag] = 1")
    lines.append(f"alter @{armed[1][0]}.{path}.{armed[1]}[acmag] = 1")
    lines.append(f"alter @{armed[1][0]}.{path}.{armed[1]}[acphase] = {phase}")
    lines.append(f"alter @{armed[0][0]}.{path}.{armed[0]}[acphase] = 0")
    return lines


def loop_runs(cell):
    outp, outn = frozen.OUTPUTS[cell]
    path = f"xdut.x{cell}"
    lines = []
    for mode in ("dm", "cm"):
        for kind in ("v", "i"):
            tag = f"{cell}_{mode}_{kind}"
            lines += injection_lines(cell, mode, kind)
            lines.append(f"ac {SWEEP}")
            lines.append(f"let xp = v({path}.probe_xp)")
            lines.append(f"let xn = v({path}.probe_xn)")
            lines.append(f"let yp = v({outp})")
            lines.append(f"let yn = v({outn})")
            lines.append(f"let ip = i(v.{path}.vtp)")
            lines.append(f"let in = i(v.{path}.vtn)")
            lines.append(f"wrdata {tag}.dat xp xn yp yn ip in")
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
# injection. T = (Tv Ti - 1) / (Tv + Ti + 2) holds whatever the impedance on
# either side of the break, which a single injection at a gate cannot promise.
def loop_gain(run, cell, mode):
    sign = -1.0 if mode == "dm" else 1.0
    f, v = read_complex(run.dir / f"{cell}_{mode}_v.dat")
    _, c = read_complex(run.dir / f"{cell}_{mode}_i.dat")
    tv = -(v["xp"] + sign * v["xn"]) / (v["yp"] + sign * v["yn"])
    # current into the amplifier side, and into the network side, of the break
    ix = -(c["ip"] + sign * c["in"])
    iy = (1.0 + sign * sign) + (c["ip"] + sign * c["in"])
    ti = ix / iy
    return f, (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(f, t):
    """Phase margin at the first unity crossing above the peak of |T|.

    The phase is taken relative to the frequency where |T| peaks, which is
    where an integrator's loop is flat. A peak phase near 180 degrees means
    positive feedback."""
    mag = np.abs(t)
    peak = int(np.argmax(mag))
    if mag[peak] <= 1.0:
        raise frozen.BenchError(f"loop gain peaks at {mag[peak]:.3g}, never above 1")
    phase = np.unwrap(np.angle(t))
    phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
    if np.cos(phase[peak]) <= 0:
        raise frozen.BenchError(f"loop gain is {np.degrees(phase[peak]):.0f} degrees at its peak (positive feedback)")
    cross = np.nonzero((mag[peak:-1] > 1.0) & (mag[peak + 1:] <= 1.0))[0]
    if len(cross) == 0:
        raise frozen.BenchError("loop gain does not cross unity in the sweep")
    i = peak + cross[0]
    # interpolate in log frequency and log magnitude
    k = np.log(mag[i]) / (np.log(mag[i]) - np.log(mag[i + 1]))
    crossing = phase[i] + k * (phase[i + 1] - phase[i])
    fc = np.exp(np.log(f[i]) + k * (np.log(f[i + 1]) - np.log(f[i])))
    return 180.0 + np.degrees(crossing), fc, mag[peak]


def main():
    try:
        run = frozen.Run()
        values = frozen.reference(run)
        worst_op = 0.0
        failures = []
        for state in ("phi1", "phi2"):
            deck = frozen.frozen_deck(run, state, values, f"loop gain, frozen in {state}")
            deck += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
            deck += frozen.op_lines(run)
            for cell in frozen.OUTPUTS:
                deck += [line.replace(".dat", f"_{state}.dat") for line in loop_runs(cell)]
            deck += [".endc", ".end"]
            text = run.ngspice(f"loops_{state}", "\n".join(deck) + "\n")
            worst_op = max(worst_op, frozen.op_check(run, state, values, text))
            for cell in frozen.OUTPUTS:
                role = "integrate" if frozen.INTEGRATES[state] == cell else "hold"
                for mode in ("dm", "cm"):
                    for kind in ("v", "i"):
                        src = run.dir / f"{cell}_{mode}_{kind}_{state}.dat"
                        src.replace(run.dir / f"{cell}_{mode}_{kind}.dat")
                    f, t = loop_gain(run, cell, mode)
                    try:
                        pm, fc, t0 = phase_margin(f, t)
                    except frozen.BenchError as error:
                        failures.append(f"{cell} {role} {mode}: {error}")
                        continue
                    print(f"{cell}_{role}_{mode}_gain_db = {20 * np.log10(t0):.2f}")
                    print(f"{cell}_{role}_{mode}_crossover_khz = {fc / 1e3:.3f}")
                    print(f"{mode}_pm_deg = {pm:.2f}")
                    print(f"{cell}_{role}_{mode}_pm_deg = {pm:.2f}")
        print(f"op_error_mv = {worst_op * 1e3:.3f}")
        if failures:
            frozen.fail("; ".join(failures))
        if worst_op > frozen.OP_TOLERANCE:
            frozen.fail(f"frozen operating point {worst_op * 1e3:.2f} mV from the transient (limit 5 mV)")
        print(f"cpu_s = {run.cpu_seconds():.1f}")
    except frozen.BenchError as error:
        frozen.fail(str(error))


if __name__ == "__main__":
    main()
