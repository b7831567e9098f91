"""The fosic command: build every view of a design from its design file."""

import argparse
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

from . import benches, budget, design, magic, noise, ota, sizing, synth, tables, xschem
from .tools import ToolError, kit_root


FAILED = ".failed-write"


def _views(name):
    """Every view that a write makes, relative to the build folder."""
    return {"schematic": Path(name) / "xschem", "layout script": Path(name) / "magic",
            "benches": Path(name) / "benches",
            "netlist": Path("spice") / f"{xschem.CELL}.spice", "layout": Path("gds") / f"{xschem.CELL}.gds"}


def _build_views(loaded, kit, folder, label):
    name = loaded["name"]
    views = {kind: folder / path for kind, path in _views(name).items()}

    # schematic and netlist
    xschem.write_ota(loaded, views["schematic"], source=label)
    xschem.netlist(views["schematic"] / f"{xschem.CELL}.sch", views["netlist"], kit)

    # bench decks and the settings that their scripts read
    views["benches"].mkdir(parents=True)
    (views["benches"] / "ota_char.spice").write_text(benches.ota_char(loaded, label))
    (views["benches"] / "ota_char.json").write_text(benches.ota_settings(loaded, label))

    # layout; the script names the GDS relative to its own folder, so it stays valid after the move
    device_list = ota.devices(loaded)
    magic.draw(ota.floorplan(device_list), ota.PORTS, views["layout script"], views["layout"], kit,
               xschem.CELL, label, groups={device.name: ota.group(device) for device in device_list})


def write(design_path, build, sizing_path=None):
    """Schematic, symbol, netlist, layout script and GDS of the OTA, under build, with the sizes
    that fosic size wrote (build/NAME/sizing.json unless sizing_path names another)."""
    source = Path(design_path)
    choices = design.load(source)
    build = Path(build).resolve()
    sizing_path = Path(sizing_path) if sizing_path else build / choices["name"] / sizing.FILE
    try:
        loaded = design.sized(choices, sizing.read_devices(sizing_path))
    except design.DesignError as error:
        raise sizing.SizingError(f"{sizing_path}: {error}") from None
    kit = kit_root(loaded["kit"])
    views = _views(loaded["name"])

    # Every view is made in a staging folder beside its target and moved into place only
    # when every tool has succeeded, so a failed write leaves the earlier views as they were.
    build.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".write-", dir=build))
    try:
        _build_views(loaded, kit, staging / "new", source.as_posix())

        # xschem writes the schematic's path into the netlist
        netlist = staging / "new" / views["netlist"]
        netlist.write_text(netlist.read_text().replace(str(staging / "new"), str(build)))

        for path in views.values():
            target = build / path
            if target.exists():
                (staging / "old" / path).parent.mkdir(parents=True, exist_ok=True)
                os.replace(target, staging / "old" / path)
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(staging / "new" / path, target)
    except (ToolError, OSError) as error:
        # the last failed write stays in one folder for its logs; it is never a view
        failed = build / FAILED
        shutil.rmtree(failed, ignore_errors=True)
        os.replace(staging, failed)
        raise ToolError(str(error).replace(str(staging), str(failed))) from None
    shutil.rmtree(staging)
    return {"schematic": build / views["schematic"] / f"{xschem.CELL}.sch",
            "netlist": build / views["netlist"], "layout": build / views["layout"],
            "benches": build / views["benches"]}


def synthesis_table(result):
    """tau_k, F_k and beta_k, one OTA to a line; beta_0 is the input fed forward."""
    lines = [f"{'k':>2}  {'tau_k':>10}  {'F_k':>8}  {'beta_k':>10}"]
    if 0 in result.beta:
        lines.append(f"{0:>2}  {'':>10}  {'':>8}  {result.beta[0]:>10.6g}")
    for index, (tau, weight) in enumerate(zip(result.tau, result.feedback), start=1):
        beta = f"{result.beta[index]:>10.6g}" if index in result.beta else f"{'':>10}"
        lines.append(f"{index:>2}  {tau:>10.6g}  {weight:>8.6g}  {beta}".rstrip())
    return "\n".join(lines)


def synthesis_json(result):
    return json.dumps({"tau": list(result.tau), "feedback": list(result.feedback),
                       "beta": {str(index): value for index, value in result.beta.items()}})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fosic")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="build the views of a design")
    writer.add_argument("design", help="design file, such as designs/flf7.toml")
    writer.add_argument("--build", default="build", help="build folder (default: build)")
    writer.add_argument("--sizing", help="sizes to draw (default: BUILD/NAME/sizing.json from fosic size)")
    tabulator = commands.add_parser("tables", help="gm/ID tables of the kit's 3.3 V devices at every corner")
    tabulator.add_argument("--limits", default="signoff/flf7.limits.toml", help="the specification's corners")
    tabulator.add_argument("--build", default="build", help="build folder (default: build)")
    tabulator.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default: 2)")
    tabulator.add_argument("--device", action="append", choices=tables.DEVICES,
                           help="only this device; may be given again (default: both)")
    tabulator.add_argument("--corner", action="append", help="only the corner of this name; may be given again "
                           "(default: every corner of the limits file)")
    sizer = commands.add_parser("size", help="size the unit OTA of a design from the gm/ID tables")
    sizer.add_argument("design", help="design file, such as designs/flf7.toml")
    sizer.add_argument("--limits", default="signoff/flf7.limits.toml", help="the specification's corners")
    sizer.add_argument("--config", default=None, help="signoff configuration with the OTA's rows "
                       "(default: signoff/NAME.toml)")
    sizer.add_argument("--build", default="build", help="build folder (default: build)")
    sizer.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default: 2)")
    budgeter = commands.add_parser("budget", help="the filter's budget that fosic size wrote")
    budgeter.add_argument("design", help="design file, such as designs/flf7.toml")
    budgeter.add_argument("--json", action="store_true", help="print one JSON object")
    budgeter.add_argument("--build", default="build", help="build folder (default: build)")
    synthesiser = commands.add_parser("synth", help="time constants and weights of a design's prototype")
    synthesiser.add_argument("design", help="design file, such as designs/flf7.toml")
    synthesiser.add_argument("--json", action="store_true", help="print one JSON object")
    extractor = commands.add_parser("parasitics", help="wiring capacitance of the OTA's internal nets from its "
                                    "extracted layout")
    extractor.add_argument("design", nargs="?", default="designs/flf7.toml",
                           help="design file (default: designs/flf7.toml)")
    mode = extractor.add_mutually_exclusive_group(required=True)
    mode.add_argument("--write", action="store_true", help="write the parasitics file from a fresh extraction")
    mode.add_argument("--check", action="store_true", help="hold the parasitics file to a fresh extraction")
    extractor.add_argument("--build", default="build", help="build folder (default: build)")
    extractor.add_argument("--config", default=None, help="signoff configuration (default: signoff/NAME.toml)")
    extractor.add_argument("--file", default=None, help="parasitics file (default: ota_parasitics.toml beside "
                           "the design file)")
    arguments = parser.parse_args(argv)

    if arguments.command == "tables":
        def written(device, corner, width, path):
            print(f"table: {device} at {corner.name}, W = {width:g} um: {os.path.relpath(path)}", flush=True)

        try:
            corners = tables.read_corners(arguments.limits)
            if arguments.corner:
                unknown = sorted(set(arguments.corner) - {corner.name for corner in corners})
                if unknown:
                    raise tables.TablesError(f"{arguments.limits} has no corner {', '.join(unknown)}")
                corners = [corner for corner in corners if corner.name in arguments.corner]
            devices = tuple(dict.fromkeys(arguments.device)) if arguments.device else tables.DEVICES
            paths = tables.build_tables(Path(arguments.build) / "tables", corners, jobs=arguments.jobs,
                                        devices=devices, progress=written)
        except (tables.TablesError, ToolError) as error:
            print(f"fosic: {error}", file=sys.stderr)
            return 1
        print(f"tables: {len(paths)} written in {os.path.relpath(Path(arguments.build) / 'tables')}")
        return 0

    failures = (design.DesignError, budget.BudgetError, ToolError) + budget.STOPS
    if arguments.command == "size":
        def progress(message):
            print(message, flush=True)

        try:
            loaded = design.load(arguments.design)
            budget.check(loaded)
            config = arguments.config or f"signoff/{loaded['name']}.toml"
            progress("size: devices and MR length from the gm/ID tables")
            corners = sizing.read_corners(arguments.limits, Path(arguments.build) / "tables")
            record = sizing.size(loaded, corners, sizing.read_targets(config))
            path = Path(arguments.build) / loaded["name"] / sizing.FILE
            sizing.write(record, path, Path(arguments.design).as_posix())
            print("\n".join(sizing.report_lines(record)), flush=True)
            report = budget.run(arguments.design, arguments.build, arguments.limits, config, jobs=arguments.jobs,
                                progress=progress)
            budget_path, _ = budget.write(report, path.parent)
        except failures as error:
            print(f"fosic: {error}", file=sys.stderr)
            return 1
        held = sum(item["pass"] for item in report["lines"])
        print(f"sizing: {os.path.relpath(path)}")
        print(f"budget: {os.path.relpath(budget_path)}, {held} of {len(report['lines'])} lines hold")
        return 0

    if arguments.command == "budget":
        try:
            loaded = design.load(arguments.design)
            report = budget.read(Path(arguments.build) / loaded["name"])
        except failures as error:
            print(f"fosic: {error}", file=sys.stderr)
            return 1
        print(budget.as_json(report) if arguments.json else budget.table(report), end="" if not arguments.json else "\n")
        return 0

    if arguments.command == "parasitics":
        from . import parasitics

        try:
            name = design.load(arguments.design)["name"]
            config = arguments.config or f"signoff/{name}.toml"
            path = Path(arguments.file) if arguments.file else Path(arguments.design).parent / parasitics.FILE
            committed = parasitics.load(path) if arguments.check else None
            measured, sources = parasitics.run(config, arguments.build)
        except (design.DesignError, parasitics.ParasiticsError) as error:
            print(f"fosic: {error}", file=sys.stderr)
            return 1
        if arguments.write:
            command = f"fosic parasitics --write {Path(arguments.design).as_posix()}"
            path.write_text(parasitics.document(measured, command, sources["schematic"].as_posix(),
                                                sources["layout"].as_posix(), config))
            print(f"parasitics: {os.path.relpath(path)}, {len(measured.totals)} nets and "
                  f"{len(measured.couplings)} couplings, {sum(measured.couplings.values()) * 1e-3:.3f} pF in all")
            return 0

        # totals per net, then every coupling
        comparisons = {"net": parasitics.compare(committed.totals, measured.totals),
                       "coupling": parasitics.compare_couplings(committed.couplings, measured.couplings)}
        failed = {kind: len(comparison.failures) for kind, comparison in comparisons.items()}
        for comparison in comparisons.values():
            for line in comparison.failures:
                print(line)
        worst = "; ".join(f"worst {kind} {comparison.worst}, {comparison.worst_share:.2f} of its tolerance"
                          if comparison.worst else f"no {kind} on both sides"
                          for kind, comparison in comparisons.items())
        if any(failed.values()):
            print(f"fosic: {failed['net']} nets and {failed['coupling']} couplings of {path} fail against the "
                  f"extraction; {worst}", file=sys.stderr)
            return 1
        print(f"parasitics: {comparisons['net'].compared} nets and {comparisons['coupling'].compared} couplings "
              f"of {path} within {100 * parasitics.RELATIVE_TOLERANCE:g}% or {parasitics.ABSOLUTE_TOLERANCE_FF:g} fF "
              f"of the extraction; {worst}")
        return 0

    if arguments.command == "synth":
        try:
            loaded = design.load_prototype(arguments.design)
            result = synth.from_design(loaded)
        except design.DesignError as error:
            print(f"fosic: {error}", file=sys.stderr)
            return 1
        except synth.SynthesisError as error:
            print(f"fosic: {arguments.design}: {error}", file=sys.stderr)
            return 1
        print(synthesis_json(result) if arguments.json else synthesis_table(result))
        return 0

    try:
        views = write(arguments.design, arguments.build, arguments.sizing)
    except (design.DesignError, sizing.SizingError, ToolError) as error:
        print(f"fosic: {error}", file=sys.stderr)
        return 1
    for kind, path in views.items():
        print(f"{kind}: {os.path.relpath(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
