"""Rule table reader"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

TABLE = Path(__file__).with_name("rules.toml")

# Required keys and their kinds
REQUIRED = {
    "template": {"site": str, "site_width": float, "manufacturing_grid": float, "row_height": float, "tracks": int, "symmetry": str,
                 "kit": str, "magic_tech": str, "library": str},
    "rails": {"names": list, "width": float, "li_half_height": float, "contact_pitch": float,
              "contact_offset": float, "keepout": float},
    "sides": {"li_keepout_lines": int, "pad_keepout": float},
    "grid": {"x_pitch": float, "x_offset": float, "y_pitch": float, "y_offset": float, "gate_pitch": float,
             "contacted_gate_pitch": float, "series_gate_pitch": float, "end_contact": float},
    "device": {"n_model": str, "p_model": str, "length": float, "ndiff_bottom": float, "pdiff_top": float,
               "max_finger_n": float, "max_finger_p": float, "min_finger": float, "npc_grow": float},
    "wells": {"nwell_edge": float, "nwell_overhang": float},
    "implants": {"nsdm": list, "hvntm": list, "psdm": list, "hvi": list, "side_overhang": float},
    "tap": {"sites": int, "ptap": list, "ntap": list, "inset": float, "hvntm_clearance": float,
            "side_overhang": float, "pitch": float, "stagger": bool},
    "fill": {"sites": list},
    "shifter": {"rows": int, "lv_length": float, "lv_wn": float, "lv_wp": float, "lv_n_model": str,
                "lv_p_model": str, "lv_nwell": list, "lv_tap": list, "lv_ndiff": list, "lv_pdiff": list,
                "lv_gate_x": float, "lv_input_contact": list, "lv_output_x": float, "strap_track": int,
                "strap_width": float, "lower_nets": list},
    "hitpoint": {"pad_across": float, "pad_along": float, "min_per_pin": int},
    "router": {"candidates": int, "seed": int, "rlimit": int, "level_rlimit": int, "rlimit_ceiling": int,
               "maze_limit": int},
}

KIT_RULES = ("li.1", "li.3", "li.5", "li.6", "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8",
             "licon.8a", "licon.11", "licon.14", "licon.9", "ct.1", "ct.2", "met1.1", "met1.2", "met1.4", "met1.5",
             "met1.6", "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8", "difftap.14", "difftap.15a",
             "difftap.15b", "difftap.9", "difftap.17", "difftap.19", "difftap.20", "nwell.1", "nwell.8", "hvntm.1",
             "hvntm.2", "psd.5a", "npc.2", "nsdm.1", "psdm.1", "LU.2", "LU.3", "difftap.3", "difftap.8",
             "difftap.10")


class RuleError(Exception):
    """The rule table is missing, malformed or inconsistent."""


class Section:
    def __init__(self, name, values):
        self._name = name
        self._values = values

    def __getattr__(self, key):
        try:
            return self._values[key]
        except KeyError:
            raise AttributeError(f"rule table has no {self._name}.{key}") from None

    def __getitem__(self, key):
        return self._values[key]


class Rules:
    """The template and kit rules, read once from the table."""

    def __init__(self, table, path):
        self.path = path
        self.table = table
        for name in REQUIRED:
            setattr(self, name, Section(name, table[name]))
        self.tracks_met1 = Section("tracks.met1", table["tracks"]["met1"])
        self.tracks_met2 = Section("tracks.met2", table["tracks"]["met2"])
        self.kit = {name: table["rules"][name]["value"] for name in table["rules"]}

    def rule(self, name):
        """The value of one kit rule, by its name in the design rules."""
        try:
            return self.kit[name]
        except KeyError:
            raise RuleError(f"{self.path}: no kit rule {name!r}") from None

    def nm(self, value):
        """A length in um as a whole number of nm."""
        return int(round(value * 1000))

    @property
    def row_height_nm(self):
        return self.nm(self.template.row_height)

    def cell_width_nm(self, sites):
        return sites * self.nm(self.template.site_width)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check(table, path):
    for section, keys in REQUIRED.items():
        if not isinstance(table.get(section), dict):
            raise RuleError(f"{path}: section [{section}] is missing")
        for key, kind in keys.items():
            if key not in table[section]:
                raise RuleError(f"{path}: {section}.{key} is missing")
            value = table[section][key]
            if kind is float:
                if not _number(value):
                    raise RuleError(f"{path}: {section}.{key} = {value!r} is not a number")
                if value < 0:
                    raise RuleError(f"{path}: {section}.{key} = {value!r} is negative")
            elif kind is int:
                if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                    raise RuleError(f"{path}: {section}.{key} = {value!r} is not a whole number")
            elif not isinstance(value, kind):
                raise RuleError(f"{path}: {section}.{key} = {value!r} is not a {kind.__name__}")
    spans = [("implants", band) for band in ("nsdm", "hvntm", "psdm", "hvi")] + [("tap", "ptap"), ("tap", "ntap")]
    for section, key in spans:
        low_high = table[section][key]
        if len(low_high) != 2 or not all(map(_number, low_high)) or low_high[0] >= low_high[1]:
            raise RuleError(f"{path}: {section}.{key} must be [low, high] in um")
    for track in ("met1", "met2"):
        entry = table.get("tracks", {}).get(track)
        if not isinstance(entry, dict) or not all(_number(entry.get(key)) for key in ("pitch", "offset")):
            raise RuleError(f"{path}: tracks.{track} needs a pitch and an offset")
    rules = table.get("rules")
    if not isinstance(rules, dict):
        raise RuleError(f"{path}: section [rules] is missing")
    for name in KIT_RULES:
        if name not in rules or not _number(rules[name].get("value")) or rules[name]["value"] <= 0:
            raise RuleError(f"{path}: kit rule {name} is missing or not a positive number")
    router = table["router"]
    if not 0 < router["rlimit"] <= router["rlimit_ceiling"] < 2 ** 32:
        raise RuleError(f"{path}: router.rlimit must lie between 1 and {router['rlimit_ceiling']}, below 2^32")
    if not 0 < router["level_rlimit"] <= router["rlimit"]:
        raise RuleError(f"{path}: router.level_rlimit must lie between 1 and router.rlimit")
    template = table["template"]
    tracks = template["row_height"] / table["tracks"]["met1"]["pitch"]
    if abs(tracks - template["tracks"]) > 1e-6:
        raise RuleError(f"{path}: row height {template['row_height']} is not {template['tracks']} met1 tracks")
    check_nwell(table, path)
    check_pad(table, path)
    check_tap(table, path)
    check_tap_reach(table, path)
    check_shifter(table, path)


def _nm(value):
    return int(round(value * 1000))


def check_pad(table, path="rule table"):
    """The hit-point pad must lie on the manufacturing grid and keep met1.6."""
    grid = _nm(table["template"]["manufacturing_grid"])
    across, along = (_nm(table["hitpoint"][key]) for key in ("pad_across", "pad_along"))
    for key in ("pad_across", "pad_along"):
        value = table["hitpoint"][key]
        if abs(value * 1000 - _nm(value)) > 1e-6 or _nm(value) % grid:
            raise RuleError(f"{path}: hitpoint.{key} = {value} is off the manufacturing grid")

    # Compare in nm2, because 0.23 x 0.36 in floating point is not exactly under 0.083
    least = _nm(table["rules"]["met1.6"]["value"] * 1000)
    if across * along < least:
        raise RuleError(f"{path}: hit-point pad {across / 1000:g} x {along / 1000:g} um is "
                        f"{across * along / 1e6:g} um2, under met1.6 ({least / 1e6:g} um2)")


def tap_pocket(table):
    """In nm: the width of the HVNTM pocket round the p tap, its distance from the side, and the HVNTM wall at a
    row end."""
    tap = table["tap"]
    width = tap["sites"] * _nm(table["template"]["site_width"])
    inset, clearance = _nm(tap["inset"]), _nm(tap["hvntm_clearance"])
    pocket = width - 2 * inset + 2 * clearance
    return pocket, inset - clearance, _nm(tap["side_overhang"]) + inset - clearance


def check_tap(table, path="rule table"):
    """The tap's pocket must keep hvntm.2 inside every neighbour's band, and a row end keep hvntm.1."""
    rules = table["rules"]
    pocket, start, wall = tap_pocket(table)
    if pocket < _nm(rules["hvntm.2"]["value"]):
        raise RuleError(f"{path}: the HVNTM pocket round the p tap is {pocket / 1000:g} um wide, under hvntm.2 "
                        f"({rules['hvntm.2']['value']} um); the tap needs more sites or a smaller inset")
    if start < _nm(table["implants"]["side_overhang"]):
        raise RuleError(f"{path}: the HVNTM pocket starts {start / 1000:g} um from the side, inside a neighbour's "
                        f"band ({table['implants']['side_overhang']} um)")
    if wall < _nm(rules["hvntm.1"]["value"]):
        raise RuleError(f"{path}: a row that ends in a tap leaves an HVNTM wall of {wall / 1000:g} um, under hvntm.1 "
                        f"({rules['hvntm.1']['value']} um)")


def tap_reach(table):
    """In nm: the latch-up distance, the offset of the tap's licon from its outline, and the reach from the outline
    that is left."""
    rules, tap = table["rules"], table["tap"]
    distance = min(_nm(rules["LU.2"]["value"]), _nm(rules["LU.3"]["value"]))

    # Magic grows LU.2 and LU.3 from the tap's licon, which sits in the middle of the diffusion from tap.inset to the
    # width less tap.inset, and not from the diffusion's edge
    width = tap["sites"] * _nm(table["template"]["site_width"])
    inset = _nm(tap["inset"])
    offset = inset + (width - 2 * inset) // 2
    return distance, offset, distance - offset


def check_tap_reach(table, path="rule table"):
    """Half the tap pitch must lie within the latch-up distance, because a point midway between two taps is that far
    from both licons."""
    distance, offset, reach = tap_reach(table)
    pitch = _nm(table["tap"]["pitch"])
    if reach <= 0:
        raise RuleError(f"{path}: the tap's licon lies {offset / 1000:g} um in from its side, at or past the latch-up "
                        f"distance of {distance / 1000:g} um (LU.2, LU.3)")
    if pitch > 2 * distance:
        raise RuleError(f"{path}: tap.pitch = {pitch / 1000:g} um leaves a point {pitch / 2000:g} um from a tap's "
                        f"licon, over the latch-up distance of {distance / 1000:g} um (LU.2, LU.3)")


def tap_variables(table):
    """The flow's tap variables in um, from the rule table."""
    distance, offset, reach = tap_reach(table)
    return {"TAP_PITCH": _nm(table["tap"]["pitch"]) / 1000, "TAP_LATCHUP": distance / 1000,
            "TAP_OFFSET": offset / 1000, "TAP_REACH": reach / 1000}


def nwell_window(table):
    """The lowest and highest legal nwell edge for the largest fingers (difftap.9 and difftap.17)."""
    device, rules = table["device"], table["rules"]
    ndiff_top = device["ndiff_bottom"] + device["max_finger_n"]
    pdiff_bottom = device["pdiff_top"] - device["max_finger_p"]
    return ndiff_top + rules["difftap.9"]["value"], pdiff_bottom - rules["difftap.17"]["value"]


def check_nwell(table, path="rule table"):
    low, high = nwell_window(table)
    edge = table["wells"]["nwell_edge"]
    if not low - 1e-9 <= edge <= high + 1e-9:
        raise RuleError(f"{path}: nwell edge {edge} um lies outside the window {low:.3f} to {high:.3f} um")


def _box(table, key, path):
    value = table["shifter"][key]
    if len(value) != 4 or not all(map(_number, value)) or value[0] >= value[2] or value[1] >= value[3]:
        raise RuleError(f"{path}: shifter.{key} must be [x0, y0, x1, y1] in um")
    return [_nm(number) for number in value]


def _span(table, key, path):
    value = table["shifter"][key]
    if len(value) != 2 or not all(map(_number, value)) or value[0] >= value[1]:
        raise RuleError(f"{path}: shifter.{key} must be [low, high] in um")
    return [_nm(number) for number in value]


def check_shifter(table, path="rule table"):
    """The level shifter's thin-oxide well must keep nwell.8 from every 5 V well round it and hold its tap and its
    p device, and its n device must keep difftap.9 from it."""
    rules, shifter = table["rules"], table["shifter"]
    well = _box(table, "lv_nwell", path)
    tap = _box(table, "lv_tap", path)
    ndiff, pdiff = _span(table, "lv_ndiff", path), _span(table, "lv_pdiff", path)
    for key in ("lv_input_contact",):
        if len(shifter[key]) != 2 or not all(map(_number, shifter[key])):
            raise RuleError(f"{path}: shifter.{key} must be [x, y] in um")
    if shifter["rows"] != 2:
        raise RuleError(f"{path}: shifter.rows = {shifter['rows']}, where the template has two rows")
    spacing, overhang = _nm(rules["nwell.8"]["value"]), _nm(table["wells"]["nwell_overhang"])
    row = _nm(table["template"]["row_height"])
    if well[0] < overhang + spacing:
        raise RuleError(f"{path}: the thin-oxide well starts {well[0] / 1000:g} um from the side, within nwell.8 "
                        f"({spacing / 1000:g} um) of a left neighbour's nwell, which runs {overhang / 1000:g} um in")
    if well[3] > row - overhang - spacing:
        raise RuleError(f"{path}: the thin-oxide well's top at {well[3] / 1000:g} um lies within nwell.8 of the upper "
                        f"row's nwell, which starts {(row - overhang) / 1000:g} um up")
    if min(well[2] - well[0], well[3] - well[1]) < _nm(rules["nwell.1"]["value"]):
        raise RuleError(f"{path}: the thin-oxide well is narrower than nwell.1")
    enclosure = _nm(rules["difftap.10"]["value"])
    if tap[0] - well[0] < enclosure or well[2] - tap[2] < enclosure or tap[1] - well[1] < enclosure \
            or well[3] - tap[3] < enclosure:
        raise RuleError(f"{path}: the thin-oxide well encloses its tap by less than difftap.10")
    if pdiff[0] - well[1] < _nm(rules["difftap.8"]["value"]) or well[3] - pdiff[1] < _nm(rules["difftap.8"]["value"]):
        raise RuleError(f"{path}: the thin-oxide well encloses its p device by less than difftap.8")
    if well[1] - ndiff[1] < _nm(rules["difftap.9"]["value"]):
        raise RuleError(f"{path}: the thin n device lies within difftap.9 of its well")

    # Check the thin devices across, from their gate and the contacts on either side of it
    reach = _nm(shifter["lv_length"]) // 2 + _nm(rules["licon.11"]["value"]) + _nm(rules["licon.1"]["value"]) \
        + _nm(rules["licon.5c"]["value"])
    left, right = _nm(shifter["lv_gate_x"]) - reach, _nm(shifter["lv_gate_x"]) + reach
    if left - well[0] < _nm(rules["difftap.8"]["value"]) or well[2] - right < _nm(rules["difftap.8"]["value"]):
        raise RuleError(f"{path}: the thin-oxide well encloses its p device across by less than difftap.8")
    if tap[2] > left - _nm(rules["difftap.3"]["value"]) and tap[0] < right + _nm(rules["difftap.3"]["value"]):
        raise RuleError(f"{path}: the thin-oxide tap lies within difftap.3 of the thin p device")

    # Keep the LVPWR strap clear of both rails of the lower row, and at least as wide as an mcon's met1
    track = _nm(table["tracks"]["met1"]["offset"]) + shifter["strap_track"] * _nm(table["tracks"]["met1"]["pitch"])
    half = _nm(shifter["strap_width"]) // 2
    clear = _nm(table["rails"]["width"]) // 2 + _nm(rules["met1.2"]["value"])
    if track - half < clear or track + half > row - clear:
        raise RuleError(f"{path}: the LVPWR strap on track {shifter['strap_track']} lies within met1.2 of a rail")
    if _nm(shifter["strap_width"]) < _nm(rules["ct.1"]["value"]) + 2 * _nm(rules["met1.4"]["value"]):
        raise RuleError(f"{path}: shifter.strap_width = {shifter['strap_width']} um cannot enclose an mcon under "
                        "met1.4")


def load(path=None):
    """Read and check the rule table; any fault raises RuleError."""
    path = Path(path or TABLE)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: malformed rule table ({error})") from None
    _check(table, path)
    return Rules(table, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.rules", description="Print values that the flow takes from the rule table.")
    parser.add_argument("what", choices=["taps"], help="taps: the flow's tap variables, one NAME=VALUE a line, in um")
    parser.add_argument("--table", type=Path, help="rule table (default: the package's)")
    arguments = parser.parse_args(argv)
    try:
        table = load(arguments.table)
    except RuleError as error:
        print(f"edtrak.rules: {error}", file=sys.stderr)
        return 1
    for name, value in tap_variables(table.table).items():
        print(f"{name}={value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
