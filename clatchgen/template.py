# Template reader

from pathlib import Path

import yaml


class TemplateError(ValueError):
    pass


REQUIRED = {
    "site": ("name", "width", "height"),
    "supply": ("nominal", "low", "high"),
    "rails": ("VCC", "VEE", "VREF"),
    "pins": ("layer", "pitch", "width", "length"),
    "guard": ("ring_width", "tie_width"),
    "electromigration": ("metal1_ma_per_um", "metal2_ma_per_um", "metal3_ma_per_um", "contact_ma", "via_ma",
                         "derating", "tail_spread"),
    "bias": ("unit_tail_ma", "swing", "degeneration"),
}


def load(path="template/cml.yaml"):
    """Read the template and stop naming the first missing or non-numeric entry."""
    try:
        data = yaml.safe_load(Path(path).read_text())
    except OSError as error:
        raise TemplateError(f"{path}: cannot read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise TemplateError(f"{path}: not YAML: {error}") from None
    if not isinstance(data, dict):
        raise TemplateError(f"{path}: not a mapping")
    for section, keys in REQUIRED.items():
        if not isinstance(data.get(section), dict):
            raise TemplateError(f"{path}: section {section} is missing")
        for key in keys:
            if key not in data[section]:
                raise TemplateError(f"{path}: {section}.{key} is missing")
            value = data[section][key]
            if section not in ("rails",) and key not in ("name", "layer") and not isinstance(value, (int, float)):
                raise TemplateError(f"{path}: {section}.{key} is {value!r}, not a number")
    return data
