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
    build.add_argument("--variant", choices=["min"], default=None,
                       help="min: the minimum-rule variant, under build/variants/")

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

    balance = commands.add_parser("balance", help="coupling of each differential pair into the bias lines")
    balance.add_argument("cells", nargs="+")
    balance.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice")
    balance.add_argument("--pending", default="signoff/pending", help="list of known misses (rows balance:CELL)")

    commands.add_parser("known", help="print the cells that char and verilog know")

    area = commands.add_parser("area", help="the table of cell areas in doc/area.md, from signoff's reports")
    area.add_argument("--report", default="build/signoff/ucslices/report.json", help="the cells' signoff report")
    area.add_argument("--variants", default="build/signoff/variants/report.json",
                      help="the minimum-rule variants' signoff report")
    area.add_argument("--doc", default="doc/area.md", help="the document whose table is rewritten")

    headroom = commands.add_parser("headroom", help="Vds - Vdsat of every stacked device of the MCML gates")
    headroom.add_argument("--corner", required=True, help="corner of the limits files (typ, slow, fast, sf, fs)")
    headroom.add_argument("cells", nargs="*", help="cells to run (default: all that have a bench)")
    headroom.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice")

    density = commands.add_parser("density", help="DC current density and rail drop of a routed block's supply")
    density.add_argument("def_file", metavar="DEF", help="routed block")
    density.add_argument("--currents", action="append", required=True,
                         help="CSV of cell, pin and current_ua, once per file")
    density.add_argument("--lef", action="append", default=[], help="cell LEF, once per file")
    density.add_argument("--tech-lef", default=None, help="technology LEF (default: the kit's)")
    density.add_argument("--nets", default="VDD,VSS", help="comma-separated supply nets")
    density.add_argument("--gds", default="build/gds/{cell}.gds", help="cell GDS, for the via stacks in a cell")
    density.add_argument("--temp", type=float, default=125.0, help="temperature of the sheet resistance, C")
    density.add_argument("--report", default=None, help="segment CSV (default: build/density/DESIGN.csv)")

    slice_ = commands.add_parser("slice", help="tile the lane core and route the slice block")
    slice_.add_argument("--lanes", type=int, required=True, help="lanes in the slice (only 1 so far)")

    args = parser.parse_args(argv)
    if args.kit != KIT:
        print(f"error: kit {args.kit!r} is not supported, only {KIT}", file=sys.stderr)
        return 2

    try:
        if args.command == "build":
            from .build import build
            build(args.cell, template_path=args.template, variant=args.variant)
        elif args.command == "slice":
            from .slice import run
            run(args.lanes, template_path=args.template)
        elif args.command == "char":
            from .char import cmos, mcml, run_cells
            if args.jobs is not None and args.jobs < 1:
                raise UcslicesError(f"--jobs {args.jobs} runs nothing, give 1 or more")
            run_cells(args.corner, args.cells or [*mcml.CELLS, *cmos.CELLS], netlists=args.netlists, lefs=args.lefs,
                      jobs=args.jobs)
        elif args.command == "verilog":
            from .char.verilog import write_all
            write_all(cells=args.cells)
        elif args.command == "balance":
            from .balance import run
            report, failures = run(args.cells, netlists=args.netlists, pending=args.pending)
            print("\n".join(report))
            if failures:
                raise UcslicesError("; ".join(failures))
        elif args.command == "area":
            from . import area
            lines, without = area.run(args.report, args.variants, doc=args.doc)
            print(f"wrote the table of {len(lines) - 4} cells in {args.doc}")
            if without:
                print(f"no minimum-rule variant yet: {', '.join(without)}")
        elif args.command == "known":
            from .char import cmos, mcml
            print(" ".join([*mcml.CELLS, *cmos.CELLS]))
        elif args.command == "headroom":
            from . import headroom as check
            found, table, supplies = check.run(args.corner, args.cells or list(check.CELLS), netlists=args.netlists)
            check.report(found, table)
            for path in check.write(found, table, supplies):
                print(f"wrote {path}")
            missed = [row for row in table if row.failed()]
            if missed:
                print(f"error: {len(missed)} devices miss their headroom budget", file=sys.stderr)
                return 1
        elif args.command == "density":
            from pathlib import Path

            from . import density as check
            report = args.report or f"build/density/{Path(args.def_file).stem}.csv"
            tech = args.tech_lef or str(check.kit_lef())
            nets = [net for net in args.nets.split(",") if net]
            _, _, over = check.check(args.def_file, [tech, *args.lef], args.currents, nets=nets, gds=args.gds,
                                     temp=args.temp, report=report)
            if over:
                print(f"error: {len(over)} segments over their DC limit", file=sys.stderr)
                return 1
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
