"""Whole-filter circuits frozen in one phase, for the loop and noise benches."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kutla import measure, post  # noqa: E402
BENCHES = ROOT / "benches"
PERIOD = 31.25e-6
CLOCK = PERIOD / 32
OP_TOLERANCE = 5e-3
LOGIC = "build/logic/phasegen.vvp"

# output and cmfb nets of each integrator, as the top names them
OUTPUTS = {"int1": ("xdut.v1p", "xdut.v1n"), "int2": ("voutp", "voutn")}
STATES = {
    "phi1": {"phi1_in": 1, "phi1e_in": 1, "phi2_in": 0, "phi2e_in": 0},
    "phi2": {"phi1_in": 0, "phi1e_in": 0, "phi2_in": 1, "phi2e_in": 1},
}
# the integrator that integrates in each frozen phase; the other holds
INTEGRATES = {"phi1": "int1", "phi2": "int2"}


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# ENVIRONMENT

class Run:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.cells = split_subcircuits(self.netlist.read_text())
        self.top = top_subcircuit()
        self.write_spiceinit()

    def write_spiceinit(self):
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        (self.dir / ".spiceinit").write_text("\n".join(lines) + "\n")

    def ngspice(self, name, text):
        deck = self.dir / f"{name}.sp"
        deck.write_text(text)
        log = self.dir / f"{name}.log"
        with open(log, "w") as out:
            code = subprocess.call(["ngspice", "-b", deck.name], cwd=self.dir, stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if re.match(r"\s*(error|fatal)", line, re.I) or "unable to open" in line.lower()]
        if code != 0 or bad:
            raise BenchError(f"ngspice failed on {name} (code {code}): {bad[:3]}; see {log}")
        return text

    @staticmethod
    def cpu_seconds():
        """CPU time of every ngspice run of this bench so far."""
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def preamble(self, title, cells):
        return [title, f".include {self.header}", *cells, *self.top]


def split_subcircuits(text):
    """Subcircuit name -> its lines, .subckt to .ends."""
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = []
        if current is not None:
            cells[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return cells


def top_subcircuit():
    lines = (ROOT / "spice/kutla_biquad.spice").read_text().splitlines()
    return [line for line in lines if not line.lower().startswith(".include")]


def fixture():
    return (BENCHES / "fixture.inc").read_text().splitlines()


def ota_line(lines):
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == "xota":
            return index, words
    raise BenchError("no XOTA instance in an integrator")


# REFERENCE TRANSIENT

def reference(run):
    """Node voltages at the end of PHI1 and of PHI2, four periods after RST, quiet input.

    The run stops 0.3 us before each phase ends and writes every node voltage,
    which later seeds the operating point of the frozen circuit. Without that
    seed the operating point of the bias cell fails and ngspice falls back to
    a transient operating point far from the running one."""
    pd_fall = 2e-6
    # the first PHI1 rises two synchroniser clocks and one count after PD falls
    first_rise = 4.011e-6
    ends = {"phi1": first_rise + 4 * PERIOD + 14 * CLOCK, "phi2": first_rise + 4 * PERIOD + 30 * CLOCK}
    stops = {state: end - 0.3e-6 for state, end in ends.items()}
    t_end = ends["phi2"] + 0.5e-6
    nodes = {"phi1": "xdut.p1", "phi2": "xdut.p2"}
    for cell, (outp, outn) in OUTPUTS.items():
        _, words = ota_line(run.cells[cell])
        prefix = f"xdut.x{cell}."
        nodes[f"{cell}_inp"] = prefix + words[1]
        nodes[f"{cell}_inn"] = prefix + words[2]
        nodes[f"{cell}_outp"] = outp
        nodes[f"{cell}_outn"] = outn
        nodes[f"{cell}_cmfb"] = prefix + words[5]
    clock = (BENCHES / "phasegen.inc").read_text().replace(f"$ROOT/{LOGIC}", link_logic(run)).splitlines()
    deck = run.preamble("reference transient, quiet input", [f".include {run.netlist}"])
    deck += [f".param pd_fall={pd_fall}", *clock, *fixture(), "VDDA vdda 0 {vdd}"]
    deck += ["VSP sigp 0 {vdd/2}", "VSN sign 0 {vdd/2}", ".option method=gear reltol=1e-4"]
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(f"v({node})" for node in nodes.values()),
             f"stop when time > {stops['phi1']:.6e}",
             f"tran 50n {t_end:.6e} 0 200n",
             "wrnodev phi1.ic", "delete all", f"stop when time > {stops['phi2']:.6e}", "resume",
             "wrnodev phi2.ic", "delete all", "resume"]
    deck += [f"let {name} = v({node})" for name, node in nodes.items()]
    deck += ["wrdata reference.dat " + " ".join(nodes), ".endc", ".end"]
    run.ngspice("reference", "\n".join(deck) + "\n")
    try:
        data = post.read_wrdata(run.dir / "reference.dat", ("time", *nodes))
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from None
    if data["time"][-1] < 0.999 * t_end:
        raise BenchError(f"reference transient ended at {data['time'][-1] * 1e6:.2f} us of {t_end * 1e6:.2f} us")
    values = {}
    for state in ("phi1", "phi2"):
        edge = last_falling_edge(data["time"], data[state], run.vdd / 2)
        if not 0.05e-6 < edge - stops[state] < 0.6e-6:
            raise BenchError(f"{state} ends at {edge * 1e6:.3f} us, not just after the stop at "
                             f"{stops[state] * 1e6:.3f} us; the phase timing has moved")
        at = edge - 10e-9
        values[state] = {name: float(np.interp(at, data["time"], data[name])) for name in nodes}
        values[state]["nodeset"] = nodesets(run.dir / f"{state}.ic")
    return values


def link_logic(run):
    """The built phase generator, linked into the run folder under a relative name.

    ngspice lowercases the netlist, sim_args included, so an absolute path with
    capitals (a mktemp folder) would not open."""
    built = ROOT / LOGIC
    if not built.is_file():
        raise BenchError(f"{built} is missing; build it with make logic")
    link = run.dir / "phasegen.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(built)
    return "./phasegen.vvp"


def nodesets(path):
    """The written node voltages of the DUT, as .nodeset lines."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.ic\s+v\((xdut\.[^)]+)\)\s*=\s*(\S+)", line, re.I)
        if match:
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if len(lines) < 50:
        raise BenchError(f"{path.name} holds only {len(lines)} node voltages of the filter")
    return lines


def last_falling_edge(time, wave, threshold):
    edges = measure.crossings(time, wave, threshold, rising=False)
    if edges.size == 0:
        raise BenchError("no falling edge of the phase in the reference transient")
    return edges[-1]


# FROZEN CIRCUIT

def frozen_cells(run):
    """Integrator subcircuits with loop probes and the bench-only DC servos.

    Every node that only capacitors hold in the frozen phase (the OTA inputs and
    the CMFB node) gets a servo that holds its capacitor at the voltage of the
    reference transient. Each servo integrates its error through 1e12 s, so it
    is exact at DC and open above a picohertz, and it adds no noise. Plain
    resistors of 1 TOhm left the operating point to the switches' leakage:
    Newton failed, and at 1 GOhm the CMFB node still sat 14 mV off."""
    lines = []
    for name, cell in run.cells.items():
        if name not in OUTPUTS:
            lines += cell
            continue
        index, words = ota_line(cell)
        inp, inn, outp, outn, cmfb = words[1:6]
        words = list(words)
        words[3], words[4] = "probe_xp", "probe_xn"
        body = list(cell)
        body[index] = " ".join(words)
        extra = [
            f"VTP probe_xp {outp} dc 0 ac 0",
            f"VTN probe_xn {outn} dc 0 ac 0",
            f"ITP 0 {outp} dc 0 ac 0",
            f"ITN 0 {outn} dc 0 ac 0",
        ]
        # the CMFB node is held against the output common mode, so no two servos act on one freedom
        held = [(inn, f"v({outp})", "k1"), (inp, f"v({outn})", "k2"),
                (cmfb, f"0.5 * (v({outp}) + v({outn}))", "k3")]
        for index, (node, plate, key) in enumerate(held, start=1):
            extra += [
                f"BSE{index} se{index} 0 v = {{{name}_{key}}} - (v({node}) - {plate})",
                f"RSE{index} se{index} sf{index} 1e12 noisy=0",
                f"CSE{index} sf{index} 0 1",
                f"GSE{index} 0 {node} sf{index} 0 1e-6",
            ]
        lines += body[:-1] + extra + body[-1:]
    return lines


def frozen_deck(run, state, values, title):
    v = values[state]
    params = []
    for cell in OUTPUTS:
        params.append(f".param {cell}_k1={v[cell + '_inn'] - v[cell + '_outp']:.9g}")
        params.append(f".param {cell}_k2={v[cell + '_inp'] - v[cell + '_outn']:.9g}")
        outcm = 0.5 * (v[cell + '_outp'] + v[cell + '_outn'])
        params.append(f".param {cell}_k3={v[cell + '_cmfb'] - outcm:.9g}")
    phases = [f"VF_{node} {node} 0 {{{level}*vdd}}" for node, level in STATES[state].items()]
    deck = run.preamble(title, frozen_cells(run))
    deck += params + fixture() + phases + values[state]["nodeset"]
    deck += ["VDDA vdda 0 {vdd}", "VFRST rst_in 0 0", "VFPD pd 0 0", "VSP sigp 0 {vdd/2}", "VSN sign 0 {vdd/2}"]
    return deck


def op_check(run, state, values, text):
    """Common modes of the frozen operating point against the transient."""
    found = printed(text)
    worst = 0.0
    for cell in OUTPUTS:
        for part in ("in", "out"):
            key = f"op_{cell}_{part}cm"
            if key not in found:
                raise BenchError(f"{state}: {key} not printed")
            tran = values[state]
            if part == "in":
                ref = 0.5 * (tran[f"{cell}_inp"] + tran[f"{cell}_inn"])
            else:
                ref = 0.5 * (tran[f"{cell}_outp"] + tran[f"{cell}_outn"])
            error = found[key] - ref
            print(f"{state}_{cell}_{part}cm_v = {found[key]:.5f}")
            print(f"{state}_{cell}_{part}cm_error_mv = {error * 1e3:.3f}")
            worst = max(worst, abs(error))
    return worst


def printed(text):
    """Values that ngspice printed as 'name = number' lines of a log."""
    return {name.lower(): float(value) for name, value in
            re.findall(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)}


def op_lines(run):
    lines = []
    for cell, (outp, outn) in OUTPUTS.items():
        _, words = ota_line(run.cells[cell])
        prefix = f"xdut.x{cell}."
        lines.append(f"let op_{cell}_incm = 0.5 * (v({prefix}{words[1]}) + v({prefix}{words[2]}))")
        lines.append(f"let op_{cell}_outcm = 0.5 * (v({outp}) + v({outn}))")
        lines.append(f"print op_{cell}_incm op_{cell}_outcm")
    return lines
