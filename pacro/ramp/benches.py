"""ngspice testbenches of a ramp design, written from the design and its sizing for signoff to run."""

import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import jinja2
import numpy as np

from pacro import tables
from pacro.ramp import load as load_stand_in
from pacro.ramp import window as windows
from pacro.ramp.cells import SOURCE_INSTANCE
from pacro.ramp.circuit import Device
from pacro.ramp.schematic import TEMPLATES as SCHEMATIC_TEMPLATES
from pacro.ramp.schematic import SchematicError, netlist_name, number, read_blocks, templates

TEMPLATES = SCHEMATIC_TEMPLATES.parent / "benches"

NAMES = ("ramp", "whole", "rout", "node", "reset", "supply", "op", "loop", "switch")
FORMS = ("short", "full")

# counts of each form: transient steps in one window, levels across the span, AC points per decade
WINDOW_STEPS = {"short": 2816, "full": 11264}
SPAN_LEVELS = {"short": 15, "full": 71}
OP_LEVELS = {"short": 2, "full": 15}
LOOP_POINTS = {"short": 20, "full": 100}
RESET_SAMPLES = 40
RESET_STEPS = 200       # time points forced through the reset that the reset bench measures
STATIC_HOLD = 2e-6      # s, rst held on past that reset for the static current from vstart
STATIC_AVERAGE = 0.2e-6  # s, at the end of that hold

EDGE = 10e-9          # s, rise and fall of rst
END_LEVEL_STEP = 0.01  # V, the op bench's level at the end of a calibrated window is rounded up to this
AC_HZ = 1e-3          # admittances are read far below every pole
LOOP_START_HZ = 1.0
LOOP_STOP_HZ = 1e9

# amplifier devices whose headroom the op bench reads: label, device group of the cell, kind
AMPLIFIER = (("sink_m1d", "MKA", "nmos"), ("sink_vref", "MKB", "nmos"), ("shifter_m1d", "MSA", "nmos"),
             ("shifter_vref", "MSB", "nmos"), ("pair_in", "MPA", "pmos"), ("pair_out", "MPB", "pmos"),
             ("mirror_out", "MNB", "nmos"))

# drain of M1, probed in the ramp cell
M1D = f"v(xdut.x{SOURCE_INSTANCE}.m1d)"

# testbench nets on the ports of the source cell in the op bench
SOURCE_NETS = {"vdd": "vdd", "vss": "0", "iref": "iref", "rst": "rst", "out": "out"}

# the switch bench's copy of the follower: its ports, each a net of the top cell or the switch's middle
# node, and the reference group of the source cell that biases its tail
FOLLOWER_PORTS = ("ramp", "mid", "rst", "iref", "vdd", "vss")
REFERENCE = "MR"
FOLLOW_AFTER = 1e-6     # s, the ideal ramp runs on past span_high


class BenchError(RuntimeError):
    pass


def group_units(cell, group):
    """The devices of a group that cells.add_mos drew, one device or the units of a series column."""
    names = {device.name: device for device in cell.devices}
    if group in names:
        return [names[group]]
    units = [device for name, device in names.items() if name.startswith(f"{group}_")
             and name[len(group) + 1:].isdigit()]
    if not units:
        raise BenchError(f"{cell.name} has no device {group}")
    return units


def inner_nets(group, units):
    return {f"{group}_mid{index}" for index in range(1, len(units))}


def column_end(cell, group, units, pin):
    inner = inner_nets(group, units)
    ends = [device for device in units if device.pins[pin] not in inner]
    if len(ends) != 1:
        end = {"d": "drain", "s": "source"}[pin]
        raise BenchError(f"{cell.name}: {group} has {len(ends)} {end}-end units, not one")
    return ends[0]


def drain_unit(cell, group):
    """The drain-end device of a group, the one device or the unit of a series column at its drain."""
    return column_end(cell, group, group_units(cell, group), "d")


def group_terminals(cell, group):
    """Drain, gate, source and bulk nets of a group as a whole."""
    units = group_units(cell, group)
    for pin in ("g", "b"):
        nets = sorted({device.pins[pin] for device in units})
        if len(nets) != 1:
            raise BenchError(f"{cell.name}: the units of {group} have the {pin} nets {', '.join(nets)}")
    return {"d": column_end(cell, group, units, "d").pins["d"], "g": units[0].pins["g"],
            "s": column_end(cell, group, units, "s").pins["s"], "b": units[0].pins["b"]}


def probe(path, device):
    return tables.internal(f"{path}.{netlist_name(device).lower()}", device.kind)


@dataclass
class Copy:
    """Testbench copy of a device group of the DUT. drives maps each terminal net of the copy to the DUT's
    node that its E source follows."""

    label: str
    devices: list
    drives: dict
    drain: object

    @property
    def probe(self):
        return tables.internal(f"x{self.drain.name}", self.drain.kind)

    def lines(self):
        found = [f"e{net} {net} 0 {node} 0 1" for net, node in self.drives.items()]
        for device in self.devices:
            found.append(f"x{device.name} {' '.join(device.pins.values())} {device.model} "
                         f"w={number(device.w)}u l={number(device.l)}u ng={device.ng} m=1")
        return found


def column_nets(cell):
    """Nets inside the series columns of a cell, which an extracted netlist need not keep."""
    found = set()
    for device in cell.devices:
        stem, _, index = device.name.rpartition("_")
        if stem and index.isdigit() and int(index) > 1:
            found.add(f"{stem}_mid{int(index) - 1}")
    return found


def copy_group(cell, group, label, ports):
    """Copy of a group whose terminals follow the DUT's nodes. ports maps the cell's ports to testbench
    nets, and every other net of the DUT is read as xdut.NET."""
    units = group_units(cell, group)
    drain = drain_unit(cell, group)
    inner = inner_nets(group, units)
    prefix = f"copy_{group.lower()}"

    drives = {}
    hidden = column_nets(cell)
    for pin, net in group_terminals(cell, group).items():
        if net in hidden:
            raise BenchError(f"{cell.name}: {group} would be driven from {net}, a net inside a series column")
        drives[f"{prefix}_{pin}"] = ports.get(net, f"xdut.{net}")

    def copied(pin, net):
        if net in inner:
            return f"{prefix}_{net[len(group) + 1:].lower()}"
        return f"{prefix}_{pin}"

    devices = [Device(f"copy_{device.name.lower()}", device.kind,
                      {pin: copied(pin, net) for pin, net in device.pins.items()}, device.w, device.l, device.ng)
               for device in units]
    return Copy(label, devices, drives, devices[units.index(drain)])


@dataclass
class Bench:
    """Everything the templates need, in SI units."""

    design: object
    iref: float
    source_cell: object
    stage_cell: object
    stage_netlist: str
    stage_sizes: object
    latest_sigma: float = 0.0
    top_cell: object = None

    # cell names, all after the design
    @property
    def name(self):
        return self.design.name

    @property
    def top(self):
        return self.name

    @property
    def switch(self):
        return f"{self.name}_tswitch"

    @property
    def source(self):
        return self.source_cell.name

    # timing
    @property
    def reset_s(self):
        return self.design.ramp.reset_us * 1e-6

    @property
    def window_s(self):
        return self.design.window_s

    @property
    def edge(self):
        return EDGE

    def window_start(self, cycle):
        return (cycle - 1) * (self.reset_s + self.window_s) + self.reset_s + EDGE

    def window_end(self, cycle):
        return cycle * (self.reset_s + self.window_s)

    def stop(self, cycles, reset=False):
        return self.window_end(cycles) + (self.reset_s if reset else 0.0)

    def rst_points(self, cycles):
        """(time, level) corners of rst after its first point, which is high at 0 s."""
        points = []
        for cycle in range(1, cycles + 1):
            fall = self.window_start(cycle) - EDGE
            rise = self.window_end(cycle)
            points += [(fall, "{vdd}"), (fall + EDGE, 0), (rise, 0), (rise + EDGE, "{vdd}")]
        return points

    def step(self, form):
        return self.window_s / WINDOW_STEPS[form]

    # calibrated window
    @cached_property
    def window(self):
        return windows.of(self.design)

    @property
    def count_period(self):
        return 1 / self.design.clock_hz

    @property
    def latest_level(self):
        return windows.latest_level(self.inputs.test_input, self.latest_sigma)

    @property
    def probe_stop(self):
        """End of the calibration run that finds the latest crossing, a whole window after rst falls."""
        return self.window_start(1) + self.window.cap * self.count_period

    def read_times(self, latest, end):
        """Fall of rst and start of the count of the conversion that is read, the rise that ends its window
        and the end of the whole reset after it, for a calibration that ended at count latest."""
        calibration_end = self.window_start(1) + latest * self.count_period
        fall = calibration_end + self.reset_s
        origin = fall + EDGE
        rise = origin + end * self.count_period
        return {"fall": fall, "origin": origin, "rise": rise, "stop": rise + EDGE + self.reset_s}

    @property
    def window_lines(self):
        return self.window.control_lines("crossed", self.window_start(1))

    @property
    def end_level(self):
        """The highest level at which a calibrated window ends, rounded up, where the op bench reads the
        amplifier once more."""
        slope = self.design.slope_v_per_s
        spec = self.design.spec
        level = self.window.end_level(self.latest_level, slope * (1 + spec.slope_min_pct / 100),
                                      slope * (1 + spec.slope_max_pct / 100))
        return round(math.ceil(round(level / END_LEVEL_STEP, 6)) * END_LEVEL_STEP, 6)

    @property
    def static_stop(self):
        """End of the reset bench, rst having been held STATIC_HOLD past the reset that settle_uv reads."""
        return self.stop(1, reset=True) + STATIC_HOLD

    @property
    def static_from(self):
        return self.static_stop - STATIC_AVERAGE

    def reset_ticks(self):
        """Times of equal steps through the last reset of one cycle, for a source whose corners force the
        simulator's time points there."""
        start = self.window_end(1)
        return [start + self.reset_s * index / RESET_STEPS for index in range(RESET_STEPS + 1)]

    def reset_samples(self):
        start = self.window_end(1)
        return [start + self.reset_s * index / RESET_SAMPLES for index in range(1, RESET_SAMPLES + 1)]

    # levels
    @property
    def ac_hz(self):
        return AC_HZ

    @property
    def loop_start_hz(self):
        return LOOP_START_HZ

    @property
    def loop_stop_hz(self):
        return LOOP_STOP_HZ

    def span(self, count):
        ramp = self.design.ramp
        return [round(float(level), 6) for level in np.linspace(ramp.span_low, ramp.span_high, count)]

    def levels(self, form):
        return self.span(SPAN_LEVELS[form])

    def op_levels(self, form):
        return self.span(OP_LEVELS[form])

    def loop_points(self, form):
        return LOOP_POINTS[form]

    @staticmethod
    def level_tag(level):
        return f"{level * 1000:.0f}mv"

    @property
    def vstart(self):
        return self.design.ramp.vstart

    @property
    def vstart_ohm(self):
        return self.design.ramp.vstart_resistance

    @property
    def input_need_mv(self):
        return self.design.margins.amp_input_mv

    # load
    @cached_property
    def inputs(self):
        return load_stand_in.read_inputs(self.design)

    @cached_property
    def patterns(self):
        inputs = self.inputs
        fractions = load_stand_in.patterns(inputs)
        found = {}
        for name, values in fractions.items():
            levels = [round(inputs.span_low + fraction * inputs.span, 6) for fraction in values]
            if len(levels) == 1:
                levels = levels * inputs.channels
            if len(levels) != inputs.channels:
                raise BenchError(f"load pattern {name} sets {len(levels)} levels for {inputs.channels} channels")
            found[name] = levels
        return found

    @property
    def pattern_names(self):
        return list(self.patterns)

    @property
    def tail_current(self):
        return self.inputs.tail_current

    @property
    def tail_n(self):
        return self.stage_sizes.tail_n

    @property
    def tail_p(self):
        return self.stage_sizes.tail_p

    @property
    def stage_name(self):
        return self.stage_cell.name

    def tail_probes(self, stage):
        path = f"xload{stage}"
        devices = {device.name: device for device in self.stage_cell.devices}
        return {"n": probe(path, devices["n_tail"]), "p": probe(path, devices["p_tail"])}

    @property
    def ramp_saves(self):
        return self.saves(["v(ramp)", "v(rst)", "v(load_vdd)", M1D])

    @property
    def whole_saves(self):
        return self.saves(["v(ramp)", "v(rst)", "v(load_vdd)"])

    def saves(self, vectors):
        from pacro import spice

        vectors = list(vectors)
        for stage in range(1, self.inputs.channels + 1):
            tails = self.tail_probes(stage)
            vectors += [f"v(level{stage})", f"v(xload{stage}.ncommon)", f"v(xload{stage}.pcommon)",
                        f"{tails['n']}[vdss]", f"{tails['p']}[vdss]"]
        return spice.save_lines(vectors)

    # amplifier
    @property
    def dut_nets(self):
        """Testbench nets on the ports of the source cell, in the order of its ports."""
        unknown = [port for port in self.source_cell.ports if port not in SOURCE_NETS]
        if unknown:
            raise BenchError(f"{self.source_cell.name} has ports {', '.join(unknown)} that the op bench does not "
                             "connect")
        return [SOURCE_NETS[port] for port in self.source_cell.ports]

    @property
    def amplifier_groups(self):
        """(label, group) of every device group whose headroom the op bench reads, tails last."""
        found = [(label, group) for label, group, _ in AMPLIFIER]
        tails = sorted({device.name.split("_")[0] for device in self.source_cell.devices
                        if device.name.startswith("MTL")})
        if not tails:
            raise BenchError(f"{self.source_cell.name} has no amplifier tail")
        return found + [(f"tail{tail[3:]}", tail) for tail in tails]

    @property
    def amplifier_copies(self):
        ports = dict(zip(self.source_cell.ports, self.dut_nets))
        return [copy_group(self.source_cell, group, label, ports) for label, group in self.amplifier_groups]

    # follower of the switch bench
    @property
    def follower_name(self):
        return f"{self.name}_follower_copy"

    @property
    def follower_lines(self):
        return follower_lines(self.top_cell, self.switch)

    @property
    def bias_lines(self):
        return [f"x{device.name} {' '.join(device.pins.values())} {device.model} w={number(device.w)}u "
                f"l={number(device.l)}u ng={device.ng} m=1" for device in reference_copy(self.source_cell)]

    @property
    def slope(self):
        return self.design.slope_v_per_s

    @property
    def follow_start(self):
        """Time at which rst has fallen and the ideal ramp leaves vstart."""
        return self.reset_s + EDGE

    def follow_time(self, level):
        return self.follow_start + (level - self.vstart) / self.slope

    @property
    def follow_stop(self):
        return self.follow_time(self.design.ramp.span_high) + FOLLOW_AFTER

    @property
    def follow_stop_level(self):
        return self.vstart + self.slope * (self.follow_stop - self.follow_start)


def follower_lines(top, switch):
    """Every transistor of the top cell (the follower of the T-switch), as lines of a subcircuit whose ports
    are FOLLOWER_PORTS. The switch's middle node is the port mid."""
    if top is None:
        raise BenchError("no top cell to copy the follower of the switch bench from")
    placed = [instance for instance in top.instances if instance.cell == switch]
    if len(placed) != 1:
        raise BenchError(f"{top.name} places {switch} {len(placed)} times, not once")
    nets = {placed[0].pins["mid"]: "mid"}
    for port in FOLLOWER_PORTS:
        if port != "mid" and port in top.ports:
            nets[port] = port
    devices = [device for device in top.devices if device.kind in ("nmos", "pmos")]
    if not any(placed[0].pins["mid"] in device.pins.values() for device in devices):
        raise BenchError(f"no transistor of {top.name} is on the middle node of {switch}")
    lines = []
    for device in devices:
        pins = []
        for net in device.pins.values():
            if net in top.ports and net not in nets:
                raise BenchError(f"{top.name}: {device.name} is on {net}, which the follower copy has no port for")
            pins.append(nets.get(net, net))
        lines.append(f"x{device.name.lower()} {' '.join(pins)} {device.model} w={number(device.w)}u "
                     f"l={number(device.l)}u ng={device.ng} m=1")
    return lines


def reference_copy(cell, group=REFERENCE):
    """Every device of the reference group, its dummies included, as bench devices on the net bias, so
    that the copy has the reference's own current density and gate capacitance."""
    devices = [device for device in cell.devices if device.name.startswith(f"{group}_")]
    if not any(device.pins["g"] == "iref" and device.pins["d"] == "iref" for device in devices):
        raise BenchError(f"{cell.name} has no device of {group} on iref to bias the follower copy from")
    inner = column_nets(cell)
    nets = {"iref": "bias", "vdd": "vdd"}
    copied = []
    for device in devices:
        pins = {}
        for pin, net in device.pins.items():
            if net in nets:
                pins[pin] = nets[net]
            elif net in inner and net.startswith(f"{group}_"):
                pins[pin] = f"bias_{net.lower()}"
            else:
                raise BenchError(f"{cell.name}: {device.name} of the reference is on {net}")
        copied.append(Device(f"bias_{device.name.lower()}", device.kind, pins, device.w, device.l, device.ng))
    return copied


def stage_block(netlist, name):
    """The .subckt of one cell from an xschem netlist, as it stands in the file."""
    blocks = read_blocks(netlist, name)
    if name not in blocks:
        raise BenchError(f"{netlist} holds no .subckt {name}")
    lines = Path(netlist).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name.lower()} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return "\n".join(lines[start:end + 1])


def write(design, sizing, cells, netlists, out, command):
    """Render every bench in both forms into out/FORM/NAME.sp. netlists maps cell names to xschem netlists."""
    by_name = {cell.name: cell for cell in cells}
    source, stage = f"{design.name}_source", f"{design.name}_loadstage"
    for needed in (source, stage):
        if needed not in by_name or needed not in netlists:
            raise BenchError(f"no cell or netlist of {needed} to write the benches from")
    try:
        stage_netlist = stage_block(netlists[stage], stage)
    except SchematicError as error:
        raise BenchError(str(error)) from None
    if design.name not in by_name:
        raise BenchError(f"no cell {design.name} to copy the follower of the switch bench from")
    try:
        latest_sigma = sizing.load.sigma_at("test_input")
    except load_stand_in.LoadError as error:
        raise BenchError(str(error)) from None
    bench = Bench(design=design, iref=sizing.source.iref, source_cell=by_name[source], stage_cell=by_name[stage],
                  stage_netlist=stage_netlist, stage_sizes=sizing.load.sizes, latest_sigma=latest_sigma,
                  top_cell=by_name[design.name])
    written = {}
    for form in FORMS:
        folder = Path(out) / form
        folder.mkdir(parents=True, exist_ok=True)
        for name in NAMES:
            path = folder / f"{name}.sp"
            path.write_text(render_bench(f"{name}.sp.j2", bench=bench, form=form, command=command))
            written[(form, name)] = path
    return written


def render_bench(template, **values):
    try:
        return templates(TEMPLATES).get_template(template).render(**values)
    except jinja2.TemplateNotFound:
        raise BenchError(f"template {TEMPLATES / template} is missing") from None
