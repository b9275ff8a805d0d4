# clatchgen command line

import argparse
import os
import sys
import time
from pathlib import Path

from . import cdl, cell, lef, liberty, library, netlist, rules, template, verilog
from .devices import DeviceError
from .liberty import write_text_atomic
from .place import PlaceError

CORNERS = {
    "tt": {"name": "tt", "process": "tt", "vdd": 3.0, "temp": 27.0},
    "slow": {"name": "slow", "process": "ss", "vdd": 2.85, "temp": 125.0},
}
RULE_TABLE = "rules/sg13g2_rules.json"


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def cell_names(requested):
    names = requested or sorted(library.CELLS)
    unknown = [name for name in names if name not in library.CELLS]
    if unknown:
        raise SystemExit(f"clatchgen: not in the cell library: {', '.join(unknown)}")
    return names


def command_rules(arguments):
    # build the table from the kit and write it whole
    table = rules.build_table(pdk_root(), kit=arguments.kit)
    rules.write_table(table, arguments.output)
    flagged = sum(1 for entry in table["rules"].values() if entry["flag"])
    print(f"clatchgen rules: {len(table['rules'])} rules, {flagged} flagged, {len(table['layers'])} layers "
          f"-> {arguments.output}")


def command_layout(arguments):
    table = rules.RuleTable.load(arguments.rules)
    shape = template.load(arguments.template)
    out = Path(arguments.build)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    write_text_atomic(out / "lef" / f"{shape['site']['name']}.lef", lef.site_lef(shape))
    for name in cell_names(arguments.cells):
        start = time.process_time()
        subckt = netlist.parse(Path("cells") / f"{name}.spice")
        drawn = cell.build(subckt, table, shape)
        text = lef.write_lef(drawn, table, shape["site"]["name"], library.lef_directions(name, subckt))

        # write GDS and LEF through temporary names so a failure leaves neither half-written
        gds = out / "gds" / f"{name}.gds"
        partial = gds.with_suffix(".gds.partial")
        drawn.library.write_gds(str(partial))
        os.replace(partial, gds)
        write_text_atomic(out / "lef" / f"{name}.lef", text)
        print(f"clatchgen layout: {name} {drawn.width / 1000:.2f} x {drawn.height / 1000:.2f} um "
              f"in {time.process_time() - start:.3f} s of CPU")


def command_views(arguments):
    shape = template.load(arguments.template)
    out = Path(arguments.build)
    names = cell_names(arguments.cells)
    site = shape["site"]
    views = []
    subckts = []
    for name in names:
        subckt = netlist.parse(Path("cells") / f"{name}.spice")
        lef_path = out / "lef" / f"{name}.lef"
        width = read_lef_width(lef_path, name)
        views.append(library.view_cell(name, subckt, width * site["height"]))
        subckts.append(subckt)
    for corner in CORNERS.values():
        path = out / "lib" / corner["name"] / f"clatchgen_{corner['name']}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        liberty.write_liberty(views, corner, path, header=[
            f"corner {corner['name']}: process {corner['process']}, {corner['vdd']} V, {corner['temp']} C",
            "no timing tables yet"])
        print(f"clatchgen views: {path}")
    (out / "verilog").mkdir(parents=True, exist_ok=True)
    for view in views:
        verilog.write_verilog(view, out / "verilog" / f"{view['name']}.v")
    (out / "cdl").mkdir(parents=True, exist_ok=True)
    cdl.write_cdl(subckts, out / "cdl" / "clatch.cdl",
                  {view["name"]: cdl.port_directions(view) for view in views})
    print(f"clatchgen views: {len(views)} cells -> verilog, cdl")


def read_lef_width(path, name):
    try:
        text = Path(path).read_text()
    except OSError:
        raise SystemExit(f"clatchgen views: {path} is missing; run clatchgen layout first") from None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4:
            return float(words[1])
    raise SystemExit(f"clatchgen views: {path} has no SIZE line for {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clatchgen")
    commands = parser.add_subparsers(dest="command", required=True)

    rules_parser = commands.add_parser("rules", help="read the kit's rule values into the rule table")
    rules_parser.add_argument("--kit", default=rules.KIT)
    rules_parser.add_argument("--output", default=RULE_TABLE)
    rules_parser.set_defaults(run=command_rules)

    layout_parser = commands.add_parser("layout", help="draw cells and write GDS and LEF")
    layout_parser.add_argument("cells", nargs="*")
    layout_parser.add_argument("--rules", default=RULE_TABLE)
    layout_parser.add_argument("--template", default="template/cml.yaml")
    layout_parser.add_argument("--build", default="build")
    layout_parser.set_defaults(run=command_layout)

    views_parser = commands.add_parser("views", help="write Liberty, Verilog and CDL")
    views_parser.add_argument("cells", nargs="*")
    views_parser.add_argument("--template", default="template/cml.yaml")
    views_parser.add_argument("--build", default="build")
    views_parser.set_defaults(run=command_views)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (rules.RuleError, netlist.NetlistError, template.TemplateError, PlaceError, DeviceError,
            cell.LayoutError, ValueError) as error:
        print(f"clatchgen {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
