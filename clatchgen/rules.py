# Kit rule table

import csv
import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .files import write_text_atomic

KIT = "ihp-sg13g2"

RULES_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
FALLBACK_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
MAP_FILE = "libs.tech/klayout/tech/sg13g2.map"
PROPERTIES_FILE = "libs.tech/klayout/tech/sg13g2.lyp"

KINDS = ("width", "space", "enclosure", "extension", "exact size", "area", "count", "ratio", "density")
UNITS = {"area": "um2", "count": "", "ratio": "", "density": ""}
NOT_DIMENSIONS = {"count": "count", "ratio": "ratio", "density": "density"}

# flags that make an entry unusable as a dimension
BAD_FLAGS = ("not a number", "negative", "off grid", "not a whole number", "files disagree")

# relative tolerance against float noise such as 0.29 / 0.005
GRID_TOLERANCE = 1e-6

# EDI map purposes as the layer properties name them
MAP_PURPOSES = {"FILL": "filler", "LEFOBS": "boundary"}
MAP_OBJECTS = ("COMP", "DIEAREA")


class RuleError(Exception):
    pass


class KitError(RuleError):
    pass


def fail(source, key, problem, error=RuleError):
    return error(f"{source}: {key}: {problem}")


def read_json(path, error=RuleError):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: file not found")
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise error(f"{path}: not readable JSON ({problem})") from None


def read_rule_values(path):
    data = read_json(path, KitError)
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise fail(path, "drc_rules", "missing or not an object", KitError)
    return rules


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) <= GRID_TOLERANCE


def read_kinds(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: file not found")
    kinds = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["rule", "kind", "layers", "companions"]:
            raise fail(path, "line 1", f"header must be rule,kind,layers,companions, found {header}")
        for row in reader:
            where = f"line {reader.line_num}"
            if not row:
                continue
            if len(row) != 4:
                raise fail(path, where, f"expected 4 fields, found {len(row)}")
            rule, kind, layers, companions = (field.strip() for field in row)
            if not rule:
                raise fail(path, where, "empty rule name")
            if kind not in KINDS:
                raise fail(path, rule, f"unknown kind '{kind}' on {where}")
            if rule in kinds:
                raise fail(path, rule, f"listed twice, again on {where}")
            kinds[rule] = {"kind": kind, "layers": layers.split(), "companions": companions.split()}
    return kinds


def read_map(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: file not found")
    drawing = {}
    pins = {}
    extras = {}
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
                raise fail(path, f"line {number}", f"not an EDI map row: {line.strip()}", KitError)
            name, types = fields[0], set(fields[1].split(","))
            numbers = (int(fields[2]), int(fields[3]))

            # sort rows by purpose
            if name == "NAME":
                if "/" in fields[1]:
                    extras[f"{fields[1].split('/')[0]}.text"] = numbers
                elif fields[1] not in MAP_OBJECTS:
                    raise fail(path, f"line {number}", f"unknown text object {fields[1]}", KitError)
            elif name in MAP_OBJECTS:
                continue
            elif types & {"NET", "VIA"}:
                drawing[name] = numbers
            elif types <= {"PIN", "LEFPIN"}:
                pins[name] = numbers
            elif len(types) == 1 and fields[1] in MAP_PURPOSES:
                extras[f"{name}.{MAP_PURPOSES[fields[1]]}"] = numbers
            else:
                raise fail(path, f"line {number}", f"unknown EDI layer type {fields[1]}", KitError)

    # keep only pins with their own datatype, because via pins sit on the drawing layer
    layers = {f"{name}.drawing": numbers for name, numbers in drawing.items()}
    layers.update({f"{name}.pin": numbers for name, numbers in pins.items() if drawing.get(name) != numbers})
    layers.update(extras)
    return layers


def read_xml(path, error=RuleError):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: file not found")
    try:
        return ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as problem:
        raise error(f"{path}: not readable XML ({problem})") from None


def read_properties(path):
    root = read_xml(path, KitError)
    layers = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name:
            continue
        if not source:
            raise fail(path, name, "named layer has no source layer/datatype", KitError)
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match:
            raise fail(path, name, f"source '{source}' is not layer/datatype", KitError)
        numbers = (int(match.group(1)), int(match.group(2)))
        if name in layers and layers[name] != numbers:
            raise fail(path, name, f"named twice, as {layers[name]} and {numbers}", KitError)
        layers[name] = numbers
    if not layers:
        raise KitError(f"{path}: no layer with a name and a source")
    return layers


def judge(value, kind, key, grid):
    if not is_number(value):
        return "not a number"
    if value < 0:
        return "negative"
    if key.endswith("_nr") or kind == "count":
        return "count" if float(value).is_integer() else "not a whole number"
    if kind in NOT_DIMENSIONS:
        return NOT_DIMENSIONS[kind]
    if kind == "area":
        return None
    if value == 0:
        return "zero: overlap allowed"
    if not on_grid(value, grid):
        return "off grid"
    return None


def unit_of(key, kind):
    if key.endswith("_nr"):
        return ""
    return UNITS.get(kind, "um")


def read_documented(path):
    """Rules that the layout rules document states but neither kit file holds."""
    rows = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise RuleError(f"{path}: cannot read: {error.strerror}") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["rule", "value", "section"]:
            raise RuleError(f"{path}: header must be rule,value,section")
        for line, row in enumerate(reader, start=2):
            try:
                rows[row["rule"]] = (float(row["value"]), row["section"])
            except (TypeError, ValueError):
                raise RuleError(f"{path}:{line}: {row.get('rule')}: value {row.get('value')!r} is not a number") from None
    return rows


def build_table(pdk_root, kit=KIT, kinds_path="rules/kinds.csv", documented_path="rules/document.csv"):
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported, only '{KIT}'")
    root = Path(pdk_root)
    kit_root = root / kit
    if not kit_root.is_dir():
        raise KitError(f"{kit_root}: kit directory not found")
    paths = {
        "rules": kit_root / RULES_FILE,
        "fallback": kit_root / FALLBACK_FILE,
        "map": kit_root / MAP_FILE,
        "properties": kit_root / PROPERTIES_FILE,
    }

    # read rule values, fallback only for missing keys
    primary = read_rule_values(paths["rules"])
    fallback = read_rule_values(paths["fallback"])
    kinds = read_kinds(kinds_path)

    grid_file = paths["rules"] if "grid" in primary else paths["fallback"]
    grid = primary.get("grid", fallback.get("grid"))
    if not is_number(grid) or grid <= 0:
        raise fail(grid_file, "grid", f"must be a positive number, found {grid!r}", KitError)

    rules = {}
    for key in list(primary) + [key for key in fallback if key not in primary]:
        source = paths["rules"] if key in primary else paths["fallback"]
        value = primary[key] if key in primary else fallback[key]
        row = kinds.get(key, {"kind": None, "layers": [], "companions": []})
        flag = judge(value, row["kind"], key, grid)

        # The kit deck merges the fallback over the primary file, so on a clash DRC checks the fallback value.
        if key in primary and key in fallback and fallback[key] != value:
            flag = "files disagree"

        rules[key] = {
            "value": value,
            "unit": unit_of(key, row["kind"]),
            "source": source.name,
            "kind": row["kind"],
            "layers": list(row["layers"]),
            "companions": list(row["companions"]),
            "flag": flag,
        }

    # add rules found only in the layout rules document
    for key, (value, section) in read_documented(documented_path).items():
        if key in rules:
            raise RuleError(f"{documented_path}: {key} is in the kit's files too")
        row = kinds.get(key, {"kind": None, "layers": [], "companions": []})
        rules[key] = {
            "value": value,
            "unit": unit_of(key, row["kind"]),
            "source": f"SG13G2 Layout Rules, {section}",
            "kind": row["kind"],
            "layers": list(row["layers"]),
            "companions": list(row["companions"]),
            "flag": judge(value, row["kind"], key, grid),
        }

    # merge layers, the EDI map wins over the layer properties where both name a layer
    layers = read_properties(paths["properties"])
    layers.update(read_map(paths["map"]))

    # stop on any listed rule that is not usable
    problems = []
    for key, row in kinds.items():
        if key not in rules:
            problems.append(f"{key}: not in {paths['rules']} or {paths['fallback']}")
        elif rules[key]["flag"] in BAD_FLAGS:
            problems.append(f"{key}: {rules[key]['flag']} ({rules[key]['value']!r} in {rules[key]['source']})")
        for layer in row["layers"]:
            if f"{layer}.drawing" not in layers:
                problems.append(f"{key}: layer {layer}.drawing not in the kit layers")
    if problems:
        raise RuleError(f"{kinds_path}: rules not usable: " + "; ".join(problems))

    return {
        "generator": "clatchgen rules",
        "kit": kit,
        "grid": grid,
        "sources": {
            name: os.path.relpath(path, root) for name, path in paths.items()
        } | {"kinds": str(kinds_path), "documented": str(documented_path)},
        "rules": rules,
        "layers": {name: list(numbers) for name, numbers in sorted(layers.items())},
    }


def write_table(table, path):
    path = Path(path)
    sources = table.get("sources", {})
    document = dict(table)
    document["note"] = ("generated by clatchgen rules from " + ", ".join(str(source) for source in sources.values())
                        + "; change the kit or the kinds file and run it again instead of editing this file")

    try:
        text = json.dumps(document, sort_keys=True, indent=1, allow_nan=False) + "\n"
        write_text_atomic(path, text)
    except (TypeError, ValueError, OSError) as problem:
        raise RuleError(f"{path}: table not written ({problem})") from None


class RuleTable:
    def __init__(self, table, path="rule table"):
        self.path = str(path)
        if not isinstance(table, dict):
            raise fail(self.path, "table", "not a JSON object")
        for section in ("rules", "layers"):
            if not isinstance(table.get(section), dict):
                raise fail(self.path, section, "section missing or not an object")
        if not is_number(table.get("grid")) or table["grid"] <= 0:
            raise fail(self.path, "grid", f"must be a positive number, found {table.get('grid')!r}")
        self.table = table
        self.rules = table["rules"]
        self.layers = table["layers"]
        self.grid = table["grid"]

    @classmethod
    def load(cls, path):
        return cls(read_json(path), path)

    def problem(self, key):
        entry = self.rules.get(key)
        if entry is None:
            return "not in the table"
        if not isinstance(entry, dict) or "value" not in entry:
            return "entry has no value"
        if entry.get("flag") in BAD_FLAGS:
            return f"flagged {entry['flag']} ({entry['value']!r})"
        if not is_number(entry["value"]):
            return f"not a number ({entry['value']!r})"
        return None

    def entry(self, key):
        if key not in self.rules:
            raise fail(self.path, key, "not in the table")
        return self.rules[key]

    def value(self, key):
        problem = self.problem(key)
        if problem:
            raise fail(self.path, key, problem)
        return float(self.rules[key]["value"])

    def require(self, keys):
        problems = [f"{key} ({problem})" for key in keys if (problem := self.problem(key))]
        if problems:
            raise RuleError(f"{self.path}: rules not usable: " + ", ".join(problems))

    def layer(self, name):
        numbers = self.layers.get(name)
        if numbers is None:
            raise fail(self.path, name, "layer not in the table")
        if (not isinstance(numbers, list) or len(numbers) != 2
                or not all(isinstance(number, int) and not isinstance(number, bool) for number in numbers)):
            raise fail(self.path, name, f"layer is not [layer, datatype], found {numbers!r}")
        return (numbers[0], numbers[1])

    def snap(self, length):
        steps = math.floor(length / self.grid + 0.5)
        return round(steps * self.grid, 9)
