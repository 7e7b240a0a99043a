import dataclasses
import math
from collections import Counter
from dataclasses import dataclass, field

WELL_MODELS = {"sg13_lv_pmos"}


@dataclass
class Floorplan:
    rows: tuple                                 # (row, models) bottom to top
    groups: tuple                               # (rows, "centroid", "mirror", "string" or "pattern", device names)
    order: dict = field(default_factory=dict)   # row to the ungrouped devices it takes, left to right
    parts: dict = field(default_factory=dict)   # device to the number of equal parallel parts it is drawn as
    matched: tuple = ()                         # groups of matched net pairs, outermost first (see route())
    shield: str = None                          # supply that lines the matched groups


class Unit:
    def __init__(self, name, device, nets, mirrored=False, flipped=False):
        self.name = name
        self.device = device
        self.nets = nets
        self.mirrored = mirrored    # upside down, ends swapped
        self.flipped = flipped      # left to right


def drawn(device, parts):
    """The device as drawn: a device split into parts becomes that many more units of a narrower cell.
    Where its fingers share out evenly, each part takes its share and keeps the finger width."""
    count = parts.get(device.name, 1)
    if count == 1:
        return device
    width = round(device.w * 1000)
    if count < 1 or width % (5 * count):
        raise ValueError(f"{device.name}: width {width} nm does not split into {count} parts on the 5 nm grid")
    fingers = device.ng // count if device.ng % count == 0 else device.ng
    return dataclasses.replace(device, w=width // count / 1000, ng=fingers, m=device.m * count)


def units_of(device):
    if device.m == 1:
        return [Unit(device.name, device, dict(device.pins))]
    return [Unit(f"{device.name}.{index}", device, dict(device.pins)) for index in range(device.m)]


def centroid_grid(devices, rows):
    """Spreads the units of devices over a grid of the given rows, one list per row.

    Slots pair up point-symmetrically about the grid centre, innermost pairs first, and the
    largest size class takes the middle. In each class the odd unit of every device goes
    nearest the centre, and the other units follow in symmetric pairs, device by device.
    A device with an even count is thus centred exactly, one with an odd count lies off
    the centre by its odd unit's offset over its count."""
    count = sum(device.m for device in devices)
    if count % rows:
        raise ValueError(f"{count} units of {' '.join(device.name for device in devices)} do not fill {rows} rows")
    columns = count // rows
    middle = ((rows - 1) / 2, (columns - 1) / 2)

    # SLOT PAIRS
    pairs = []
    for row in range(rows):
        for column in range(columns):
            partner = (rows - 1 - row, columns - 1 - column)
            if (row, column) <= partner:
                pairs.append(sorted({(row, column), partner}))
    pairs.sort(key=lambda pair: (math.dist(pair[0], middle), pair[0]))

    # UNITS BY CLASS
    classes = {}
    for device in devices:
        classes.setdefault(device.cell, []).append(device)
    placed = []
    for members in sorted(classes.values(), key=lambda members: -members[0].w * sum(device.m for device in members)):
        left = {device.name: units_of(device) for device in members}
        placed += [[left[device.name].pop()] for device in members if device.m % 2]
        while any(left.values()):
            placed += [[left[device.name].pop(), left[device.name].pop()] for device in members if left[device.name]]

    # A single unit takes the innermost free slot, a pair the innermost free slot pair.
    grid = [[None] * columns for _ in range(rows)]
    for units in placed:
        free = [[slot for slot in pair if grid[slot[0]][slot[1]] is None] for pair in pairs]
        whole = [pair for pair in free if len(pair) == 2]
        slots = whole[0] if len(units) == 2 and whole else [slot for pair in free for slot in pair][:len(units)]
        for unit, (row, column) in zip(units, slots):
            grid[row][column] = unit
    return grid


def mirror_lines(lines):
    """Flips the units of the right half of each line, so that the two units of every slot pair
    in a line are mirror images and each has the same neighbours as its partner."""
    for line in lines:
        if len(line) % 2:
            raise ValueError(f"a mirror group needs an even number of units in each row, not {len(line)}")
        for unit in line[len(line) // 2:]:
            unit.flipped = True
    return lines


def pattern_names(names):
    """Device names of a pattern group, which gives one line of names per row."""
    return list(dict.fromkeys(name for line in names for name in line.split()))


def pattern_grid(devices, lines):
    """Units in the order that each line names them, a device's units taken in turn."""
    left = {device.name: units_of(device)[::-1] for device in devices}
    grid = []
    for line in lines:
        row = []
        for name in line.split():
            if not left[name]:
                raise ValueError(f"the pattern names {name} more often than it has units")
            row.append(left[name].pop())
        grid.append(row)
    unplaced = sorted(name for name, units in left.items() if units)
    if unplaced:
        raise ValueError(f"the pattern leaves units of {' '.join(unplaced)} out")
    return grid


def string_order(units):
    previous = None
    for unit in units:
        if previous is not None:
            facing = previous.nets["minus"] if not previous.mirrored else previous.nets["plus"]
            unit.mirrored = unit.nets["plus"] == facing
        previous = unit
    return units


def dummy(unit, supply):
    return Unit(f"dummy_{unit.name}", unit.device, {pin: supply for pin in unit.device.pins}, unit.mirrored, unit.flipped)


def body_supply(devices):
    bodies = Counter(device.pins["b" if device.kind == "mos" else "body"] for device in devices)
    return bodies.most_common(1)[0][0]


def plan_rows(circuit, floorplan):
    """Units of every row, left to right, and the supply nets."""
    rows = dict(floorplan.rows)
    by_name = {device.name: drawn(device, floorplan.parts) for device in circuit.devices}
    named = [name for names in floorplan.order.values() for name in names]
    for _, style, names in floorplan.groups:
        named += pattern_names(names) if style == "pattern" else list(names)
    missing = sorted((set(named) | set(floorplan.parts)) - set(by_name))
    if missing:
        raise ValueError(f"the floorplan names {' '.join(missing)}, which the netlist lacks")
    twice = sorted(name for name, count in Counter(named).items() if count > 1)
    if twice:
        raise ValueError(f"the floorplan places {' '.join(twice)} more than once")
    unknown = sorted(set(floorplan.order) - set(rows))
    if unknown:
        raise ValueError(f"the floorplan orders devices into rows {' '.join(unknown)}, which it lacks")

    plans = {row: [] for row in rows}
    for rows_of_group, style, names in floorplan.groups:
        devices = [by_name[name] for name in (pattern_names(names) if style == "pattern" else names)]
        wrong = [device.name for device in devices for row in rows_of_group if device.model not in rows[row]]
        if wrong:
            raise ValueError(f"{' '.join(sorted(set(wrong)))} cannot join the rows {' '.join(rows_of_group)}")
        if style in ("centroid", "mirror"):
            lines = centroid_grid(devices, len(rows_of_group))
            if style == "mirror":
                lines = mirror_lines(lines)
        elif style == "pattern":
            if len(names) != len(rows_of_group):
                raise ValueError(f"a pattern of {len(names)} lines cannot fill the rows {' '.join(rows_of_group)}")
            lines = pattern_grid(devices, names)
        else:
            lines = [string_order([unit for device in devices for unit in units_of(device)])]
        supply = body_supply(devices)
        for row, line in zip(rows_of_group, lines):
            plans[row] += [dummy(line[0], supply)] + line + [dummy(line[-1], supply)]

    # ORDERED DEVICES
    for row, names in floorplan.order.items():
        for name in names:
            if by_name[name].model not in rows[row]:
                raise ValueError(f"{name} cannot join the row {row}")
            plans[row] += units_of(by_name[name])

    # REMAINING DEVICES
    # They go to the first row that takes their model, PMOS last.
    for device in sorted(by_name.values(), key=lambda device: device.model in WELL_MODELS):
        if device.name in named:
            continue
        row = next((row for row, models in floorplan.rows if device.model in models), None)
        if row is None:
            raise ValueError(f"{device.name}: no row for model {device.model}")
        plans[row] += units_of(device)
    return plans, {body_supply([device]) for device in circuit.devices}
