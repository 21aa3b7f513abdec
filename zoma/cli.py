from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from zoma import cells as celldefs
from zoma import kit as kitmod
from zoma import liberty, nldm

DEFAULT_CELL = "sky130_fd_sc_hd__dfrtp_2"


def _cells(args) -> int:
    kit = kitmod.open_kit()
    corner = nldm.open_corner(kit, args.corner)
    descriptions = celldefs.load_cells()
    build = Path(args.build)
    names = args.cell or [DEFAULT_CELL]
    for name in names:
        if name not in descriptions:
            raise SystemExit(f"zoma: no description of {name} in cells.toml")
    for name in names:
        start = time.monotonic()
        netlist = build / "netlists" / f"{name}.spice"
        if args.fresh_netlist or not netlist.exists():
            kitmod.copy_cell_netlist(kit, name, build / "netlists")
            print(f"{name}: copied the kit's netlist to {netlist}")
        tables = nldm.characterise(kit, corner, descriptions[name], netlist, jobs=args.jobs, build=build)
        command = f"zoma cells{' --nominal' if args.nominal else ''} --cell {name} --corner {corner.name}"
        path = liberty.write(tables, build / "lib" / corner.name / f"{name}.lib", command)
        elapsed = time.monotonic() - start
        print(f"{name} {corner.name}: {tables.decks} decks, {tables.simulated} simulated, "
              f"{tables.points} points a deck, {elapsed:.1f} s, wrote {path}")
        if not args.nominal:
            print(f"{name} {corner.name}: sigma tables are not built yet (signoff/pending)")
    return 0


def _study(args) -> int:
    args.cell = [DEFAULT_CELL]
    args.corner = "tt"
    args.nominal = False
    args.fresh_netlist = True
    status = _cells(args)
    print("not built yet, see signoff/pending: device sweeps, VT extraction, Monte Carlo, "
          "mismatch fits, variance components, look-up tables, sigma tables, timed paths, report")
    return status


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="zoma")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="characterise cells and write Liberty")
    cells.add_argument("--cell", action="append", help="full cell name; default " + DEFAULT_CELL)
    cells.add_argument("--corner", default="tt")
    cells.add_argument("--nominal", action="store_true", help="nominal tables only, no sigma tables")
    cells.add_argument("--fresh-netlist", action="store_true",
                       help="copy the kit's netlist again; otherwise an existing build/netlists copy is used as it stands")
    cells.add_argument("--jobs", type=int, default=os.cpu_count())
    cells.add_argument("--build", default="build")
    cells.set_defaults(run=_cells)

    study = commands.add_parser("study", help="the default job: dfrtp_2 at tt")
    study.add_argument("--all", action="store_true", help="every built part (the same as the default job today)")
    study.add_argument("--jobs", type=int, default=os.cpu_count())
    study.add_argument("--build", default="build")
    study.set_defaults(run=_study)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
