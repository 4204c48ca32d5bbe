"""ngspice testbenches of a ramp design, written from the design and its sizing for signoff to run."""

from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import jinja2
import numpy as np

from pacro import tables
from pacro.ramp import load as load_stand_in
from pacro.ramp.schematic import TEMPLATES as SCHEMATIC_TEMPLATES
from pacro.ramp.schematic import SchematicError, netlist_name, read_blocks, templates

TEMPLATES = SCHEMATIC_TEMPLATES.parent / "benches"

NAMES = ("ramp", "rout", "node", "reset", "supply", "op", "loop", "switch")
FORMS = ("short", "full")

# counts of each form: transient steps in one window, levels across the span, AC points per decade
WINDOW_STEPS = {"short": 2816, "full": 11264}
SPAN_LEVELS = {"short": 15, "full": 71}
OP_LEVELS = {"short": 2, "full": 15}
LOOP_POINTS = {"short": 20, "full": 100}
RESET_SAMPLES = 40
RESET_STEPS = 200       # time points forced through the reset that the reset bench measures

EDGE = 10e-9          # s, rise and fall of rst
AC_HZ = 1e-3          # admittances are read far below every pole
LOOP_START_HZ = 1.0
LOOP_STOP_HZ = 1e9

# amplifier devices whose headroom the op bench reads: label, device group of the cell, kind
AMPLIFIER = (("sink_m1d", "MKA", "nmos"), ("sink_vref", "MKB", "nmos"), ("shifter_m1d", "MSA", "nmos"),
             ("shifter_vref", "MSB", "nmos"), ("pair_in", "MPA", "pmos"), ("pair_out", "MPB", "pmos"),
             ("mirror_out", "MNB", "nmos"))


class BenchError(RuntimeError):
    pass


def drain_unit(cell, group):
    """Name of the drain-end device of a group that cells.add_mos drew, one device or a series column."""
    names = {device.name: device for device in cell.devices}
    if group in names:
        return names[group]
    units = [device for name, device in names.items() if name.startswith(f"{group}_")
             and name[len(group) + 1:].isdigit()]
    if not units:
        raise BenchError(f"{cell.name} has no device {group}")
    inner = {f"{group}_mid{index}" for index in range(1, len(units))}
    ends = [device for device in units if device.pins["d"] not in inner]
    if len(ends) != 1:
        raise BenchError(f"{cell.name}: {group} has {len(ends)} drain-end units, not one")
    return ends[0]


def probe(path, device):
    return tables.internal(f"{path}.{netlist_name(device).lower()}", device.kind)


@dataclass
class Bench:
    """Everything the templates need, in SI units."""

    design: object
    iref: float
    source_cell: object
    stage_cell: object
    stage_netlist: str
    stage_sizes: object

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
        from pacro import spice

        vectors = ["v(ramp)", "v(rst)", "v(load_vdd)"]
        for stage in range(1, self.inputs.channels + 1):
            tails = self.tail_probes(stage)
            vectors += [f"v(level{stage})", f"v(xload{stage}.ncommon)", f"v(xload{stage}.pcommon)",
                        f"{tails['n']}[vdss]", f"{tails['p']}[vdss]"]
        return spice.save_lines(vectors)

    # amplifier
    @property
    def amplifier_probes(self):
        found = [(label, probe("xdut", drain_unit(self.source_cell, group))) for label, group, _ in AMPLIFIER]
        tails = sorted({device.name.split("_")[0] for device in self.source_cell.devices
                        if device.name.startswith("MTL")})
        if not tails:
            raise BenchError(f"{self.source_cell.name} has no amplifier tail")
        found += [(f"tail{tail[3:]}", probe("xdut", drain_unit(self.source_cell, tail))) for tail in tails]
        return found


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
    bench = Bench(design=design, iref=sizing.source.iref, source_cell=by_name[source], stage_cell=by_name[stage],
                  stage_netlist=stage_netlist, stage_sizes=sizing.load.sizes)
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
