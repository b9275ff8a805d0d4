# Template reader

import math
from pathlib import Path

import yaml


class TemplateError(ValueError):
    pass


# Every key of the template and what it must hold: a number or a whole
# number (positive), a name, or the one layer that the generator reaches for
# that item. A key outside this table is refused, so a misspelt key never
# goes unread.
NUMBER = "number"
INTEGER = "integer"
NAME = "name"
SCHEMA = {
    "site": {"name": NAME, "width": NUMBER, "height": NUMBER},
    "supply": {"nominal": NUMBER, "low": NUMBER},
    "rails": {
        "VCC": {"layer": ("Metal1", "the load heads and the HBT row reach VCC on Metal1"),
                "width": NUMBER},
        "VEE": {"layer": ("Metal1", "the substrate tie row under VEE is contacted to Metal1"),
                "width": NUMBER},
        "VREF": {"layer": ("Metal3", "each tail base reaches VREF through one Via1 and one Via2"),
                 "width": NUMBER, "center": NUMBER},
    },
    "pins": {"layer": ("Metal2", "each pair base reaches its pin through one Via1"),
             "pitch": NUMBER, "width": NUMBER, "length": NUMBER},
    "guard": {"ring_width": NUMBER, "contact_end": NUMBER, "tie_inset": NUMBER},
    "electromigration": {key: NUMBER for key in (
        "metal1_ma_per_um", "metal2_ma_per_um", "metal3_ma_per_um", "rppd_ma_per_um", "rsil_ma_per_um", "contact_ma",
        "via_ma", "derating", "tail_spread")},
    "bias": {"unit_tail_ma": NUMBER, "swing": NUMBER},
    "power": {key: NUMBER for key in (
        "strap_pitch", "rows_per_rail", "row_current", "rail_drop_mv", "row_length", "vref_base_ua_per_ma",
        "vref_drop_mv")},
    "toggle": {"clock_pp": NUMBER, "follower_nx": INTEGER, "follower_ma": NUMBER, "settle_cycles": INTEGER,
               "window_cycles": INTEGER, "points_per_cycle": INTEGER, "interval_tolerance": NUMBER,
               "least_swing": NUMBER, "low_ghz": NUMBER, "high_ghz": NUMBER, "steps": INTEGER},
}


def load(path="template/cml.yaml"):
    """Read the template and stop naming the first key that is missing, unknown or of the wrong kind."""
    try:
        data = yaml.safe_load(Path(path).read_text())
    except OSError as error:
        raise TemplateError(f"{path}: cannot read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise TemplateError(f"{path}: not YAML: {error}") from None
    check(data, SCHEMA, path, "")
    check_toggle(data, path)
    return data


def check(data, schema, path, prefix):
    where = prefix.rstrip(".") or "the file"
    if not isinstance(data, dict):
        raise TemplateError(f"{path}: {where} is not a mapping")
    for key in data:
        if key not in schema:
            raise TemplateError(f"{path}: {prefix}{key} is not a template key (the keys here are "
                                f"{', '.join(prefix + name for name in schema)})")
    for key, kind in schema.items():
        name = prefix + key
        if key not in data:
            raise TemplateError(f"{path}: {name} is missing")
        value = data[key]
        if isinstance(kind, dict):
            check(value, kind, path, name + ".")
        elif kind == NUMBER:
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise TemplateError(f"{path}: {name} is {value!r}, not a positive number")
        elif kind == INTEGER:
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                raise TemplateError(f"{path}: {name} is {value!r}, not a positive whole number")
        elif kind == NAME:
            if not isinstance(value, str) or not value.isidentifier():
                raise TemplateError(f"{path}: {name} is {value!r}, not a name")
        else:
            layer, reason = kind
            if value != layer:
                raise TemplateError(f"{path}: {name} is {value!r}; the generator draws it on {layer} only, "
                                    f"because {reason}")


def check_toggle(data, path):
    """Refuse toggle settings that are each valid but cannot work together."""
    toggle, swing = data["toggle"], data["bias"]["swing"]
    limits = [
        ("follower_nx", toggle["follower_nx"] <= 10, "at most 10, the largest npn13G2 of the kit"),
        ("window_cycles", toggle["window_cycles"] >= 2, "at least 2, so that the window holds an interval"),
        ("interval_tolerance", toggle["interval_tolerance"] < 0.5,
         "under 0.5, or an extra crossing half a period out would pass"),
        ("points_per_cycle", toggle["points_per_cycle"] * toggle["interval_tolerance"] >= 4,
         f"at least {4 / toggle['interval_tolerance']:g}, so that the tolerance spans four time steps"),
        ("least_swing", toggle["least_swing"] < 2 * swing,
         f"under {2 * swing:g}, the differential swing of a latch output (twice bias.swing)"),
        ("high_ghz", toggle["high_ghz"] > toggle["low_ghz"], f"above toggle.low_ghz ({toggle['low_ghz']:g})"),
    ]
    for key, met, rule in limits:
        if not met:
            raise TemplateError(f"{path}: toggle.{key} is {toggle[key]!r}; it must be {rule}")
