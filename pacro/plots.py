"""Plots of the gm/ID tables for doc/tables.md."""

import argparse
import sys
from pathlib import Path

import numpy as np

from pacro import kit, tables

FOLDER = Path("doc/tables")

CORNERS = ("tt", "ss_hot", "ff_hot")
LENGTHS = (0.13, 0.5, 2.0, 10.0)
VDS = 0.6
FINGER = 1.0

# drain of a w=1u ng=2 device as the kit's subcircuit computes it (z2 = 0.38 um)
WIDTH, GATES, Z2 = 1.0, 2, 0.38
DRAIN_AREA = (WIDTH / GATES) * Z2 / 2 * GATES
DRAIN_PERIMETER = (WIDTH / GATES + Z2) * GATES
GATE_EDGE = WIDTH

OFF_LENGTH = 0.13

SIZE = (10.0, 4.2)
DPI = 100
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
STYLES = {"tt": "-", "ss_hot": "--", "ff_hot": ":"}
CORNER_COLOURS = {"tt": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
DEVICE_STYLES = {"nmos": "--", "pmos": "-"}


def strong_branch(curves):
    """Indices from the gm/ID peak upwards in gate voltage, the branch that the lookup inverts."""
    ratio = np.where(curves["ids"] >= tables.DENSITY_FLOOR, curves["gm"] / curves["ids"], 0.0)
    return np.arange(int(np.argmax(ratio)), ratio.size)


def legend(axes, place):
    from matplotlib.lines import Line2D

    handles = [Line2D([], [], color=colour, label=f"L = {length:g} um") for colour, length in zip(COLOURS, LENGTHS)]
    handles += [Line2D([], [], color="black", linestyle=STYLES[corner], label=corner) for corner in CORNERS]
    axes.legend(handles=handles, fontsize=8, loc=place)


def panels(pyplot):
    return pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)


def condition(device):
    return f"{tables.DEVICES[device]}, |VDS| = {VDS:g} V, VSB = 0, {FINGER:g} um fingers"


def each_curve(device):
    """Curves of one device for every plotted length and corner, with the colour and line of each."""
    for colour, length in zip(COLOURS, LENGTHS):
        for corner in CORNERS:
            curves = tables.load(device, corner).curves(length, VDS, 0.0, FINGER)
            yield curves, {"color": colour, "linestyle": STYLES[corner], "linewidth": 1.2}


def label(panel, device, horizontal):
    panel.set_title(condition(device), fontsize=9)
    panel.set_xlabel(horizontal)
    panel.grid(True, which="both", alpha=0.3)


def gm_id_figure(pyplot):
    figure, axes = panels(pyplot)
    for panel, device in zip(axes, tables.DEVICES):
        for curves, line in each_curve(device):
            shown = curves["ids"] >= tables.DENSITY_FLOOR
            panel.plot(curves["ids"][shown], (curves["gm"] / curves["ids"])[shown], **line)
        panel.set_xscale("log")
        label(panel, device, "ID/W (uA/um)")
    axes[0].set_ylabel("gm/ID (1/V)")
    legend(axes[1], "upper right")
    return figure


def gain_figure(pyplot):
    figure, axes = panels(pyplot)
    for panel, device in zip(axes, tables.DEVICES):
        for curves, line in each_curve(device):
            branch = strong_branch(curves)
            channel = curves["gds"] - curves["gjd"]
            panel.plot((curves["gm"] / curves["ids"])[branch], (curves["gm"] / channel)[branch], **line)
        panel.set_yscale("log")
        label(panel, device, "gm/ID (1/V)")
    axes[0].set_ylabel("gm/gds")
    legend(axes[1], "upper left")
    return figure


def junction_figure(pyplot):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    for device in tables.DEVICES:
        for corner in CORNERS:
            table = tables.load(device, corner)
            # the first point is at 0 V, where the leakage is exactly zero
            reverse = table.data["reverse"][1:]
            current = [table.junction(bias, DRAIN_AREA, DRAIN_PERIMETER, GATE_EDGE, GATES)[0] for bias in reverse]
            axes.plot(reverse, current, color=CORNER_COLOURS[corner], linestyle=DEVICE_STYLES[device],
                      label=f"{tables.DEVICES[device]} {corner}")
    axes.set_yscale("log")
    axes.set_title(f"drain junction of w = {WIDTH:g} um, ng = {GATES} (AD = {DRAIN_AREA:.2f} um2, "
                   f"PD = {DRAIN_PERIMETER:.2f} um, gate edge {GATE_EDGE:g} um)", fontsize=9)
    axes.set_xlabel("reverse bias (V)")
    axes.set_ylabel("leakage (A)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    return figure


def off_figure(pyplot):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        table = tables.load("nmos", corner)
        drain = table.data["off_drain"]
        current = table.off_current(OFF_LENGTH, 1.0, drain)
        axes.plot(drain, np.abs(current), color=CORNER_COLOURS[corner], label=corner)
    axes.axvline(tables.OFF_SOURCE, color="grey", linestyle=":", linewidth=1)
    axes.set_yscale("log")
    axes.set_title(f"{tables.DEVICES['nmos']} 1/{OFF_LENGTH:g} um off, gate 0 V, source {tables.OFF_SOURCE:.2f} V",
                   fontsize=9)
    axes.set_xlabel("drain (V)")
    axes.set_ylabel("|ID| (A)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return figure


FIGURES = {
    "gm_id.png": gm_id_figure,
    "gain.png": gain_figure,
    "junction.png": junction_figure,
    "off_current.png": off_figure,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacro plots", description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(FOLDER), help=f"where the PNGs go (default {FOLDER})")
    options = parser.parse_args(argv)

    try:
        import matplotlib
    except ImportError:
        print("pacro plots: matplotlib is missing, install the plot extra (pip install .[plot])", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(options.folder)
    for name, draw in FIGURES.items():
        try:
            figure = draw(pyplot)
        except (tables.TableError, kit.KitError) as error:
            print(f"pacro plots: {error}", file=sys.stderr)
            return 1
        folder.mkdir(parents=True, exist_ok=True)
        figure.tight_layout()
        path = folder / name
        figure.savefig(path, dpi=DPI, metadata={"Software": "python3 -m pacro plots"})
        pyplot.close(figure)
        print(path)
    return 0
