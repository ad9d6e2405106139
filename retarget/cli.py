"""retarget command."""

import argparse
import json
import sys
import time
from pathlib import Path

from . import RetargetError, layout, lef, netlist, rules, row as row_module, settings as settings_module, source, tech as tech_module, write
from .compact import Context, RoundLimit, compact
from .solve import PositiveCycle


def parse(argv):
    parser = argparse.ArgumentParser(prog="retarget", description="Migrate loose lambda sources into SG13G2 cells.")
    parser.add_argument("settings", nargs="+", type=Path, help="cell settings files (source/CELL.toml)")
    parser.add_argument("--row", type=Path, default=Path("rows/sable8t.toml"))
    parser.add_argument("--rules", type=Path, default=Path("rules/sg13g2.rules"))
    parser.add_argument("--kit", default=tech_module.KIT_NAME)
    parser.add_argument("--out", type=Path, default=Path("build/gds"), help="folder for sable8t_CELL.gds")
    parser.add_argument("--lef", type=Path, default=Path("build/lef"), help="folder for sable8t_CELL.lef")
    parser.add_argument("--report", type=Path, default=Path("build/report"), help="folder for CELL.json")
    parser.add_argument("--rounds", type=int, default=None,
                        help="round limit in place of the one the wide-metal states set, for tests and diagnosis")
    return parser.parse_args(argv)


def run_cell(path, args, tech, row, rule_list, classes):
    name = settings_module.cell_name(path, row)
    gds = args.out / f"{name}.gds"
    abstract = args.lef / f"{name}.lef"

    # remove stale views, so a failed run leaves none behind
    gds.unlink(missing_ok=True)
    abstract.unlink(missing_ok=True)
    settings = settings_module.read(path, row)
    started = time.monotonic()
    drawn = source.read(settings.source, row.lambda_nm)
    cell = layout.build(drawn, settings, row, classes)
    netlist.check(drawn, settings)
    context = Context(rule_list, row, row.landing(tech), sheet=tech.sheet_mohm)
    result = compact(cell, context, args.rounds)
    write.write(cell, result, tech, row, gds)
    directions = {pin.name: pin.direction for pin in settings.pins.values()}
    try:
        lef.write_lef(gds, abstract, directions, site=row.site, tech=tech)
    except RetargetError:
        gds.unlink(missing_ok=True)
        raise
    record = {
        "cell": settings.cell,
        "width_nm": result.width,
        "height_nm": result.height,
        "rounds": result.rounds,
        "descents": result.descents,
        "states": [
            {"rectangle": rectangle.where(row.lambda_nm), "first": rectangle.first, "final": rectangle.state}
            for rectangle in result.states
        ],
        "passes": [vars(item) for item in result.passes],
        "seconds": round(time.monotonic() - started, 2),
        "stage_seconds": {stage: round(value, 3) for stage, value in result.seconds.items()},
    }
    args.report.mkdir(parents=True, exist_ok=True)
    (args.report / f"{settings.cell}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"retarget: {settings.cell} {result.width / 1000:.2f} x {result.height / 1000:.2f} um -> {gds}")


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        tech = tech_module.load(args.kit)
        row = row_module.read(args.row)
        rule_list, classes = rules.read(args.rules, tech)
        for path in args.settings:
            run_cell(path, args, tech, row, rule_list, classes)
    except PositiveCycle as error:
        print(f"retarget: {error}", file=sys.stderr)
        return 2
    except RoundLimit as error:
        print(f"retarget: {error}", file=sys.stderr)
        return 3
    except RetargetError as error:
        print(f"retarget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
