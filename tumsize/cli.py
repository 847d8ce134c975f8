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


def command_size(args):
    from . import netlist
    from .size import bias as size_bias
    from .size import comparator as size_comparator
    from .size import ota as size_ota
    from .spec import read_design

    design = read_design(args.spec)
    kitmod.check_kit(design.kit)
    out = Path(args.out)
    if args.cell not in ("ota", "comparator", "bias"):
        raise UsageError(f"size {args.cell} is not built yet; ota, comparator and bias are")
    if args.fast_start and args.cell != "bias":
        raise UsageError("--fast-start belongs to size bias")
    nmos = lut.Table(lut.table_path(args.lut, "sg13_hv_nmos", "mos_tt"))
    pmos = lut.Table(lut.table_path(args.lut, "sg13_hv_pmos", "mos_tt"))
    records, problems = {}, []
    if args.cell == "ota":
        unit = size_ota.common_unit(design.otas.values())
        for name, target in design.otas.items():
            record = size_ota.size_ota(target, nmos, pmos, design.vdd, unit)
            records[name] = record
            problems += [f"{name}: {text}" for text in size_ota.check(record, target)]
    elif args.cell == "bias":
        if design.bias is None:
            raise UsageError(f"{args.spec} has no [bias] table")
        record = size_bias.size_bias(design.bias, design.otas.values(), nmos, pmos, design.vdd,
                                     fast_start=args.fast_start)
        records["bias"] = record
        problems += [f"bias: {text}" for text in size_bias.check(record, design.bias)]
    else:
        record = size_comparator.size_comparator(design.comparator, nmos, pmos, design.vdd)
        records["comparator"] = record
        problems += [f"comparator: {text}"
                     for text in size_comparator.check(record, design.comparator)]
    netlist.write_sizing(out, args.cell, records)
    for name, record in records.items():
        netlist.write_cell(out, name, record, design.kit)
    tables = {"ota": lambda: netlist.report_table(records),
              "bias": lambda: netlist.bias_table(records["bias"]),
              "comparator": lambda: netlist.comparator_table(records["comparator"])}
    print(tables[args.cell]())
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


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------
VALUE_OPTIONS = ("--device", "--corners", "--temps", "--kit", "--out", "--jobs", "--lut",
                 "--cells", "--sizing", "--engine", "--kpex", "--corner")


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
    size_parser.add_argument("cell", help="ota, comparator or bias")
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
