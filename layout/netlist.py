import math
import re
from dataclasses import dataclass, field
from pathlib import Path

# KIT DEVICES
MOS_PINS = ("d", "g", "s", "b")
RES_PINS = ("plus", "minus", "body")
CAP_PINS = ("top", "bottom")
MODELS = {
    "sg13_lv_nmos": MOS_PINS,
    "sg13_lv_pmos": MOS_PINS,
    "sg13_hv_nmos": MOS_PINS,
    "rppd": RES_PINS,
    "rhigh": RES_PINS,
    "cap_cmim": CAP_PINS,
}
KINDS = {MOS_PINS: "mos", RES_PINS: "res", CAP_PINS: "cap"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(ValueError):
    pass


def spice_value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def nanometres(metres):
    return int(math.floor(metres * 1e9 + 0.5))


@dataclass(frozen=True)
class Device:
    name: str            # instance name without the leading X
    model: str
    pins: dict           # pin name to net
    w: float             # um, total over the fingers
    l: float             # um
    ng: int = 1
    m: int = 1
    bends: int = 0

    @property
    def kind(self):
        return KINDS[MODELS[self.model]]

    @property
    def cell(self):
        """Layout cell name shared by every device of this size; devices.tcl builds the same name."""
        size = f"{self.model}_w{round(self.w * 1000)}_l{round(self.l * 1000)}"
        return f"{size}_ng{self.ng}" if self.kind == "mos" else size


@dataclass(frozen=True)
class Instance:
    name: str            # instance name without the leading X
    cell: str            # an own subcircuit of the same netlist
    pins: dict           # port of the cell to net

    @property
    def nets(self):
        """Nets in the order of the cell's ports."""
        return list(self.pins.values())


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def nets(self):
        seen = dict.fromkeys(self.ports)
        for part in self.devices + self.instances:
            seen.update(dict.fromkeys(part.pins.values()))
        return list(seen)


def logical_lines(text):
    """Joins '+' continuations and drops comments, keeping the first line number of each statement."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def split_statement(number, line):
    """Name, positional tokens (nets, then the model or cell) and name=value tokens of an X line."""
    tokens = line.split()
    rest = tokens[1:]
    first = next((index for index, token in enumerate(rest) if "=" in token), len(rest))
    positional, assigned = rest[:first], rest[first:]
    if not positional or any(not re.fullmatch(r"[^=]+=[^=]+", token) for token in assigned):
        raise NetlistError(f"line {number}: cannot read '{line}'")
    return tokens[0], positional, assigned


def parse_instance(number, line, parent, cells):
    name, positional, assigned = split_statement(number, line)
    cell, nets = positional[-1], positional[:-1]
    ports = cells[cell.lower()]
    if assigned:
        raise NetlistError(f"line {number}: {name} sets {' '.join(assigned)} on the own cell {cell}, "
                           f"which takes no parameters")
    if cell.lower() == parent.lower():
        raise NetlistError(f"line {number}: {name} places {cell} inside itself")
    if len(nets) != len(ports):
        raise NetlistError(f"line {number}: {name} has {len(nets)} nets, {cell} needs {len(ports)} ({' '.join(ports)})")
    return Instance(name=name[1:], cell=cell, pins=dict(zip(ports, nets)))


def parse_device(number, line):
    name, positional, assigned = split_statement(number, line)
    model = positional[-1].lower()
    nets = positional[:-1]
    if model not in MODELS:
        raise NetlistError(f"line {number}: {name} uses model '{positional[-1]}', which is neither a kit device "
                           f"that the layout flow draws nor a .subckt of this netlist")
    pin_names = MODELS[model]
    if len(nets) != len(pin_names):
        raise NetlistError(f"line {number}: {name} has {len(nets)} nets, {model} needs {len(pin_names)} ({' '.join(pin_names)})")

    parameters = {}
    for token in assigned:
        key, value = token.split("=")
        parameters[key.lower()] = value
    for size in ("w", "l"):
        if size not in parameters:
            raise NetlistError(f"line {number}: {name} has no {size}")

    try:
        w = nanometres(spice_value(parameters["w"])) / 1000
        l = nanometres(spice_value(parameters["l"])) / 1000
        counts = {key: int(round(spice_value(parameters.get(key, "1")))) for key in ("ng", "m")}
        bends = int(round(spice_value(parameters.get("b", "0"))))
    except ValueError as error:
        raise NetlistError(f"line {number}: {name}: {error}") from None
    if w <= 0 or l <= 0 or counts["ng"] < 1 or counts["m"] < 1:
        raise NetlistError(f"line {number}: {name} has a size or count below the minimum")
    if bends:
        raise NetlistError(f"line {number}: {name} has b={bends}; only straight resistors (b=0) are drawn")

    return Device(name=name[1:], model=model, pins=dict(zip(pin_names, nets)), w=w, l=l,
                  ng=counts["ng"], m=counts["m"], bends=bends)


def subckt_header(number, line):
    tokens = line.split()
    if len(tokens) < 2:
        raise NetlistError(f"line {number}: .subckt without a name")
    return tokens[1], [token for token in tokens[2:] if "=" not in token]


def parse_netlist(text, cell=None):
    statements = logical_lines(text)

    # Own cells may be defined below their instances, as xschem writes the hierarchy.
    cells = {}
    for number, line in statements:
        if line.split()[0].lower() == ".subckt":
            name, ports = subckt_header(number, line)
            cells[name.lower()] = ports

    circuit = None
    finished = []
    for number, line in statements:
        word = line.split()[0].lower()
        if word == ".subckt":
            name, ports = subckt_header(number, line)
            circuit = Circuit(name=name, ports=ports)
        elif word == ".ends":
            if circuit is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            finished.append(circuit)
            circuit = None
        elif word.startswith("."):
            continue
        elif circuit is None:
            continue
        elif word.startswith("x"):
            model = split_statement(number, line)[1][-1].lower()
            if model not in MODELS and model in cells:
                circuit.instances.append(parse_instance(number, line, circuit.name, cells))
            else:
                circuit.devices.append(parse_device(number, line))
        else:
            raise NetlistError(f"line {number}: element '{line.split()[0]}' is not a kit subcircuit")

    if circuit is not None:
        raise NetlistError(f".subckt {circuit.name} has no .ends")
    chosen = [found for found in finished if cell is None or found.name == cell]
    if not chosen:
        raise NetlistError(f"no .subckt {cell}" if cell else "no .subckt in the netlist")
    if not chosen[0].devices and not chosen[0].instances:
        raise NetlistError(f".subckt {chosen[0].name} holds no devices")
    return chosen[0]


def read_netlist(path, cell=None):
    path = Path(path)
    try:
        return parse_netlist(path.read_text(), cell)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None
