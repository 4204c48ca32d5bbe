"""Tables of a sizing, as printed by pacro size and kept as sizing.md in its output folder."""

import math

from pacro.ramp import size as sizer


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"
    return "\n".join([line(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
                     + [line(row) for row in rows])


def mos_text(mos):
    if mos.series > 1:
        return f"{mos.w:g}/{mos.unit_length:g} x{mos.series} in series"
    return f"{mos.w:g}/{mos.l:g}"


def sizes_table(sizing):
    source = sizing.source
    amp = source.amplifier
    stack = lambda s: f"{s.unit_width:g}/{s.unit_length:g}, {s.series} in series x {s.parallel}"
    rows = [
        ("M1", "pmos", stack(source.m1), 1, f"{source.m1.area:.0f}"),
        ("reference", "pmos", stack(source.reference), 1, f"{source.reference.area:.0f}"),
        ("replica column", "pmos", stack(source.replica), 1, f"{source.replica.area:.0f}"),
        ("replica follower", "pmos", mos_text(source.follower), source.follower.ng, ""),
        ("replica diode", "nmos", mos_text(source.bias), source.bias.ng, ""),
        ("M2", "pmos", mos_text(source.m2), source.m2.ng, ""),
        ("steering twin", "pmos", mos_text(source.twin), source.twin.ng, ""),
        ("gate pull-ups of M2 and the twin", "pmos", mos_text(source.pullup), 1, ""),
        ("pass devices from the amplifier", "nmos", mos_text(source.pass_gate), 1, ""),
        ("rst inverter", "nmos, pmos", f"{mos_text(source.inverter_n)}, {mos_text(source.inverter_p)}", 1, ""),
        ("level shifters", "nmos", mos_text(amp.shifter), amp.shifter.ng, ""),
        ("shifter sinks", "nmos", mos_text(amp.sink), amp.sink.ng, ""),
        ("amplifier pair", "pmos", mos_text(amp.pair), amp.pair.ng, ""),
        ("amplifier mirror", "nmos", mos_text(amp.mirror), amp.mirror.ng, ""),
        ("amplifier tail", "pmos", mos_text(amp.tail), amp.tail.ng, ""),
        ("compensation", "cap_cmim", f"{source.compensation_side:g} x {source.compensation_side:g}", "", ""),
        ("T-switch, two devices", "nmos", f"{sizing.switch.width:g}/0.13", sizing.switch.fingers, ""),
        ("follower pair", "pmos", f"{sizing.follower.pair[0]:g}/{sizing.follower.pair[1]:g}", 1, ""),
        ("follower mirror", "nmos", f"{sizing.follower.load[0]:g}/{sizing.follower.load[1]:g}", 1, ""),
        ("follower tail, enable", "pmos", f"{sizing.follower.tail[0]:g}/{sizing.follower.tail[1]:g}, "
                                          f"{sizing.follower.enable[0]:g}/{sizing.follower.enable[1]:g}", 1, ""),
        ("hold switch of the follower's load", "nmos", f"{sizing.follower.hold[0]:g}/{sizing.follower.hold[1]:g}", 1,
         ""),
        ("source switch of the follower's load", "nmos",
         f"{sizing.follower.source_switch[0]:g}/{sizing.follower.source_switch[1]:g}", 1, ""),
        ("rst inverter of the follower", "nmos, pmos",
         ", ".join([f"{sizing.follower.inverter[0]:g}/{sizing.follower.inverter[1]:g}"] * 2), 1, ""),
        ("bank", "cap_cmim", f"{sizing.units} x {sizing.side:g} x {sizing.side:g}", "", f"{sizing.units * sizing.side ** 2:.0f}"),
    ]
    return table(("part", "device", "W/L (um)", "fingers", "gate or MIM area (um2)"), rows)


def prediction_table(sizing):
    rows = []
    for name, state in sizing.corners.items():
        level = state.levels[state.rout.index(state.rout_min)]
        charge, reset = sizer.supply(state)
        switch = sizing.switch.figures.get(name, {})
        rows.append((name, f"{state.current * 1e6:.3f}", f"{sizer.slope_error(sizing, name):+.1f}",
                     f"{state.vsd1 * 1e3:.0f}", f"{state.rout_min / 1e9:.2f} at {level:.2f}",
                     f"{state.rout[0] / 1e9:.1f}", f"{min(state.gain):.0f}",
                     f"{min(state.input_margin.values()) * 1e3:.0f}", f"{min(state.headroom.values()) * 1e3:.0f}",
                     f"{state.phase_margin:.0f}", f"{charge * 1e6:.2f} / {reset * 1e6:.2f}",
                     f"{sizer.bow(sizing, name) * 1e6:.1f}", f"{sizer.leakage_residual(sizing, name):.1f}",
                     f"{switch['settle_uv']:.1f}" if switch else "not run"))
    header = ("corner", "I1 (uA)", "slope (%)", "M1 drop (mV)", "Rout min (GOhm at V)",
              f"Rout at {sizing.design.ramp.span_low:.2f} V",
              "loop gain", "input margin (mV)", "headroom (mV)", "phase margin (deg)",
              "supply charge / reset (uA)", "bow (uV)", "switch leakage (uV)", "reset settle (uV)")
    return table(header, rows)


def noise_table(sizing):
    parts = ("m1_white", "m1_flicker", "reference_white", "reference_flicker", "amplifier", "reset_ktc", "total")
    rows = [(name, *(f"{state.noise[part] * 1e6:.1f}" for part in parts), f"{state.noise['drift']:.1f}")
            for name, state in sizing.corners.items()]
    header = ("corner", "M1 white", "M1 flicker", "reference white", "reference flicker", "amplifier", "kT/C",
              "total", "drift coefficient")
    return table(header, rows)


def margin_table(sizing):
    rows = [(each.name, f"{each.value:.4g}", each.corner or "all", f"{'>=' if each.sense == 'min' else '<='} "
             f"{each.limit:.4g}", f"{each.slack:+.3g}", each.unit) for each in sizing.margins]
    return table(("margin", "worst", "corner", "limit", "slack", "unit"), rows)


def load_table(sizing):
    load = sizing.load
    rows = [(name, f"{figures.step_total * 1e15:+.2f}", f"{figures.sigma['nmos'] * 1e3:.2f}",
             f"{figures.sigma['pmos'] * 1e3:.2f}", ", ".join(figures.active("span_low")))
            for name, figures in load.corners.items()]
    return table(("corner", "load step, all stages (fF)", "NMOS pair sigma (mV)", "PMOS pair sigma (mV)",
                  "active at span_low"), rows)


def hold_table(sizing):
    rows = [(name, f"{figures['fa_v'] * 1e3:.0f}", f"{figures['fa_cap_f'] * 1e15:.0f}",
             f"{figures['hold_cap_f'] * 1e15:.2f}", f"{figures['pull_s'] * 1e9:.2f}", f"{figures['leak_a'] * 1e12:.3g}",
             f"{figures['leak_share'] * 100:.3f}")
            for name, figures in sizing.follower.hold_figures.items()]
    return table(("corner", "load gate (mV)", "load gate (fF)", "switch drain (fF)", "pull to a tenth (ns)",
                  "leakage (pA)", "of the load current (%)"), rows)


def source_switch_table(sizing):
    rows = [(name, f"{figures['headroom_v'] * 1e3:.1f}", f"{figures['ron_ohm']:.0f}", f"{figures['drop_v'] * 1e3:.3f}",
             f"{figures['share'] * 100:.2f}")
            for name, figures in sizing.follower.source_figures.items()]
    return table(("corner", "load Vds at span_low (mV)", "Ron (Ohm)", "drop at the tail current (mV)",
                  "of the load Vds (%)"), rows)


def report(sizing, command):
    design = sizing.design
    return "\n\n".join([
        f"Sizing of {design.name} from {design.path}, written by `{command}`.",
        f"Bank {sizing.capacitance * 1e12:.2f} pF at tt ({sizing.units} cap_cmim units of {sizing.side:g} um), "
        f"charging current {sizing.current * 1e6:.3f} uA, iref {sizing.source.iref * 1e6:.3f} uA, "
        f"slope {design.slope_v_per_s / 1e3:.3f} V/ms.",
        "Sizes\n\n" + sizes_table(sizing),
        "Predictions per corner (15 levels from span_low to span_high)\n\n" + prediction_table(sizing),
        "Noise at the full-scale crossing, uV rms\n\n" + noise_table(sizing),
        "Hold switch of the follower's load\n\n" + hold_table(sizing),
        "Source switch of the follower's load\n\n" + source_switch_table(sizing),
        "Load stand-in\n\n" + load_table(sizing),
        "Margins of the plan\n\n" + margin_table(sizing),
    ]) + "\n"
