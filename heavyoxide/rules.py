import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_NM = 5


class RuleError(Exception):
    pass


def kit_root(kit=KIT, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rules can't be read")
    path = Path(root) / kit
    if not path.is_dir():
        raise RuleError(f"no kit {kit} under PDK_ROOT ({root})")
    return path


def snap_up(value, grid_nm=GRID_NM):
    """The value in um, rounded up to the manufacturing grid."""
    return math.ceil(round(value * 1000, 6) / grid_nm) * grid_nm / 1000


def snap_down(value, grid_nm=GRID_NM):
    """The value in um, rounded down to the manufacturing grid."""
    return -snap_up(-value, grid_nm)


class Rules:
    """Values are read from the JSON that the kit's run_drc.py reads, in the same order of choice."""

    def __init__(self, kit=KIT, pdk_root=None, drc_json=None):
        self.kit = kit
        self.root = kit_root(kit, pdk_root)
        klayout = self.root / "libs.tech" / "klayout"
        choices = [Path(drc_json)] if drc_json else [
            klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json",
            klayout / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json",
        ]
        found = next((path for path in choices if path.is_file()), None)
        if not found:
            raise RuleError(f"no DRC rule JSON in {', '.join(map(str, choices))}")
        self.json_path = found
        try:
            values = json.loads(found.read_text())["drc_rules"]
        except (ValueError, KeyError, TypeError) as error:
            raise RuleError(f"{found} is not a DRC rule JSON ({error})") from None
        if not isinstance(values, dict) or not values:
            raise RuleError(f"{found} holds no drc_rules")
        self.values = values
        self.used = set()
        self.layer_path = klayout / "tech" / "sg13g2.lyp"
        self.tech_lef = self.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

    def __getitem__(self, name):
        """A rule value in um by its name in the kit's manual (Gat.a3) or in the JSON (Gat_a3)."""
        key = name.replace(".", "_")
        if key not in self.values:
            raise RuleError(f"the kit has no rule {name} in {self.json_path}")
        value = self.values[key]
        self.used.add(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} is not a number in {self.json_path}: {value!r}")
        return float(value)

    def layer(self, name):
        """(GDS layer, datatype) by the kit's name, such as Activ or Metal1.pin (purpose drawing by default)."""
        full = name if "." in name else f"{name}.drawing"
        table = _layer_table(self.layer_path)
        if full not in table:
            raise RuleError(f"the kit's layer map {self.layer_path} has no layer {full}")
        return table[full]

    def pitch(self, metal):
        """Routing pitch of a metal in um, from the kit's technology LEF."""
        table = _pitches(self.tech_lef)
        if metal not in table:
            raise RuleError(f"{self.tech_lef} gives no PITCH for {metal}")
        return table[metal]


@lru_cache(maxsize=None)
def _layer_table(path):
    if not path.is_file():
        raise RuleError(f"the kit's layer map {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"the kit's layer map {path} can't be read ({error})") from None
    table = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and (match := re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)):
            table[name.strip()] = (int(match[1]), int(match[2]))
    if not table:
        raise RuleError(f"the kit's layer map {path} names no layer")
    return table


@lru_cache(maxsize=None)
def _pitches(path):
    if not path.is_file():
        raise RuleError(f"the kit's technology LEF {path} is missing")
    table = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)(.*?)^END\s+\1", path.read_text(errors="replace"), re.M | re.S):
        if pitch := re.search(r"^\s*PITCH\s+([\d.]+)\s*;", body, re.M):
            table[name] = float(pitch[1])
    return table


@lru_cache(maxsize=None)
def rules():
    return Rules()
