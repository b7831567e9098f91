"""The fosic command: build every view of a design from its design file."""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

from . import benches, design, magic, ota, xschem
from .tools import ToolError


def kit_root(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise ToolError(f"the kit {kit} is not installed under {root}")
    return path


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
    work = views["layout script"]
    variants = magic.probe(device_list, work / "probe", kit)
    layout = magic.place_and_route(device_list, variants, ota.PORTS)
    views["layout"].parent.mkdir(parents=True, exist_ok=True)
    script = work / f"{xschem.CELL}.tcl"
    script.write_text(magic.script(xschem.CELL, layout, os.path.relpath(views["layout"], work), label))
    magic.run_magic(script, work, kit, xschem.CELL)
    if not views["layout"].is_file():
        raise ToolError(f"magic wrote no GDS for {xschem.CELL}; see {work / 'magic.out'}")


def write(design_path, build):
    """Schematic, symbol, netlist, layout script and GDS of the OTA, under build."""
    source = Path(design_path)
    loaded = design.load(source)
    kit = kit_root(loaded["kit"])
    build = Path(build).resolve()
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
