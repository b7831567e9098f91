"""The fosic command: build every view of a design from its design file."""

import argparse
import os
import shutil
import sys
from pathlib import Path

from . import design, magic, ota, xschem
from .tools import ToolError


def kit_root(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise ToolError(f"the kit {kit} is not installed under {root}")
    return path


def write(design_path, build):
    """Schematic, symbol, netlist, layout script and GDS of the OTA, under build."""
    source = Path(design_path)
    loaded = design.load(source)
    kit = kit_root(loaded["kit"])
    build = Path(build)
    name = loaded["name"]
    label = source.as_posix()

    # schematic and netlist
    schematics = build / name / "xschem"
    sheet = xschem.write_ota(loaded, schematics, source=label)
    netlist = xschem.netlist(sheet, build / "spice" / f"{xschem.CELL}.spice", kit)

    # layout
    device_list = ota.devices(loaded)
    work = build / name / "magic"
    if work.exists():
        shutil.rmtree(work)
    variants = magic.probe(device_list, work / "probe", kit)
    layout = magic.place_and_route(device_list, variants, ota.PORTS)
    gds = (build / "gds" / f"{xschem.CELL}.gds").resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    script = work / f"{xschem.CELL}.tcl"
    script.write_text(magic.script(xschem.CELL, layout, gds, label))
    magic.run_magic(script, work, kit)
    if not gds.is_file():
        raise ToolError(f"magic wrote no GDS to {gds}; see {work / 'magic.out'}")
    return {"schematic": sheet, "netlist": netlist, "layout": gds}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fosic")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="build the views of a design")
    writer.add_argument("design", help="design file, such as designs/flf7.toml")
    writer.add_argument("--build", default="build", help="build folder (default: build)")
    arguments = parser.parse_args(argv)

    try:
        views = write(arguments.design, arguments.build)
    except (design.DesignError, ToolError) as error:
        print(f"fosic: {error}", file=sys.stderr)
        return 1
    for kind, path in views.items():
        print(f"{kind}: {os.path.relpath(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
