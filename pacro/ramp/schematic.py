"""xschem schematics and symbols of our cells, and the netlists that xschem writes from them."""

import fcntl
import functools
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from pacro import kit
from pacro.ramp.circuit import Device

COMMAND = "pacro size designs/ramp12/design.toml"
TEMPLATES = Path(__file__).resolve().parents[2] / "templates" / "xschem"
HOME = Path("build/xschem/home")
XSCHEM = "xschem"

# kit symbol, its pin for each pin of the Device, and the letter that starts the instance name
KIT_SYMBOLS = {
    "nmos": ("sg13g2_pr/sg13_lv_nmos.sym", {"d": "D", "g": "G", "s": "S", "b": "B"}, "M"),
    "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", {"d": "D", "g": "G", "s": "S", "b": "B"}, "M"),
    "cmim": ("sg13g2_pr/cap_cmim.sym", {"plus": "c0", "minus": "c1"}, "C"),
    "dantenna": ("sg13g2_pr/dantenna.sym", {"anode": "d0", "cathode": "d1"}, "D"),
    "dpantenna": ("sg13g2_pr/dpantenna.sym", {"anode": "d0", "cathode": "d1"}, "D"),
}
# the kit's diode symbols write no m
PARAMETERS = {"nmos": ("w", "l", "ng", "m"), "pmos": ("w", "l", "ng", "m"), "cmim": ("w", "l", "m"),
              "dantenna": ("w", "l"), "dpantenna": ("w", "l")}

COLUMN = 400
ROW_GAP = 160
PORT_PITCH = 40
SYMBOL_HALF_WIDTH = 60
PIN_PITCH = 20

NAME = re.compile(r"^[A-Za-z0-9_]+$")
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$")
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}

# xschem exits 0 after most of these
LOG_FAILURES = re.compile(r"\berror\b|not found|is missing|can ?not|can't|couldn't", re.IGNORECASE)


class SchematicError(RuntimeError):
    pass


@dataclass
class Element:
    symbol: str
    x: float
    y: float
    attributes: str
    rotation: int = 0
    flip: int = 0


@dataclass
class Block:
    name: str
    ports: list
    start: int
    lines: list = field(default_factory=list)


def number(value):
    return f"{value:.12g}"


def braced(text):
    return "{" + str(text) + "}"


def templates(folder=TEMPLATES):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters["number"] = number
    environment.filters["braced"] = braced
    return environment


def render(template, **values):
    try:
        return templates().get_template(template).render(**values)
    except jinja2.TemplateNotFound:
        raise SchematicError(f"template {TEMPLATES / template} is missing") from None


def kit_symbol_folder():
    return kit.kit_folder() / "libs.tech" / "xschem"


@functools.cache
def kit_pins(kind):
    """Pins of a kit symbol in its own order, each as (name, x, y) at the centre of its pin box."""
    symbol, names, _ = KIT_SYMBOLS[kind]
    path = kit_symbol_folder() / symbol
    if not path.is_file():
        raise SchematicError(f"kit symbol {path} is missing")
    pins = []
    for line in path.read_text().splitlines():
        match = PIN_BOX.match(line)
        if match:
            attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
            if "name" not in attributes:
                raise SchematicError(f"pin box without a name in {path}: {line}")
            left, top, right, bottom = (float(match.group(index)) for index in range(1, 5))
            pins.append((attributes["name"], (left + right) / 2, (top + bottom) / 2))

    # the kit symbol's pin order is the netlist order, so it must be the Device's
    if [pin[0] for pin in pins] != list(names.values()):
        raise SchematicError(f"kit symbol {path} has pins {[pin[0] for pin in pins]}, "
                             f"not {list(names.values())}")
    return pins


def netlist_name(item):
    """Instance name that xschem writes for a Device or an Instance."""
    if isinstance(item, Device):
        return "X" + KIT_SYMBOLS[item.kind][2] + item.name
    return "X" + item.name


# input checks
def check_names(cell, library):
    for label, text in [("cell", cell.name), *(("port", port) for port in cell.ports),
                        *(("net", net) for net in cell.nets()), *(("instance", name) for name in cell.names())]:
        if not NAME.match(str(text)):
            raise SchematicError(f"{cell.name}: {label} name {text!r} must hold letters, digits and _ only")
    if len(set(cell.ports)) != len(cell.ports):
        raise SchematicError(f"{cell.name}: a port is listed twice in {cell.ports}")
    spice_names = [netlist_name(item).lower() for item in cell.devices + cell.instances]
    if len(set(spice_names)) != len(spice_names):
        raise SchematicError(f"{cell.name}: two instances share one netlist name in {spice_names}")

    for instance in cell.instances:
        if instance.cell not in library:
            raise SchematicError(f"{cell.name}: instance {instance.name} refers to cell {instance.cell}, "
                                 f"which is not among the cells written")
        ports = library[instance.cell].ports
        if list(instance.pins) != list(ports):
            raise SchematicError(f"{cell.name}: instance {instance.name} has pins {list(instance.pins)}, "
                                 f"not the ports {list(ports)} of {instance.cell}")


# drawing
def symbol_pins(cell):
    """Pins of the cell's own symbol, first half of the ports on the left, the rest on the right."""
    left = (len(cell.ports) + 1) // 2
    pins = []
    for index, port in enumerate(cell.ports):
        side = -1 if index < left else 1
        row = index if index < left else index - left
        pins.append({
            "name": port,
            "x": side * (SYMBOL_HALF_WIDTH + PIN_PITCH),
            "y": row * PIN_PITCH,
            "edge": side * SYMBOL_HALF_WIDTH,
            "text": side * (SYMBOL_HALF_WIDTH - 5),
            "flip": 0 if side < 0 else 1,
        })
    return pins


def symbol_extent(cell):
    rows = (len(cell.ports) + 1) // 2
    return -PIN_PITCH, rows * PIN_PITCH


def symbol(cell, command=COMMAND):
    top, bottom = symbol_extent(cell)
    return render("symbol.sym.j2", command=command, half=SYMBOL_HALF_WIDTH, top=top, bottom=bottom,
                  pins=symbol_pins(cell))


def device_element(device):
    symbol_path, names, letter = KIT_SYMBOLS[device.kind]
    attributes = [f"name={letter}{device.name}", f"w={number(device.w)}u", f"l={number(device.l)}u"]
    if "ng" in PARAMETERS[device.kind]:
        attributes.append(f"ng={device.ng}")
    if "m" in PARAMETERS[device.kind]:
        attributes.append("m=1")
    attributes += [f"model={device.model}", "spiceprefix=X"]
    pins = [(name, x, y, net) for (name, x, y), net in zip(kit_pins(device.kind), device.pins.values())]
    return symbol_path, " ".join(attributes), pins, 60


def instance_element(instance, library):
    child = library[instance.cell]
    pins = [(pin["name"], pin["x"], pin["y"], instance.pins[pin["name"]]) for pin in symbol_pins(child)]
    top, bottom = symbol_extent(child)
    return f"{instance.cell}.sym", f"name=X{instance.name}", pins, bottom - top


def schematic(cell, library, command=COMMAND):
    """Schematic text of the cell. library maps the names of our cells to their Cells."""
    items = [device_element(device) for device in cell.devices]
    items += [instance_element(instance, library) for instance in cell.instances]
    columns = max(1, math.ceil(math.sqrt(len(items))))

    elements = []
    labels = 0
    for index, port in enumerate(cell.ports):
        elements.append(Element("iopin.sym", -COLUMN, index * PORT_PITCH, f"name=p{index + 1} lab={port}"))

    # one grid row at a time, as tall as its tallest symbol
    y = 0
    for start in range(0, len(items), columns):
        row = items[start:start + columns]
        height = max(item[3] for item in row)
        for column, (symbol_path, attributes, pins, _) in enumerate(row):
            x = column * COLUMN
            elements.append(Element(symbol_path, x, y, attributes))
            for _, pin_x, pin_y, net in pins:
                labels += 1
                # a label on a right-hand or centred pin reads away from the symbol
                elements.append(Element("lab_pin.sym", x + pin_x, y + pin_y, f"name=l{labels} lab={net}",
                                        flip=0 if pin_x < 0 else 1))
        y += height + ROW_GAP

    note = {"x": -COLUMN, "y": -ROW_GAP}
    return render("schematic.sch.j2", command=command, note=note, elements=elements)


def write_cell(cell, folder, library, command=COMMAND):
    folder = Path(folder)
    check_names(cell, library)
    (folder / f"{cell.name}.sym").write_text(symbol(cell, command))
    (folder / f"{cell.name}.sch").write_text(schematic(cell, library, command))


# netlisting
def xschemrc():
    path = kit_symbol_folder() / "xschemrc"
    if not path.is_file():
        raise SchematicError(f"the kit's xschemrc is missing at {path}")
    return path


def xschem_environment(folder, home):
    variables = dict(os.environ)
    variables.pop("DISPLAY", None)
    variables.update(kit.environment())
    # the kit's xschemrc reads PWD and appends XSCHEM_USER_LIBRARY_PATH to the symbol path
    variables.update(HOME=str(home), PWD=str(folder), XSCHEM_USER_LIBRARY_PATH=str(folder))
    return variables


def xschem_command(cell, folder):
    executable = shutil.which(XSCHEM)
    if executable is None:
        raise SchematicError(f"{XSCHEM} is not on PATH, so {cell.name} cannot be netlisted")
    settings = "set top_is_subckt 1; set spiceprefix 1; set lvs_netlist 0"
    return [str(Path(executable).absolute()), "-n", "-s", "-q", "-x", "-r", "--rcfile", str(xschemrc()),
            "--tcl", settings, "-o", str(folder), "-N", f"{cell.name}.spice", str(folder / f"{cell.name}.sch")]


def netlist(cell, folder, home=HOME, command=COMMAND):
    """Run xschem on one written schematic and return its netlist, headed by the generating command."""
    folder = Path(folder).resolve()
    home = Path(home).resolve()
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.spice"
    log = folder / f"{cell.name}.xschem.log"
    path.unlink(missing_ok=True)
    arguments = xschem_command(cell, folder)

    # one xschem at a time on this machine, because close runs can cut a hierarchical netlist short
    with open(home / "xschem.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        with open(log, "w") as output:
            output.write(" ".join(arguments) + "\n")
            output.flush()
            code = subprocess.run(arguments, cwd=folder, env=xschem_environment(folder, home),
                                  stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT).returncode

    failures = [line for line in log.read_text(errors="replace").splitlines()[1:] if LOG_FAILURES.search(line)]
    if code != 0:
        raise SchematicError(f"xschem exited with {code} on {cell.name}, see {log}")
    if not path.is_file():
        raise SchematicError(f"xschem wrote no netlist for {cell.name}, see {log}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SchematicError(f"xschem wrote an empty netlist for {cell.name} at {path}, see {log}")
    if failures:
        raise SchematicError(f"xschem reported a failure on {cell.name} in {log}: {failures[0].strip()}")
    path.write_text(f"* Generated by {command} through xschem, do not edit.\n" + text)
    return path


def write_netlists(cells, folder, home=HOME, command=COMMAND):
    """Write every cell's schematic and symbol into folder, netlist each with xschem in turn and check
    every netlist against its cell. Returns the netlist paths by cell name."""
    cells = list(cells)
    library = {}
    for cell in cells:
        if cell.name in library:
            raise SchematicError(f"cell {cell.name} is listed twice")
        library[cell.name] = cell

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        write_cell(cell, folder, library, command)

    netlists = {}
    for cell in cells:
        netlists[cell.name] = netlist(cell, folder, home, command)
    for cell in cells:
        check_netlist(netlists[cell.name], cell, cells)
    return netlists


# netlist check
def logical_lines(text, path):
    """Non-comment lines with their + continuations joined, each with the number of its first line."""
    lines = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            if "IS MISSING" in stripped.upper():
                raise SchematicError(f"{path}:{line_number}: xschem found no symbol ({stripped})")
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SchematicError(f"{path}:{line_number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((line_number, stripped))
    return lines


def read_blocks(path, name):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"netlist of {name} is missing at {path}")
    blocks = {}
    current = None
    for line_number, line in logical_lines(path.read_text(errors="replace"), path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SchematicError(f"{path}:{line_number}: .subckt without a name")
            if current is not None:
                raise SchematicError(f"{path}:{line_number}: .subckt {words[1]} opens before .subckt "
                                     f"{current.name} ends, so the netlist is cut or garbled")
            current = Block(words[1], words[2:], line_number)
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{path}:{line_number}: .ends outside any .subckt")
            if current.name.lower() in blocks:
                raise SchematicError(f"{path}:{line_number}: .subckt {current.name} is defined twice")
            blocks[current.name.lower()] = current
            current = None
        elif current is None:
            if keyword != ".end":
                raise SchematicError(f"{path}:{line_number}: foreign line outside any .subckt: {line}")
        else:
            current.lines.append((line_number, words))
    if current is not None:
        raise SchematicError(f"{path}: .subckt {current.name} has no .ends, so the netlist is cut short")
    return blocks


def parse_value(text, where):
    match = VALUE.match(text)
    if not match:
        raise SchematicError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def same(found, expected):
    return math.isclose(found, expected, rel_tol=1e-9, abs_tol=0.0)


def check_device(words, device, where):
    name = words[0]
    positional = [word for word in words if "=" not in word]
    if positional != words[:len(positional)]:
        raise SchematicError(f"{where}: {name} has a node or model after its parameters")
    pins = list(device.pins.values())
    if len(positional) != len(pins) + 2:
        raise SchematicError(f"{where}: {name} has {len(positional) - 2} nodes, {device.model} has {len(pins)}")
    nodes = positional[1:-1]
    if [node.lower() for node in nodes] != [pin.lower() for pin in pins]:
        raise SchematicError(f"{where}: {name} connects {nodes}, the cell has {pins}")
    if positional[-1].lower() != device.model:
        raise SchematicError(f"{where}: {name} is a {positional[-1]}, the cell has {device.model}")

    parameters = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        key = key.lower()
        if key not in PARAMETERS[device.kind]:
            raise SchematicError(f"{where}: {name} has a parameter {key} that a {device.model} must not have")
        if key in parameters:
            raise SchematicError(f"{where}: {name} sets {key} twice")
        parameters[key] = parse_value(value, f"{where}: {name} {key}")
    for key in PARAMETERS[device.kind]:
        if key not in parameters:
            raise SchematicError(f"{where}: {name} has no {key}")

    for key, expected in (("w", device.w * 1e-6), ("l", device.l * 1e-6)):
        if not same(parameters[key], expected):
            raise SchematicError(f"{where}: {name} has {key} = {parameters[key]:.6g} m, "
                                 f"the cell has {expected:.6g} m")
    if "ng" in parameters and parameters["ng"] != device.ng:
        raise SchematicError(f"{where}: {name} has ng = {parameters['ng']:g}, the cell has {device.ng}")
    if parameters.get("m", 1) != 1:
        raise SchematicError(f"{where}: {name} has m = {parameters['m']:g}, every device must have m = 1")


def check_instance(words, instance, library, where):
    name = words[0]
    if any("=" in word for word in words):
        raise SchematicError(f"{where}: {name} has parameters, an instance of our own cell takes none")
    child = library[instance.cell.lower()]
    if list(instance.pins) != list(child.ports):
        raise SchematicError(f"{where}: {name} has pins {list(instance.pins)}, {child.name} has ports "
                             f"{list(child.ports)}")
    nets = [instance.pins[port] for port in child.ports]
    if len(words) != len(nets) + 2:
        raise SchematicError(f"{where}: {name} has {len(words) - 2} nodes, {child.name} has {len(nets)} ports")
    if [word.lower() for word in words[1:-1]] != [net.lower() for net in nets]:
        raise SchematicError(f"{where}: {name} connects {words[1:-1]}, the cell has {nets}")
    if words[-1].lower() != child.name.lower():
        raise SchematicError(f"{where}: {name} is a {words[-1]}, the cell has {child.name}")


def check_block(block, cell, library, path):
    if [port.lower() for port in block.ports] != [port.lower() for port in cell.ports]:
        raise SchematicError(f"{path}:{block.start}: .subckt {cell.name} has ports {block.ports}, "
                             f"the cell has {list(cell.ports)}")

    expected = {netlist_name(item).lower(): item for item in cell.devices + cell.instances}
    found = {}
    for line_number, words in block.lines:
        key = words[0].lower()
        if key in found:
            raise SchematicError(f"{path}:{line_number}: {words[0]} appears twice in {cell.name}")
        found[key] = (line_number, words)
    missing = sorted(set(expected) - set(found))
    foreign = sorted(set(found) - set(expected))
    if len(found) != cell.count() or missing or foreign:
        raise SchematicError(f"{path}: {cell.name} holds {len(found)} instances, the cell has {cell.count()} "
                             f"(missing {missing or 'none'}, foreign {foreign or 'none'})")

    for key, (line_number, words) in found.items():
        item = expected[key]
        where = f"{path}:{line_number}"
        if isinstance(item, Device):
            check_device(words, item, where)
        else:
            check_instance(words, item, library, where)
    return len(found)


def check_netlist(path, cell, cells=()):
    """Compare a netlist written by xschem with the cell it came from, and every cell below it with its own
    Cell from cells. Returns the number of devices and instances in the cell's own .subckt."""
    library = {each.name.lower(): each for each in [*cells, cell]}
    blocks = read_blocks(path, cell.name)
    if cell.name.lower() not in blocks:
        raise SchematicError(f"{path} holds no .subckt {cell.name}")

    # cells below this one, each once
    needed = [cell.name.lower()]
    for name in needed:
        if name not in library:
            raise SchematicError(f"{path}: no cell was given to check .subckt {name} against")
        for instance in library[name].instances:
            if instance.cell.lower() not in needed:
                needed.append(instance.cell.lower())
        if name not in blocks:
            raise SchematicError(f"{path}: cell {library[name].name} is instantiated but has no .subckt")

    for name, block in blocks.items():
        if name not in needed:
            raise SchematicError(f"{path}:{block.start}: foreign .subckt {block.name}")
    count = check_block(blocks[needed[0]], cell, library, path)
    for name in needed[1:]:
        check_block(blocks[name], library[name], library, path)
    return count
