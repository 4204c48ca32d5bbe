"""Command line of Pacro."""

import sys

COMMANDS = {
    "layout": ("pacro.layout.build", "draw every cell into build/gds"),
    "tables": ("pacro.tables", "sweep both devices at every corner into build/tables"),
    "plots": ("pacro.plots", "draw the table plots of doc/tables.md from build/tables"),
    "size": ("pacro.ramp.size", "size a ramp design from its design file, with predictions and schematics"),
    "predict": ("pacro.ramp.predict", "hold the predictions of size against the last signoff run and a .noise"),
    "rules": ("pacro.rules", "run our LU.b and wide-line spacing checks on the top cell of each GDS"),
    "rings": ("pacro.rings", "check that every guard ring that pacro layout names beside each GDS is closed"),
    "antenna": ("pacro.antenna", "run the kit's antenna deck on the top cell of each GDS"),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help", "help"):
        print("usage: pacro COMMAND [options]\n")
        for name, (_, text) in COMMANDS.items():
            print(f"  {name:10s} {text}")
        return 0 if argv else 2
    name = argv.pop(0)
    if name not in COMMANDS:
        print(f"pacro: unknown command {name!r}", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[name][0], fromlist=["main"])
    return module.main(argv)


if __name__ == "__main__":
    sys.exit(main())
