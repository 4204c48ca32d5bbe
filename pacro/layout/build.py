"""Write the GDS of every drawn cell."""

import argparse
import importlib
import json
import pathlib
import sys

from pacro.layout.draw import LayoutError, new_layout

SIZING = pathlib.Path("build/ramp12/sizing.json")

CELL_MODULES = [
    "pacro.layout.mirror",
    "pacro.layout.tswitch",
    "pacro.layout.cunit",
]


def sized(sizing=SIZING):
    """Sizes of the drawn cells that pacro size chooses, by cell name."""
    path = pathlib.Path(sizing)
    if not path.is_file():
        raise LayoutError(f"no sizing at {path}; run pacro size first")
    try:
        switch = json.loads(path.read_text())["switch"]
        width, fingers = float(switch["width_um"]), switch["fingers"]
    except (ValueError, KeyError, TypeError) as error:
        raise LayoutError(f"{path} holds no switch width and finger count ({error})") from None
    if not isinstance(fingers, int) or isinstance(fingers, bool):
        raise LayoutError(f"{path}: switch fingers = {fingers!r} is not a whole number")
    return {"ramp12_tswitch": dict(width=width, fingers=fingers)}


def build(out_dir, names=None, sizing=SIZING):
    out_dir = pathlib.Path(out_dir)
    sizes = sized(sizing)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for module_name in CELL_MODULES:
        module = importlib.import_module(module_name)
        if names and module.CELL not in names:
            continue
        layout = new_layout()
        cell = module.draw(layout, **sizes.get(module.CELL, {}))
        if cell.name != module.CELL:
            raise RuntimeError(f"{module_name} drew {cell.name}, not {module.CELL}")
        path = out_dir / f"{module.CELL}.gds"
        layout.write(str(path))
        written.append(path)
    if names:
        missing = set(names) - {path.stem for path in written}
        if missing:
            raise RuntimeError(f"no drawn cell named {', '.join(sorted(missing))}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacro layout", description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--sizing", default=str(SIZING), help="sizing.json written by pacro size")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for path in build(args.out, args.cells, args.sizing):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
