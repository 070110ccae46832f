import re
from dataclasses import dataclass, field
from pathlib import Path

from kutla.measure import MeasurementError

UNIT_SIDE = 11.5e-6  # m, the cap_cmim unit
MIM_MODEL = "cap_cmim"
GLOBAL_NETS = {"0", "gnd"}
DEPTH_LIMIT = 32
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# Nodes ahead of the value or model, by element letter. What follows them is kept as the model.
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
               "e": 4, "g": 4, "m": 4, "q": 3, "j": 3, "s": 4, "w": 2}


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)  # (source, tokens)


@dataclass
class Device:
    path: tuple  # instance names from the flattened cell down, lower case
    model: str
    nets: list
    params: dict

    @property
    def name(self):
        """Instance path as ngspice names it below the cell's own instance (x-names joined by dots)."""
        return ".".join(self.path)


# READING

def _tokens(text, source):
    """Words of a line, with name = value joined and braces and quotes kept whole."""
    words, word, depth, quote = [], "", 0, False
    for char in text:
        if char == '"':
            quote = not quote
        elif not quote and char == "{":
            depth += 1
        elif not quote and char == "}":
            depth -= 1
            if depth < 0:
                raise MeasurementError(f"{source}: unbalanced braces")
        if char.isspace() and depth == 0 and not quote:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if depth or quote:
        raise MeasurementError(f"{source}: unbalanced braces or quotes")
    if word:
        words.append(word)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def _logical_lines(path, including=()):
    """Lines of a file with continuations joined, comments dropped and includes expanded."""
    path = Path(path)
    if path.resolve() in including:
        raise MeasurementError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        source = f"{path.name} line {number}"
        line = re.split(r";|\s\$|//", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"{source}: continuation with no line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((source, stripped))

    expanded = []
    for source, line in lines:
        words = line.split(maxsplit=1)
        if words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise MeasurementError(f"{source}: .include names no file")
            target = Path(words[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            expanded += _logical_lines(target, including + (path.resolve(),))
        else:
            expanded.append((source, line))
    return expanded


def read(*paths):
    """Subcircuits, by lower-case name, of netlist files and the files they include."""
    if not paths:
        raise MeasurementError("no netlist given")
    subcircuits = {}
    for path in paths:
        current = None
        control = False
        for source, line in _logical_lines(path):
            words = _tokens(line.lower(), source)
            keyword = words[0]
            if control:
                control = keyword != ".endc"
                continue
            if keyword == ".control":
                control = True
            elif keyword == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{source}: .subckt inside .subckt {current.name}")
                if len(words) < 2:
                    raise MeasurementError(f"{source}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                current = Subcircuit(words[1], ports)
            elif keyword == ".ends":
                if current is None:
                    raise MeasurementError(f"{source}: .ends without .subckt")
                if len(words) > 1 and words[1] != current.name:
                    raise MeasurementError(f"{source}: .ends {words[1]} closes .subckt {current.name}")
                _define(subcircuits, current, source)
                current = None
            elif keyword == ".end":
                break
            elif keyword.startswith("."):
                continue  # models, parameters, options and analyses hold no devices
            elif current is not None:
                current.lines.append((source, words))
        if current is not None:
            raise MeasurementError(f"{Path(path).name}: .subckt {current.name} has no .ends")
    return subcircuits


def _define(subcircuits, subcircuit, source):
    # The netlist of a whole filter defines a shared block once for each integrator that includes it.
    known = subcircuits.get(subcircuit.name)
    if known is None:
        subcircuits[subcircuit.name] = subcircuit
        return
    same = (known.ports == subcircuit.ports
            and [words for _, words in known.lines] == [words for _, words in subcircuit.lines])
    if not same:
        raise MeasurementError(f"{source}: .subckt {subcircuit.name} is defined twice, differently")


def number(text):
    """Value of a SPICE number with its scale suffix."""
    match = NUMBER.fullmatch(str(text).lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2)]


# FLATTENING

def _instance(source, words):
    """Nodes, model and parameters of an element line."""
    name = words[0]
    params = {}
    plain = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key] = value
        elif params:
            raise MeasurementError(f"{source}: {word} follows the parameters of {name}")
        else:
            plain.append(word)

    letter = name[0]
    if letter == "x":
        if len(plain) < 2:
            raise MeasurementError(f"{source}: {name} names no nodes or no subcircuit")
        return plain[:-1], plain[-1], params
    count = NODE_COUNTS.get(letter)
    if count is None or len(plain) < count:
        raise MeasurementError(f"{source}: {name} is no element that can be read")
    return plain[:count], " ".join(plain[count:]), params


@dataclass
class Flat:
    cell: str
    ports: list
    devices: list
    nets: set

    def net(self, name):
        """A net named at the cell's level, or inside a child as instance/net.

        A flat extraction names the net inside a child with '_' in place of '/'.
        """
        name = name.lower()
        candidates = {name, name.replace("/", "_")} & self.nets
        if len(candidates) != 1:
            found = "missing" if not candidates else "ambiguous"
            raise MeasurementError(f"{self.cell}: net {name} is {found}")
        return candidates.pop()

    def mim_units(self, top, bottom):
        """cap_cmim between two nets, in units of the 11.5 um square, counted in either orientation."""
        plates = {self.net(top), self.net(bottom)}
        units = 0.0
        for device in self.devices:
            if device.model != MIM_MODEL or set(device.nets[:2]) != plates or len(device.nets) != 2:
                continue
            try:
                area = number(device.params["w"]) * number(device.params["l"])
                copies = number(device.params.get("m", "1"))
            except KeyError as error:
                raise MeasurementError(f"{self.cell}: {device.name} has no {error.args[0]}") from None
            units += copies * area / UNIT_SIDE ** 2
        return round(units, 6)

    def mos(self, model, drain=None, gate=None, source=None, bulk=None):
        """Devices of a MOS model whose terminals (d g s b) sit on the given nets."""
        wanted = [None if net is None else self.net(net) for net in (drain, gate, source, bulk)]
        found = []
        for device in self.devices:
            if device.model != model.lower():
                continue
            if len(device.nets) != 4:
                raise MeasurementError(f"{self.cell}: {device.name} has {len(device.nets)} terminals, not 4")
            if all(net is None or net == terminal for net, terminal in zip(wanted, device.nets)):
                found.append(device)
        return found


def flatten(subcircuits, cell):
    """Leaf devices of cell through its hierarchy, with nets named at its level.

    An instance of a subcircuit that the netlist does not define is a device
    of the kit. Nets inside a child are named instance/net.
    """
    cell = cell.lower()
    if cell not in subcircuits:
        raise MeasurementError(f"subcircuit {cell} is not in the netlist")
    top = subcircuits[cell]
    devices = []
    _expand(subcircuits, top, {port: port for port in top.ports}, (), "", devices, [cell])
    if not devices:
        raise MeasurementError(f"subcircuit {cell} holds no devices")
    nets = {net for device in devices for net in device.nets} | set(top.ports)
    return Flat(cell, list(top.ports), devices, nets)


def _expand(subcircuits, subcircuit, mapping, path, prefix, devices, stack):
    if len(stack) > DEPTH_LIMIT:
        raise MeasurementError(f"subcircuits nest deeper than {DEPTH_LIMIT}: {' > '.join(stack[:4])} ...")

    def net(name):
        if name in mapping:
            return mapping[name]
        if name in GLOBAL_NETS:
            return name
        return prefix + name

    for source, words in subcircuit.lines:
        nodes, model, params = _instance(source, words)
        name = words[0]
        child = subcircuits.get(model) if name[0] == "x" else None
        if child is None:
            devices.append(Device(path + (name,), model, [net(node) for node in nodes], params))
            continue
        if model in stack:
            raise MeasurementError(f"{source}: subcircuit {model} instantiates itself")
        if len(nodes) != len(child.ports):
            raise MeasurementError(
                f"{source}: {name} connects {len(nodes)} nodes to {model}, which has {len(child.ports)} ports")
        inner = {port: net(node) for port, node in zip(child.ports, nodes)}
        _expand(subcircuits, child, inner, path + (name,), f"{prefix}{name}/", devices, stack + [model])


def mim_units(subcircuits, cell, top, bottom):
    """cap_cmim units between two nets of cell, through its hierarchy or as it is."""
    return flatten(subcircuits, cell).mim_units(top, bottom)


def mos_devices(subcircuits, cell, model, drain=None, gate=None, source=None, bulk=None):
    """MOS devices of cell on the given terminal nets. Each one's name is its ngspice path below cell."""
    return flatten(subcircuits, cell).mos(model, drain, gate, source, bulk)
