# ============================================================================
# cli.py  tumsize command line
# ============================================================================
import argparse
import sys
from pathlib import Path

from . import kit as kitmod
from . import lut
from .extract import ExtractError
from .layout.run import LayoutError
from .netlist import NetlistError
from .spec import SpecError


class UsageError(Exception):
    pass


# ----------------------------------------------------------------------------
# List values
# ----------------------------------------------------------------------------
def split_list(text, what):
    items = [item.strip() for item in text.split(",")]
    if not text.strip() or any(not item for item in items):
        raise UsageError(f"--{what}: {text!r} is not a comma-separated list")
    return items


def number_list(text, what):
    values = []
    for item in split_list(text, what):
        try:
            values.append(float(item))
        except ValueError as err:
            raise UsageError(f"--{what}: {item!r} is not a number") from err
    return values


def join_option_values(argv, takes_value):
    """Bind '--temps -20,27,85' so that argparse reads -20,27,85 as the value."""
    joined, index = [], 0
    while index < len(argv):
        word = argv[index]
        following = argv[index + 1] if index + 1 < len(argv) else None
        if (word in takes_value and following is not None
                and following.startswith("-") and following[1:2].isdigit()):
            joined.append(f"{word}={following}")
            index += 2
        else:
            joined.append(word)
            index += 1
    return joined


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def command_lut(args):
    devices = split_list(args.device, "device")
    corners = split_list(args.corners, "corners")
    temps = number_list(args.temps, "temps")
    if len(set(temps)) != len(temps):
        raise UsageError("--temps: a temperature is given twice")
    lut.build(devices, corners, temps, args.out, jobs=args.jobs, kit=args.kit)
    return 0


CELL_KINDS = ("ota", "comparator", "bias", "switches", "capacitors", "clockgen", "mod2")


def command_size(args):
    from . import netlist
    from .size import bias as size_bias
    from .size import capacitors as size_capacitors
    from .size import clockgen as size_clockgen
    from .size import comparator as size_comparator
    from .size import mod2 as size_mod2
    from .size import ota as size_ota
    from .size import switches as size_switches
    from .spec import read_design

    design = read_design(args.spec)
    kitmod.check_kit(design.kit)
    out = Path(args.out)
    if args.cell not in CELL_KINDS:
        raise UsageError(f"size {args.cell}: the cells are {', '.join(CELL_KINDS)}")
    if args.fast_start and args.cell != "bias":
        raise UsageError("--fast-start belongs to size bias")
    records, problems, table = {}, [], None
    if args.cell in ("capacitors", "mod2"):
        nmos = pmos = None
    else:
        nmos = lut.Table(lut.table_path(args.lut, "sg13_hv_nmos", "mos_tt"))
        pmos = lut.Table(lut.table_path(args.lut, "sg13_hv_pmos", "mos_tt"))

    if args.cell == "ota":
        unit = size_ota.common_unit(design.otas.values())
        for name, target in design.otas.items():
            record = size_ota.size_ota(target, nmos, pmos, design.vdd, unit)
            records[name] = record
            problems += [f"{name}: {text}" for text in size_ota.check(record, target)]
        table = netlist.report_table(records)
    elif args.cell == "bias":
        if design.bias is None:
            raise UsageError(f"{args.spec} has no [bias] table")
        record = size_bias.size_bias(design.bias, design.otas.values(), nmos, pmos, design.vdd,
                                     fast_start=args.fast_start)
        records["bias"] = record
        problems += [f"bias: {text}" for text in size_bias.check(record, design.bias)]
        table = netlist.bias_table(record)
    elif args.cell == "comparator":
        record = size_comparator.size_comparator(design.comparator, nmos, pmos, design.vdd)
        records["comparator"] = record
        problems += [f"comparator: {text}"
                     for text in size_comparator.check(record, design.comparator)]
        table = netlist.comparator_table(record)
    elif args.cell == "switches":
        if design.switches is None:
            raise UsageError(f"{args.spec} has no [switches] table")
        tables = size_switches.load_tables(args.lut)
        for name in size_switches.PORTS:
            record = size_switches.size_switches(name, design.capacitors, design.switches,
                                                 tables, design.vdd)
            records[name] = record
            problems += [f"{name}: {text}" for text in size_switches.check(record)]
        table = netlist.switch_table(records)
    elif args.cell == "capacitors":
        for name in size_capacitors.PORTS:
            records[name] = size_capacitors.size_capacitors(name, design.capacitors)
        table = netlist.capacitor_table(records)
    elif args.cell == "clockgen":
        if design.clockgen is None or design.comparator is None:
            raise UsageError(f"{args.spec} needs [clockgen] and [comparator] tables")
        tables = size_switches.load_tables(args.lut)
        record = size_clockgen.size_clockgen(design.clockgen, design.comparator.decision_ns,
                                             tables, design.vdd)
        records["clockgen"] = record
        problems += [f"clockgen: {text}" for text in size_clockgen.check(record)]
        table = netlist.clockgen_table(record)
    else:
        sized = netlist.read_sizing(out)
        cells = {name: record for kind in CELL_KINDS if kind != "mod2"
                 for name, record in sized.get(kind, {}).items()}
        records["mod2"] = size_mod2.size_mod2(cells)
        problems += [f"mod2: {text}" for text in size_mod2.check(records["mod2"], cells)]
        table = netlist.instance_table(records["mod2"], cells)

    netlist.write_sizing(out, args.cell, records)
    for name, record in records.items():
        netlist.write_cell(out, name, record, design.kit)
    print(table)
    for text in problems:
        print(f"warning: {text}")
    return 0


def command_plan(args):
    import json

    from . import plan as planmod
    from .spec import read_design

    design = read_design(args.spec)
    sizing_path = Path(args.sizing)
    sizing = json.loads(sizing_path.read_text()) if sizing_path.is_file() else None
    plan = planmod.make_plan(design, sizing)
    path = planmod.write(plan, args.out)
    print(planmod.report(plan))
    if sizing is None:
        print(f"\nno {sizing_path}: the OTA targets are held to the design inputs only")
    print(f"\nplan written to {path}")
    return 0


def command_layout(args):
    from .layout import run as layout_run

    cells = split_list(args.cells, "cells") if args.cells else None
    for path in layout_run.build(Path(args.build), cells):
        print(f"layout {path}")
    return 0


def command_extract(args):
    from . import extract
    from .layout import run as layout_run
    from .netlist import read_sizing

    build = Path(args.build)
    cells = (split_list(args.cells, "cells") if args.cells
             else list(layout_run.cells_of(read_sizing(build))))
    out = Path(args.out) if args.out else build / "extracted"
    summaries = extract.extract(cells, build, out, engine=args.engine, kpex=args.kpex,
                                jobs=args.jobs)
    print(extract.summary_table(summaries))
    for item in summaries:
        if not item["matched"]:
            print(f"warning: {item['cell']}: the extracted netlist does not match the "
                  f"schematic, so its inner nets keep layout names", file=sys.stderr)
    print(f"netlists written to {out}")
    return 0


def command_predict(args):
    from . import predict

    build = Path(args.build)
    try:
        rows = predict.check(build, build / "prediction", args.corner)
        scored, worst, failed = predict.judge(rows)
    except (predict.PredictionError, kitmod.KitError) as err:
        print(f"prediction check: cannot run: {err}", file=sys.stderr)
        return 1
    print(predict.report(scored, worst, failed))
    return 1 if failed else 0


def command_sndr(args):
    from . import deck
    from . import sndr

    build = Path(args.build)
    cells = [build / "spice" / f"{name}.spice" for name in sndr.CELLS]
    corners = deck.read_corners(args.limits)
    if args.corner not in corners:
        raise UsageError(f"--corner: no corner {args.corner!r} in {args.limits}")
    try:
        report = sndr.run(Path(args.bench), cells, corners[args.corner], Path(args.out),
                          cycles=args.cycles)
    except (sndr.SndrError, deck.DeckError, kitmod.KitError) as err:
        print(f"sndr: cannot run: {err}", file=sys.stderr)
        return 1
    print(sndr.report(report))
    return 0 if report["node"] is None else 1


def command_percycle(args):
    from . import deck
    from . import percycle
    from . import sndr

    build = Path(args.build)
    cells = [build / "spice" / f"{name}.spice" for name in sndr.CELLS]
    corners = deck.read_corners(args.limits)
    if args.corner not in corners:
        raise UsageError(f"--corner: no corner {args.corner!r} in {args.limits}")
    try:
        result, closed, runs = percycle.run_forced(Path(args.bench), cells, corners[args.corner],
                                                   Path(args.out), args.cycles)
    except (percycle.PerCycleError, sndr.SndrError, deck.DeckError, kitmod.KitError) as err:
        print(f"percycle: cannot run: {err}", file=sys.stderr)
        return 1
    print(sndr.report(closed).splitlines()[0].replace("corner", "closed loop at", 1))
    for name, found in runs.items():
        print(sndr.report(found).splitlines()[0].replace("corner", f"{name} at", 1))
    print(percycle.report(result))
    return 0 if result.passed else 1


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------
VALUE_OPTIONS = ("--device", "--corners", "--temps", "--kit", "--out", "--jobs", "--lut",
                 "--cells", "--sizing", "--engine", "--kpex", "--corner", "--cycles", "--bench",
                 "--limits")


def make_parser():
    parser = argparse.ArgumentParser(prog="tumsize", description=(
        "Sizes, draws and signs off switched-capacitor delta-sigma modulators on IHP SG13G2."))
    commands = parser.add_subparsers(dest="command", required=True)

    lut_parser = commands.add_parser("lut", help="gm/ID tables from ngspice")
    lut_parser.add_argument("--device", required=True, help="sg13_hv_nmos, sg13_hv_pmos or both")
    lut_parser.add_argument("--corners", default="mos_tt", help="e.g. mos_tt,mos_ss,mos_ff")
    lut_parser.add_argument("--temps", default="27", help="e.g. -20,27,85")
    lut_parser.add_argument("--kit", default="ihp-sg13g2")
    lut_parser.add_argument("--out", default="build/lut")
    lut_parser.add_argument("--jobs", type=int, default=None)
    lut_parser.set_defaults(run=command_lut)

    size_parser = commands.add_parser("size", help="size a cell and write its netlist")
    size_parser.add_argument("cell", help=", ".join(CELL_KINDS))
    size_parser.add_argument("--fast-start", action="store_true",
                             help="bias: add the fast-start divider and its one-shot")
    size_parser.add_argument("spec", help="design inputs, e.g. specs/motion_adc.toml")
    size_parser.add_argument("--out", default="build/mod2")
    size_parser.add_argument("--lut", default="build/lut")
    size_parser.set_defaults(run=command_size)

    plan_parser = commands.add_parser("plan", help="loop coefficients, capacitors and budgets")
    plan_parser.add_argument("spec", help="design inputs, e.g. specs/motion_adc.toml")
    plan_parser.add_argument("--out", default="build/mod2")
    plan_parser.add_argument("--sizing", default="build/mod2/sizing.json")
    plan_parser.set_defaults(run=command_plan)

    layout_parser = commands.add_parser("layout", help="draw the layouts of a build")
    layout_parser.add_argument("build", help="e.g. build/mod2")
    layout_parser.add_argument("--cells", default=None)
    layout_parser.set_defaults(run=command_layout)

    extract_parser = commands.add_parser("extract", help="wiring capacitance, fingers merged")
    extract_parser.add_argument("build", help="e.g. build/mod2")
    extract_parser.add_argument("--engine", choices=("kpex", "stack"), default="kpex")
    extract_parser.add_argument("--cells", default=None)
    extract_parser.add_argument("--out", default=None, help="default BUILD/extracted")
    extract_parser.add_argument("--kpex", default="build/kpex/bin/kpex")
    extract_parser.add_argument("--jobs", type=int, default=None)
    extract_parser.set_defaults(run=command_extract)

    predict_parser = commands.add_parser("predict", help="sizing predictions against ngspice")
    predict_parser.add_argument("build", help="e.g. build/mod2")
    predict_parser.add_argument("--corner", default="tt")
    predict_parser.set_defaults(run=command_predict)

    sndr_parser = commands.add_parser("sndr", help="one sndr bench run of the mod2 schematic")
    sndr_parser.add_argument("build", help="e.g. build/mod2")
    sndr_parser.add_argument("--corner", default="tt")
    sndr_parser.add_argument("--cycles", type=int, default=None,
                             help="clocks after the release; the deck's 4160 unless given")
    sndr_parser.add_argument("--bench", default="benches/sndr.sp")
    sndr_parser.add_argument("--limits", default="signoff/mod2.limits.toml")
    sndr_parser.add_argument("--out", default="build/sndr-schematic")
    sndr_parser.set_defaults(run=command_sndr)

    percycle_parser = commands.add_parser(
        "percycle", help="forced-sequence runs of the mod2 schematic at two step settings")
    percycle_parser.add_argument("build", help="e.g. build/mod2")
    percycle_parser.add_argument("--corner", default="tt")
    percycle_parser.add_argument("--cycles", type=int, default=120)
    percycle_parser.add_argument("--bench", default="benches/sndr.sp")
    percycle_parser.add_argument("--limits", default="signoff/mod2.limits.toml")
    percycle_parser.add_argument("--out", default="build/percycle")
    percycle_parser.set_defaults(run=command_percycle)
    return parser


def main(argv=None):
    parser = make_parser()
    argv = list(sys.argv[1:] if argv is None else argv)
    args = parser.parse_args(join_option_values(argv, VALUE_OPTIONS))
    try:
        return args.run(args)
    except (UsageError, SpecError, lut.LutError, kitmod.KitError, ExtractError,
            NetlistError, LayoutError) as err:
        print(f"tumsize: error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
