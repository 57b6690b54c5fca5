import argparse
import sys

from . import KIT
from .errors import UcslicesError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucslices")
    parser.add_argument("--kit", default=KIT, help="process kit (only ihp-sg13g2)")
    parser.add_argument("--template", default=None, help="slice template TOML")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="layout and LEF of one cell")
    build.add_argument("cell")

    char = commands.add_parser("char", help="characterise the built cells at one corner")
    char.add_argument("--corner", required=True, choices=["typ", "slow"])
    char.add_argument("cells", nargs="*", help="cells to characterise (default: all)")
    char.add_argument("--netlists", default=None, help="folder of CELL.spice (default: build/extracted)")
    char.add_argument("--lefs", default=None, help="folder of CELL.lef (default: build/lef)")
    char.add_argument("--jobs", type=int, default=None, help="ngspice sessions at a time (default: 2)")

    verilog = commands.add_parser("verilog", help="Verilog models from the CML tables and Liberty files")
    verilog.add_argument("cells", nargs="*", help="cells to write (default: all)")

    hand = commands.add_parser("hand", help="char table beside the hand sizing figures")
    hand.add_argument("--corner", required=True, choices=["typ", "slow"])
    hand.add_argument("cells", nargs="*", help="cells to compare (default: those of the table without modes)")

    commands.add_parser("known", help="print the cells that char and verilog know")

    args = parser.parse_args(argv)
    if args.kit != KIT:
        print(f"error: kit {args.kit!r} is not supported, only {KIT}", file=sys.stderr)
        return 2

    try:
        if args.command == "build":
            from .build import build
            build(args.cell, template_path=args.template)
        elif args.command == "char":
            from .char import cmos, mcml, run_cells
            if args.jobs is not None and args.jobs < 1:
                raise UcslicesError(f"--jobs {args.jobs} runs nothing, give 1 or more")
            run_cells(args.corner, args.cells or [*mcml.CELLS, *cmos.CELLS], netlists=args.netlists, lefs=args.lefs,
                      jobs=args.jobs)
        elif args.command == "verilog":
            from .char.verilog import write_all
            write_all(cells=args.cells)
        elif args.command == "known":
            from .char import cmos, mcml
            print(" ".join([*mcml.CELLS, *cmos.CELLS]))
        elif args.command == "hand":
            from .char import hand, mcml, table
            path = f"build/char/mcml_{args.corner}.csv"
            rows = table.read(path)
            found = {cell for cell, _ in rows}
            missing = [cell for cell in args.cells if cell not in found]
            if missing:
                raise UcslicesError(f"{path} has no row for {', '.join(missing)}")
            # the hand figures are a buffer's, so a cell with mode bits is compared only when named
            cells = args.cells or list(dict.fromkeys(cell for cell, mode in rows if mode == mcml.PLAIN))
            for cell in cells:
                for row in table.of_cell(rows, cell, path).values():
                    print("\n".join(hand.compare(row, hand.design(cell))))
    except UcslicesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"interrupted: {args.command} stopped", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
