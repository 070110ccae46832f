"""Whole-filter circuits frozen in one state of the phases, for the loop and noise benches."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kutla import measure, netlist, post  # noqa: E402

BENCHES = ROOT / "benches"
PERIOD = 31.25e-6
CLOCK = PERIOD / 32
CLOCK_EDGE = 20e-9  # end of the bench clock's rising edges, where the phase generator takes them
PD_FALL = 20e-6
OP_TOLERANCE = 5e-3
STOP_LEAD = 0.3e-6
LOGIC = "build/logic/phasegen.vvp"
# Transients of the whole filter take the time step from the charge of the largest capacitors,
# not from the fF charges of the switch gates, as the whole-filter decks do.
TRANSIENT_OPTIONS = ".option method=gear reltol=1e-4 chgtol=1e-12"

INTEGRATORS = ("int1", "int2")
# output ports of each integrator, and the top-level nets they drive
OUTPUTS = {"int1": ("v1p", "v1n"), "int2": ("voutp", "voutn")}
TOP_OUTPUTS = {"int1": ("xdut.v1p", "xdut.v1n"), "int2": ("voutp", "voutn")}
CASCODE_BIAS = ("vbp_cas", "vbn_cas")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Phase levels of each frozen state, the phase line whose edge ends it (a fall, or a rise after a
# gap), and that edge in clocks after PHI1 rises. The ADC's sampler tracks VOUT in phi1, which
# holds SAMPLE (counts 2 to 11), and is off VOUT in every other state.
STATES = {
    "phi1": ({"phi1": 1, "phi1e": 1, "phi2": 0, "phi2e": 0}, "phi1e", 13),
    "phi1_late": ({"phi1": 1, "phi1e": 0, "phi2": 0, "phi2e": 0}, "phi1", 14),
    "gap1": ({"phi1": 0, "phi1e": 0, "phi2": 0, "phi2e": 0}, "phi2", 16),
    "phi2": ({"phi1": 0, "phi1e": 0, "phi2": 1, "phi2e": 1}, "phi2e", 29),
    "phi2_late": ({"phi1": 0, "phi1e": 0, "phi2": 1, "phi2e": 0}, "phi2", 30),
    "gap2": ({"phi1": 0, "phi1e": 0, "phi2": 0, "phi2e": 0}, "phi1", 32),
}
GAPS = ("gap1", "gap2")
TRACKING = "phi1"  # the state that holds SAMPLE
SAMPLE_LINE = "sample_in"
ADC_RESET_LINE = "adc_reset_in"
ADC_RESET_INPUTS = ("phi1e_logic", "clk_logic")  # logic inputs of the fixture's reset gates
TOP_PHASES = {"phi1": "xdut.p1", "phi1e": "xdut.p1e", "phi2": "xdut.p2", "phi2e": "xdut.p2e"}


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def role(state, cell):
    integrating = {"phi1": "int1", "phi1_late": "int1", "phi2": "int2", "phi2_late": "int2"}
    return "integrate" if integrating.get(state) == cell else "hold"


# ENVIRONMENT

class Run:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.pdk = Path(os.environ["PDK_ROOT"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"environment incomplete: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.subcircuits = netlist.read(self.netlist)
        self.cells = split_subcircuits(self.netlist.read_text())
        self.flat = {cell: netlist.flatten(self.subcircuits, cell) for cell in INTEGRATORS}
        self.top = top_subcircuit()
        self.write_spiceinit()

    def write_spiceinit(self):
        osdi = self.pdk / "ihp-sg13g2/libs.tech/ngspice/osdi"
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

    def cell_lines(self, edits=None):
        """Every subcircuit of the netlist, with the integrators flat and edited by edits(cell, flat)."""
        lines = []
        for name, cell in self.cells.items():
            if name in INTEGRATORS:
                lines += flat_subcircuit(self.flat[name], edits(name, self.flat[name]) if edits else {})
            else:
                lines += cell
        return lines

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


def adc_track_switches():
    """The sampler's track switches of the fixture: (name, output node, hold node, on-resistance), p side first."""
    lines = fixture()
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("s") or words[3].lower() != SAMPLE_LINE:
            continue
        pattern = rf"\.model\s+{re.escape(words[5])}\s+sw\s*\(([^)]*)\)"
        models = [re.search(pattern, text, re.I) for text in lines]
        models = [match for match in models if match]
        resistance = re.search(r"\bron\s*=\s*(\S+)", models[0].group(1), re.I) if len(models) == 1 else None
        if resistance is None:
            raise BenchError(f"fixture.inc gives no single ron for the model {words[5]} of {words[0]}")
        found.append((words[0], words[1].lower(), words[2].lower(), netlist.number(resistance.group(1))))
    outputs = [switch[1] for switch in found]
    if sorted(outputs) != sorted(TOP_OUTPUTS["int2"]):
        raise BenchError(f"fixture.inc switches {outputs} on {SAMPLE_LINE}, one on each of {TOP_OUTPUTS['int2']} needed")
    return sorted(found, key=lambda switch: TOP_OUTPUTS["int2"].index(switch[1]))


def statements(lines):
    """SPICE statements of lines, each with its continuation lines."""
    found = []
    for line in lines:
        if line.startswith("+") and found:
            found[-1].append(line)
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append([line])
    return found


def fixture_models():
    """The .model statements of phasegen.inc that the fixture's XSPICE instances name and do not define."""
    fixture_statements = statements(fixture())
    defined = {lines[0].split()[1].lower() for lines in fixture_statements if lines[0].lower().startswith(".model")}
    named = {" ".join(lines).split()[-1].lower() for lines in fixture_statements if lines[0].lower().startswith("a")}
    found = []
    for lines in statements((BENCHES / "phasegen.inc").read_text().splitlines()):
        words = lines[0].split()
        if words[0].lower() == ".model" and words[1].lower() in named - defined:
            found += lines
            defined.add(words[1].lower())
    if named - defined:
        raise BenchError(f"no model of {', '.join(sorted(named - defined))} in fixture.inc or phasegen.inc")
    return found


def clock_lines(run):
    """The bench clock, PD pad and co-simulated phase generator, with the built logic linked into the run."""
    return (BENCHES / "phasegen.inc").read_text().replace(f"$ROOT/{LOGIC}", link_logic(run)).splitlines()


# FLAT INTEGRATORS

def spice_net(net):
    """A net of a flattened cell as a node name: x1/n becomes x1_n, as the extraction names it."""
    return net.replace("/", "_")


def flat_subcircuit(flat, edits):
    """A flattened integrator as a subcircuit; edits maps a device path to its new nets, and
    the key 'extra' holds lines to add."""
    lines = [f".subckt {flat.cell} {' '.join(flat.ports)}"]
    for device in flat.devices:
        nets = edits.get(device.path, device.nets)
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        name = "_".join(device.path)
        lines.append(f"{name} {' '.join(spice_net(net) for net in nets)} {device.model} {params}".rstrip())
    lines += edits.get("extra", [])
    lines.append(f".ends {flat.cell}")
    return lines


def cascodes(flat, output):
    """The cascode devices whose channel ends on an output net: (device, index of that terminal)."""
    found = []
    for device in flat.devices:
        if device.model not in MOS or device.nets[1] not in CASCODE_BIAS:
            continue
        for index in (0, 2):
            if device.nets[index] == output:
                found.append((device, index))
    if len(found) < 2:
        raise BenchError(f"{flat.cell}: {len(found)} cascode devices end on {output}, at least 2 needed")
    return found


def switch_states(flat, levels):
    """Channel-connected groups of nets with every switch set by the phase levels.

    A switch is a MOS whose gate is a phase line. Every other MOS conducts, and
    capacitors and gates carry no DC."""
    line_level = {"rst": 0, "rstb": 1}
    for line, level in levels.items():
        line_level[line] = level
        line_level[line + "b"] = 1 - level
    parent = {net: net for net in flat.nets}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in flat.devices:
        if device.model not in MOS:
            continue
        drain, gate, source, _ = device.nets
        if gate in line_level:
            on = line_level[gate] if device.model.endswith("nmos") else 1 - line_level[gate]
            if not on:
                continue
        parent[root(drain)] = root(source)
    return root


def floating_nets(flat, levels):
    """One net of each group that no port reaches through a conducting channel."""
    root = switch_states(flat, levels)
    driven = {root(port) for port in flat.ports}
    groups = {}
    for net in sorted(flat.nets):
        if root(net) not in driven:
            groups.setdefault(root(net), []).append(net)
    return [min(nets, key=lambda net: (net.count("/"), len(net), net)) for nets in groups.values()]


# REFERENCE TRANSIENT

def first_phi1():
    """PHI1's first rise: the third bench clock edge after PD falls."""
    edges_before = np.floor((PD_FALL - CLOCK_EDGE) / CLOCK) + 1
    return CLOCK_EDGE + (edges_before + 2) * CLOCK


def reference(run, periods=3):
    """Node voltages at the end of every frozen state, periods after the first full period after RST, quiet input.

    The run stops STOP_LEAD before each state ends and writes every node voltage,
    which seeds the operating point of the frozen circuit and sets its DC servos."""
    start = first_phi1() + (3 + periods) * PERIOD
    ends = {state: start + clocks * CLOCK for state, (_, _, clocks) in STATES.items()}
    order = sorted(ends, key=ends.get)
    t_end = ends[order[-1]] + 0.5e-6
    nodes = {line: TOP_PHASES[line] for line in TOP_PHASES}
    for cell in INTEGRATORS:
        prefix = f"xdut.x{cell}."
        for net in ("inp", "inn", "cmfb"):
            nodes[f"{cell}_{net}"] = prefix + net
        nodes[f"{cell}_outp"], nodes[f"{cell}_outn"] = TOP_OUTPUTS[cell]

    deck = run.preamble("reference transient, quiet input", run.cell_lines())
    deck += [f".param pd_fall={PD_FALL}", *clock_lines(run), *fixture(), "VDDA vdda 0 pwl(0 0 5u {vdd})"]
    deck += ["VSP sigp 0 pwl(0 0 5u {vdd/2})", "VSN sign 0 pwl(0 0 5u {vdd/2})", TRANSIENT_OPTIONS]
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(f"v({node})" for node in nodes.values())]
    for index, state in enumerate(order):
        deck.append(f"stop when time > {ends[state] - STOP_LEAD:.6e}")
        deck.append(f"tran 50n {t_end:.6e} 0 200n" if index == 0 else "resume")
        deck += [f"wrnodev {state}.ic", "delete all"]
    deck += ["resume", "rusage all"]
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
    for state, (_, line, _) in STATES.items():
        edges = measure.crossings(data["time"], data[line], run.vdd / 2, rising=state in GAPS)
        edges = edges[edges > ends[state] - STOP_LEAD]
        if edges.size == 0 or not 0.05e-6 < edges[0] - (ends[state] - STOP_LEAD) < 0.6e-6:
            raise BenchError(f"{state} does not end just after the stop at {(ends[state] - STOP_LEAD) * 1e6:.3f} us; "
                             "the phase timing has moved")
        at = edges[0] - 10e-9
        values[state] = {name: float(np.interp(at, data["time"], data[name])) for name in nodes}
        values[state]["ic"] = node_voltages(run.dir / f"{state}.ic")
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


def node_voltages(path):
    """The written node voltages by node name."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line, re.I)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if sum(node.startswith("xdut.") for node in found) < 50:
        raise BenchError(f"{path.name} holds only {len(found)} node voltages of the filter")
    return found


# FROZEN CIRCUIT

def servo(index, node, target, reference=None):
    """A bench-only DC path that holds v(node), or v(node) - v(reference), at target.

    It integrates its error through 1e12 s, so it is exact at DC, open above a
    picohertz and noiseless."""
    held = f"v({node})" if reference is None else f"(v({node}) - {reference})"
    return [
        f"BSE{index} se{index} 0 v = {target:.9g} - {held}",
        f"RSE{index} se{index} sf{index} 1e12 noisy=0",
        f"CSE{index} sf{index} 0 1",
        f"GSE{index} 0 {node} sf{index} 0 1e-6",
    ]


def frozen_cells(run, state, values, vg_resistance=None, input_probe=False):
    """The netlist with both integrators flat, loop probes at their outputs and DC servos.

    The loop is broken where the cascodes meet each output, so CA, Cc, the
    switches and the wiring stay on the network side. Every node that only
    capacitors and open switches hold in this state gets a servo: the virtual
    grounds against their output, the CMFB node against the output common mode,
    every other floating plate at its voltage in the reference transient.
    vg_resistance, where given, adds a noiseless resistor from each virtual
    ground to its reference voltage, the mean resistance T/C of its switched
    branches, so that the input pair's gate current cannot integrate.
    input_probe puts a source VNQ in series with the gates on inn, for the
    input-referred noise of each OTA."""
    levels, _, _ = STATES[state]
    ic = values[state]["ic"]

    def edits(cell, flat):
        outp, outn = OUTPUTS[cell]
        top_p, top_n = (ic[node] for node in TOP_OUTPUTS[cell])
        changes = {}
        for output, probe in ((outp, "probe_xp"), (outn, "probe_xn")):
            for device, index in cascodes(flat, output):
                nets = list(changes.get(device.path, device.nets))
                nets[index] = probe
                changes[device.path] = nets
        extra = [
            f"VTP probe_xp {outp} dc 0 ac 0",
            f"VTN probe_xn {outn} dc 0 ac 0",
            f"ITP 0 {outp} dc 0 ac 0",
            f"ITN 0 {outn} dc 0 ac 0",
        ]
        for count, net in enumerate(floating_nets(flat, levels), start=1):
            node = spice_net(net)
            path = f"xdut.x{cell}.{node}"
            if path not in ic:
                raise BenchError(f"{state}: no reference voltage for {path}")
            if net == "inn":
                target, reference = ic[path] - top_p, f"v({outp})"
            elif net == "inp":
                target, reference = ic[path] - top_n, f"v({outn})"
            elif net == "cmfb":
                target, reference = ic[path] - 0.5 * (top_p + top_n), f"0.5 * (v({outp}) + v({outn}))"
            else:
                target, reference = ic[path], None
            extra += servo(count, node, target, reference)
        if vg_resistance:
            for index, net in enumerate(("inn", "inp"), start=1):
                extra += [f"VRQ{index} vgref{index} 0 {ic[f'xdut.x{cell}.{net}']:.9g}",
                          f"RRQ{index} {net} vgref{index} {vg_resistance[cell]:.6g} noisy=0"]
        if input_probe:
            for device in flat.devices:
                if device.model in MOS and device.nets[1] == "inn":
                    nets = list(changes.get(device.path, device.nets))
                    nets[1] = "probe_gn"
                    changes[device.path] = nets
            extra.append("VNQ inn probe_gn dc 0 ac 0")
        changes["extra"] = extra
        return changes

    return run.cell_lines(edits)


def sampler_lines(state):
    """The ADC's sampler as the phase generator leaves it in state: its reset open, and on VOUT in TRACKING.

    ngspice's voltage-controlled switch conducts in the operating point but is open in ac and
    noise whatever its control, so each track switch is held open and a noiseless resistor of its
    on-resistance stands in for it while the sampler tracks. The switch's own noise is the ADC's."""
    lines = [f"VF_sample {SAMPLE_LINE} 0 0",
             f"AFADC [0 0] [{' '.join(ADC_RESET_INPUTS)}] frozen_logic_low",
             ".model frozen_logic_low adc_bridge(in_low=0.1 in_high=0.1)"]
    if state == TRACKING:
        lines += [f"RF{name} {output} {plate} {resistance:.6g} noisy=0"
                  for name, output, plate, resistance in adc_track_switches()]
    return lines


def frozen_deck(run, state, values, title, vg_resistance=None, input_probe=False):
    levels, _, _ = STATES[state]
    phases = [f"VF_{line} {line}_in 0 {{{level}*vdd}}" for line, level in levels.items()]
    deck = run.preamble(title, frozen_cells(run, state, values, vg_resistance, input_probe))
    deck += fixture() + fixture_models() + phases + sampler_lines(state)
    deck += [f".nodeset v({node})={voltage:.9g}" for node, voltage in values[state]["ic"].items()
             if node.startswith("xdut.")]
    deck += ["VDDA vdda 0 {vdd}", "VFRST rst_in 0 0", "VFPD pd 0 0", "VSP sigp 0 {vdd/2}", "VSN sign 0 {vdd/2}"]
    return deck


def op_lines():
    lines = [f"let op_adc_reset = v({ADC_RESET_LINE})", "print op_adc_reset"]
    for cell in INTEGRATORS:
        outp, outn = TOP_OUTPUTS[cell]
        lines.append(f"let op_{cell}_incm = 0.5 * (v(xdut.x{cell}.inp) + v(xdut.x{cell}.inn))")
        lines.append(f"let op_{cell}_outcm = 0.5 * (v({outp}) + v({outn}))")
        lines.append(f"print op_{cell}_incm op_{cell}_outcm")
    return lines


def op_check(state, values, text):
    """Common modes of the frozen operating point against the transient; prints both and returns the worst error."""
    found = printed(text)
    if "op_adc_reset" not in found:
        raise BenchError(f"{state}: op_adc_reset not printed")
    if abs(found["op_adc_reset"]) > 0.01:
        raise BenchError(f"{state}: the ADC's reset control sits at {found['op_adc_reset']:.3f} V, not low")
    tran = values[state]
    worst = 0.0
    for cell in INTEGRATORS:
        for part in ("in", "out"):
            key = f"op_{cell}_{part}cm"
            if key not in found:
                raise BenchError(f"{state}: {key} not printed")
            ref = 0.5 * (tran[f"{cell}_{part}p"] + tran[f"{cell}_{part}n"])
            error = found[key] - ref
            print(f"{state}_{cell}_{part}cm_v = {found[key]:.5f}")
            print(f"{state}_{cell}_{part}cm_error_mv = {error * 1e3:.3f}")
            worst = max(worst, abs(error))
    return worst


def op_limit(worst):
    """Fails the bench where a frozen operating point strays from the transient by more than OP_TOLERANCE."""
    if worst > OP_TOLERANCE:
        fail(f"frozen operating point {worst * 1e3:.2f} mV from the transient (limit {OP_TOLERANCE * 1e3:g} mV)")


def printed(text):
    """Values that ngspice printed as 'name = number' lines of a log."""
    return {name.lower(): float(value) for name, value in
            re.findall(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)}
