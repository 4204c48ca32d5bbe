"""Write the GDS of every drawn cell."""

import argparse
import importlib
import pathlib
import sys

from pacro.layout.draw import new_layout

CELL_MODULES = [
    "pacro.layout.mirror",
    "pacro.layout.tswitch",
    "pacro.layout.cunit",
]


def build(out_dir, names=None):
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for module_name in CELL_MODULES:
        module = importlib.import_module(module_name)
        if names and module.CELL not in names:
            continue
        layout = new_layout()
        cell = module.draw(layout)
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
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for path in build(args.out, args.cells):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
