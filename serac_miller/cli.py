"""The serac-miller command."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from . import gmid, netlist, ngspice, nmc, objective, si, sizing, sizing_record, targets
from .elements import SizingError
from .layout import write

SIZING = "designs/ota3/sizing.json"
RECORD = "doc/nmc_model.rst"

UNITS = {
    "gm": "S",
    "cm": "F",
    "wn": "rad/s",
    "gbw": "Hz",
    "ugf": "Hz",
    "pm": "deg",
    "gain_db": "dB",
    "sr": "V/s",
    "tau": "s",
    "rise_time": "s",
    "slew_vus": "V/us",
}

NMC_FIELDS = ("gm1", "gm2", "zeta", "pm", "cl", "cm1", "gbw", "c1", "c2", "stage_gain")
SEARCH_FIELDS = ("gm1", "gm3", "zeta", "pm", "cl", "c1", "c2", "stage_gain", "ratio")
SLEW_FIELDS = ("i17", "i15", "i1_peak", "cm2", "cl", "step", "ugf", "beta")


def unit(name):
    for prefix, symbol in UNITS.items():
        if name == prefix or name.startswith(prefix):
            return symbol
    return ""


def show(name, value):
    symbol = unit(name)
    if symbol:
        print(f"{name} = {si.engineering(value)} {symbol}")
    else:
        print(f"{name} = {value:.5g}")


def inputs(args, fields):
    """Values from --from FILE, then from the options, each read with its SPICE suffix."""
    values = {}
    if args.source is not None:
        path = Path(args.source)
        try:
            text = path.read_text()
        except OSError as error:
            raise nmc.NmcError(f"{path}: cannot be read ({error.strerror})") from error
        try:
            table = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise nmc.NmcError(f"{path}: not valid TOML ({error})") from error
        for key in table:
            if key not in fields:
                raise nmc.NmcError(f"{path}: {key}: not a field of this command ({', '.join(fields)})")
        values.update(table)
    for field in fields:
        given = getattr(args, field, None)
        if given is not None:
            values[field] = given
    parsed = {}
    for field, value in values.items():
        if field == "stage_gain":
            gains = value if isinstance(value, list) else [value]
            parsed[field] = tuple(si.parse(field, gain) for gain in gains)
        else:
            parsed[field] = si.parse(field, value)
    return parsed


def require(values, *fields):
    for field in fields:
        if field not in values:
            raise nmc.NmcError(f"{field}: missing")


def run_nmc(args):
    values = inputs(args, NMC_FIELDS)
    require(values, "gm1", "gm2", "zeta", "pm", "cl")
    results = nmc.acceptance(
        values["gm1"],
        values["gm2"],
        values["zeta"],
        values["pm"],
        values["cl"],
        cm1_value=values.get("cm1"),
        gbw=values.get("gbw"),
        c1=values.get("c1", 0.0),
        c2=values.get("c2", 0.0),
        gains_db=values.get("stage_gain", (40.0,)),
    )
    for name in ("gm3", "cm1", "cm2", "cm2_exact", "cm2_printed"):
        show(name, results[name])
    show("zeta", results["zeta_leading"])
    for name in ("zeta_exact", "zeta_printed", "wn", "gbw", "pm_eq9", "gain_db", "ugf_full", "pm_full", "ugf_full_exact", "pm_full_exact"):
        show(name, results[name])
    if nmc.is_paper_point(values["gm1"], values["gm2"], values["zeta"], values["pm"], values["cl"]):
        for name, value in nmc.PAPER_ROUNDED.items():
            show(f"{name}_paper", value)


def run_search(args):
    values = inputs(args, SEARCH_FIELDS)
    require(values, "gm1", "gm3", "zeta", "pm", "cl")
    gains = values.get("stage_gain", (40.0,))
    design = nmc.search(
        values["gm1"],
        values["gm3"],
        values["cl"],
        values["zeta"],
        values["pm"],
        c1=values.get("c1", 0.0),
        c2=values.get("c2", 0.0),
        gains_db=gains,
        ratio=values.get("ratio"),
    )
    show("ratio", design.ratio)
    show("gm2", design.gm2)
    show("cm1", design.cm1)
    show("cm2", design.cm2)
    show("zeta_full", design.zeta)
    show("zeta_exact", nmc.damping("exact", design.gm2, values["gm3"], design.cm2, values["cl"]))
    show("gain_db", design.gain_db)
    show("ugf_full", design.ugf)
    show("pm_full", design.pm)
    show("gbw", values["gm1"] / (2 * math.pi * design.cm1))
    show("pm_eq9", nmc.pm_eq9(values["gm1"], values["gm3"], design.cm1, values["cl"], values["zeta"]))
    show("cm1_eq9", nmc.cm1_eq9(values["gm1"], values["gm3"], values["cl"], values["zeta"], values["pm"]))


def run_slew(args):
    values = inputs(args, SLEW_FIELDS)
    require(values, "i17", "i15", "i1_peak", "cm2", "cl", "ugf")
    step = values.get("step", 1.0)
    beta = values.get("beta", 1.0)
    sr2, sr3, rate = nmc.slew_rates(values["i17"], values["i15"], values["i1_peak"], values["cm2"], values["cl"])
    tau = 1 / (2 * math.pi * nmc.positive("beta", beta) * nmc.positive("ugf", values["ugf"]))
    show("sr2", sr2)
    show("sr3", sr3)
    show("sr", rate)
    show("tau", tau)
    show("rise_time", nmc.rise_time(step, rate, tau))
    show("slew_vus", nmc.slew_vus(step, rate, tau))


def run_tables(args):
    built = gmid.build(args.out, limits=args.limits, force=args.force)
    print(f"key = {built.key}")
    print(f"runs = {built.runs}")
    print(f"reused = {'yes' if built.reused else 'no'}")
    rows = gmid.flag_rows(built.flags)
    print(f"flags = {len(rows)}")
    for device, condition, where, what, size in rows:
        print(f"flag = {device} {condition}: {what}, {size * 100:.1f} % ({where})")


def run_gmid(args):
    tables = gmid.Tables(args.tables)
    values = tables.lookup(
        args.device,
        args.corner,
        si.parse("l", args.l),
        si.parse("w", args.w),
        si.parse("vgs", args.vgs),
        si.parse("vds", args.vds),
        si.parse("vsb", args.vsb),
    )
    for name, unit_name in gmid.UNITS.items():
        print(f"{name} = {si.engineering(values[name])} {unit_name}")
    print(f"flagged = {'yes' if values['flagged'] else 'no'}")


def run_size(args):
    import os

    from . import stages
    from .files import write_atomic

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set; the MIM constants come from the kit")
    spec = targets.read_spec(args.spec)
    limits = targets.read_limits(args.limits, args.project)
    tables = gmid.Tables(args.tables)
    result = sizing.size(spec, limits, stages.Interpolated(tables), pdk_root)
    command = f"serac-miller size --spec {args.spec}"
    record = sizing.record_of(result, command, args.spec, args.limits, args.project, tables.index["key"])
    text = sizing_record.dump(record)
    report = sizing.report_text(result, record, spec, limits, command)
    write_atomic(args.out, text)
    write_atomic(args.report, report)
    binding = result.binding
    for row, *_ in objective.JUDGED:
        entry = binding[row]
        print(f"{row} = {entry['value']:.4g} {entry['unit']} at {entry['corner']} (limit {entry['limit']:g}, target {entry['target']:g})")
    print(f"binds = {binding['binds']}")
    plan = record["plan"]
    for name, figure, unit in (("settle", "settle_ns", "ns"), ("slew", "slew_vus", "V/us"), ("held_error", "held_error_pct", "%")):
        value = plan.get(f"predicted_{figure}")
        shown = "none" if value is None else f"{value:g} {unit}"
        print(f"predicted {figure} = {shown} at {plan.get(f'predicted_{name}_corner')}")
    print(f"failed_checks = {sum(1 for check in result.checks if check.margin < 0)}")
    print(f"wrote {args.out}")
    print(f"wrote {args.report}")


def value_options(command, fields, text):
    command.add_argument("--from", dest="source", metavar="FILE", help="a TOML file with the same fields")
    for field in fields:
        command.add_argument(f"--{field.replace('_', '-')}", dest=field, help=text.get(field))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="serac-miller")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the cell schematics from the sizing record")
    command.add_argument("--sizing", default=SIZING)
    command.add_argument("--out", default="cells")
    command.add_argument("--benches", default="benches", help="the folder of the benches whose replica lines follow the record")

    command = commands.add_parser("layout", help="draw every cell and write its GDS")
    command.add_argument("--sizing", default=SIZING)
    command.add_argument("--out", default="build/gds")

    command = commands.add_parser("check-layout", help="guard rings and implant layers of drawn cells")
    command.add_argument("gds", nargs="+")

    command = commands.add_parser("nmc", help="gm3, Cm1 and Cm2 from equations (6) to (9), and the full-response phase margin")
    value_options(
        command,
        NMC_FIELDS,
        {
            "gbw": "gain-bandwidth in Hz, in place of --cm1",
            "c1": "stage-1 output capacitance, default 0",
            "c2": "stage-2 output capacitance, default 0",
            "stage_gain": "gain of each stage in dB, one value or three separated by commas, default 40",
            "pm": "phase margin in deg",
        },
    )

    command = commands.add_parser("nmc-search", help="Cm1, gm3/gm2 and Cm2 for a phase margin and damping on the full response")
    value_options(
        command,
        SEARCH_FIELDS,
        {"ratio": "hold gm3/gm2 at this value", "stage_gain": "gain of each stage in dB, default 40", "pm": "phase margin in deg"},
    )

    command = commands.add_parser("slew", help="slew rates of stages 2 and 3 and the predicted slew_vus")
    value_options(
        command,
        SLEW_FIELDS,
        {
            "i17": "stage-2 tail current",
            "i15": "stage-3 load current",
            "i1_peak": "boosted stage-1 current",
            "ugf": "unity-gain frequency of the OTA in Hz",
            "beta": "feedback factor, default 1",
            "step": "differential step in V, default 1",
        },
    )

    command = commands.add_parser("tables", help="build the gm/ID tables, or keep them when their key still matches")
    command.add_argument("--out", default=gmid.TABLES)
    command.add_argument("--limits", default=gmid.LIMITS, help="the corner table that gives the conditions")
    command.add_argument("--force", action="store_true", help="rebuild even when the key matches")

    command = commands.add_parser("gmid", help="every table quantity of one device at one bias, L in um, W in um")
    command.add_argument("device", help="nfet_01v8_lvt or pfet_01v8_lvt")
    command.add_argument("--l", required=True, help="length in um")
    command.add_argument("--w", default="2", help="finger width in um, one of the table widths, default 2")
    command.add_argument("--vgs", required=True, help="gate-source voltage magnitude in V")
    command.add_argument("--vds", required=True, help="drain-source voltage magnitude in V")
    command.add_argument("--vsb", default="0", help="source-body voltage magnitude in V, default 0")
    command.add_argument("--corner", required=True, help="a corner of the limits file, or a condition such as ss_m40")
    command.add_argument("--tables", default=gmid.TABLES)

    command = commands.add_parser("size", help="size stages 1 to 3 and the Miller capacitors from the specification")
    command.add_argument("--spec", default="designs/ota3/spec.toml")
    command.add_argument("--limits", default="signoff/ota3.limits.toml")
    command.add_argument("--project", default="signoff/ota3.toml", help="the project's rows, for stage1_ratio")
    command.add_argument("--tables", default=gmid.TABLES)
    command.add_argument("--out", default=SIZING)
    command.add_argument("--report", default="doc/ota3_sizing.rst")

    command = commands.add_parser("nmc-record", help="write the derivation record")
    command.add_argument("--out", default=RECORD)

    args = parser.parse_args(argv)
    if isinstance(getattr(args, "stage_gain", None), str):
        args.stage_gain = args.stage_gain.split(",")
    try:
        if args.command == "netlist":
            for path in netlist.write_all(args.sizing, args.out, args.benches):
                print(f"wrote {path}")
        elif args.command == "layout":
            for path in write.write_all(args.sizing, args.out):
                print(f"wrote {path}")
        elif args.command == "check-layout":
            from .layout import check

            return check.main(args.gds)
        elif args.command == "nmc":
            run_nmc(args)
        elif args.command == "nmc-search":
            run_search(args)
        elif args.command == "slew":
            run_slew(args)
        elif args.command == "tables":
            run_tables(args)
        elif args.command == "gmid":
            run_gmid(args)
        elif args.command == "size":
            run_size(args)
        else:
            from . import nmc_record

            print(f"wrote {nmc_record.write(args.out)}")
    except (SizingError, nmc.NmcError, si.ValueFormatError, gmid.TableError, ngspice.NgspiceError) as error:
        print(f"serac-miller: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
