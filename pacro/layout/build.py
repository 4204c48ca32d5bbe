"""Write the GDS of every drawn cell."""

import argparse
import json
import pathlib
import sys

from pacro.layout.draw import LayoutError, new_layout

SIZING = pathlib.Path("build/ramp12/sizing.json")
DESCRIPTION = pathlib.Path("build/ramp12/cells.json")
DESIGN = "ramp12"


def sized(sizing=SIZING):
    """Sizes of the drawn cells that pacro size chooses, by cell name."""
    path = pathlib.Path(sizing)
    if not path.is_file():
        raise LayoutError(f"no sizing at {path}; run pacro size first")
    try:
        found = json.loads(path.read_text())
        switch = found["switch"]
        width, fingers = float(switch["width_um"]), switch["fingers"]
        side = float(found["side_um"])
        units = found["units"]
    except (ValueError, KeyError, TypeError) as error:
        raise LayoutError(f"{path} holds no switch width and finger count or unit side ({error})") from None
    for what, value in (("switch fingers", fingers), ("units", units)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise LayoutError(f"{path}: {what} = {value!r} is not a whole number")
    return {f"{DESIGN}_tswitch": dict(width=width, fingers=fingers),
            f"{DESIGN}_cunit": dict(width=side, length=side),
            DESIGN: dict(switch_width=width, switch_fingers=fingers, side=side, units=units)}


def drawers(sizing, description):
    """Each drawn cell's drawing, which also lists the guard rings it names into rings."""
    from pacro.layout import cunit, ramp, source, tswitch

    sizes = sized(sizing)
    return {
        f"{DESIGN}_tswitch": lambda layout, rings: tswitch.draw(layout, **sizes[f"{DESIGN}_tswitch"], rings=rings),
        f"{DESIGN}_cunit": lambda layout, rings: cunit.draw(layout, **sizes[f"{DESIGN}_cunit"], rings=rings),
        f"{DESIGN}_source": lambda layout, rings: source.draw_from(layout, description, f"{DESIGN}_source",
                                                                   rings=rings),
        DESIGN: lambda layout, rings: ramp.draw(layout, description, DESIGN, **sizes[DESIGN], rings=rings),
    }


def build(out_dir, names=None, sizing=SIZING, description=DESCRIPTION):
    out_dir = pathlib.Path(out_dir)
    found = drawers(sizing, description)
    if names:
        missing = set(names) - set(found)
        if missing:
            raise RuntimeError(f"no drawn cell named {', '.join(sorted(missing))}")
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, draw in found.items():
        if names and name not in names:
            continue
        layout = new_layout()
        rings = []
        cell = draw(layout, rings)
        if cell.name != name:
            raise RuntimeError(f"the drawing of {name} made {cell.name}")
        path = out_dir / f"{name}.gds"
        layout.write(str(path))
        # the guard rings the drawing names, for pacro rings
        (out_dir / f"{name}.rings.json").write_text(json.dumps(
            {"generated": "by pacro layout; guard rings named by the layout code", "cell": name, "rings": rings},
            indent=1) + "\n")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacro layout", description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--sizing", default=str(SIZING), help="sizing.json written by pacro size")
    parser.add_argument("--description", default=str(DESCRIPTION), help="cells.json written by pacro size")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for path in build(args.out, args.cells, args.sizing, args.description):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
