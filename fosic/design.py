"""Design file reader."""

import math
import tomllib
from pathlib import Path

KITS = ("ihp-sg13g2",)

# Drawn minimums of the 3.3 V devices, in um
MIN_LENGTH = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4}

# The kit allows 0.3 um, but the generator's 0.3 um devices break the Metal1 area rule (M1.d).
MIN_WIDTH = 0.5

# Device roles of the unit OTA and their model
OTA_ROLES = {
    "input": "sg13_hv_pmos",
    "tail": "sg13_hv_pmos",
    "tail_degeneration": "sg13_hv_pmos",
    "mr": "sg13_hv_pmos",
    "switch_n": "sg13_hv_nmos",
    "switch_p": "sg13_hv_pmos",
    "follower": "sg13_hv_nmos",
    "follower_sink": "sg13_hv_nmos",
    "n_cascode": "sg13_hv_nmos",
    "n_mirror": "sg13_hv_nmos",
    "n_degeneration": "sg13_hv_nmos",
    "p_cascode": "sg13_hv_pmos",
    "p_mirror": "sg13_hv_pmos",
    "p_degeneration": "sg13_hv_pmos",
}

# What the design file chooses for each role; fosic size turns the choices into W and L.
# Saturated devices get a gm/ID and a length, the triode degeneration devices (gate at the
# rail) a drop and a width, the MR a width and the range of lengths to search, and the
# followers and switches their size itself.
ROLE_KINDS = {
    "input": "saturated", "tail": "saturated", "follower_sink": "saturated",
    "n_cascode": "saturated", "n_mirror": "saturated", "p_cascode": "saturated",
    "p_mirror": "copy", "p_degeneration": "copy",
    "tail_degeneration": "resistor", "n_degeneration": "resistor",
    "mr": "mr",
    "follower": "fixed", "switch_n": "fixed", "switch_p": "fixed",
}
CHOICES = {"saturated": ("gm_id", "l"), "resistor": ("drop_v", "w"), "mr": ("w", "lengths"), "fixed": ("w", "l")}

# The PMOS output sources share vbp with the tails, so they take the tails' sizes
COPIED_FROM = {"p_mirror": "tail", "p_degeneration": "tail_degeneration"}

# Keys of [ota] beside the device roles
OTA_SETTINGS = ("branch_ua", "segments", "nominal_code", "nominal_follower_na", "follower_range_na",
                "full_scale_modulation")

# Bias voltages that the bias cell will provide, in V: vcn above vss, vcp below vdd
BIAS_KEYS = ("vcm", "vcn", "vcp_below_vdd")

# Keys of [prototype]: D(s) and N(s) from the highest power of s down, the feedback weights
# F_1 to F_n, and, for polynomials in s in rad/s, the frequency at which they are normalised
PROTOTYPE_KEYS = ("denominator", "numerator", "feedback", "normalised_at_hz")

# Roles whose input-side diode is two unit devices in parallel
DOUBLED_ROLES = ("n_mirror", "n_degeneration")

# The follower current that the code leaves to the servo (Fosic architecture, Unit OTA):
# within two decades and not below 1 nA, so that the MR gate nodes settle
FOLLOWER_FLOOR_NA = 1.0
FOLLOWER_SPAN = 100.0

# The lowest supply of the specification's corners, in V
MIN_SUPPLY = 3.0

# cs<1:0> switches on 1 + cs segments: one always on, one for cs<0>, two for cs<1>
CODE_BITS = 2
SEGMENTS = 1 + (2**CODE_BITS - 1)


class DesignError(Exception):
    """A design file that cannot be used."""


def _number(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    # TOML has nan and inf, and every comparison with nan is false
    if not math.isfinite(value):
        raise DesignError(f"{where}: '{key}' must be a finite number, not {value!r}")
    return float(value)


def _range(table, key, where):
    """A [low, high] pair of positive numbers, low below high."""
    value = table.get(key)
    if not isinstance(value, list) or len(value) != 2:
        raise DesignError(f"{where}: '{key}' must be a list of two numbers, low and high")
    low, high = (_number({key: item}, key, where) for item in value)
    if not 0 < low < high:
        raise DesignError(f"{where}: '{key}' must rise from a positive low end, not {value}")
    return low, high


def _check_ota(ota):
    if not isinstance(ota, dict):
        raise DesignError("[ota] must be a table")
    for key in ("branch_ua", "nominal_follower_na"):
        if _number(ota, key, "[ota]") <= 0:
            raise DesignError(f"[ota]: '{key}' must be positive")
    low, high = _range(ota, "follower_range_na", "[ota]")
    if low < FOLLOWER_FLOOR_NA:
        raise DesignError(f"[ota]: 'follower_range_na' starts at {low:g} nA, below the {FOLLOWER_FLOOR_NA:g} nA floor")
    if high > FOLLOWER_SPAN * low:
        raise DesignError(f"[ota]: 'follower_range_na' spans {high / low:.4g} times, more than two decades")
    if not low <= ota["nominal_follower_na"] <= high:
        raise DesignError("[ota]: 'nominal_follower_na' lies outside 'follower_range_na'")
    if ota.get("segments") != SEGMENTS:
        raise DesignError(f"[ota]: 'segments' must be {SEGMENTS} for a {CODE_BITS}-bit code")
    code = ota.get("nominal_code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2**CODE_BITS:
        raise DesignError(f"[ota]: 'nominal_code' must be a whole number from 0 to {2**CODE_BITS - 1}")

    unknown = set(ota) - set(OTA_ROLES) - set(OTA_SETTINGS)
    if unknown:
        raise DesignError(f"[ota]: unknown keys {sorted(unknown)}")

    modulation = _number(ota, "full_scale_modulation", "[ota]")
    if not 0 < modulation < 1:
        raise DesignError(f"[ota]: 'full_scale_modulation' must lie between 0 and 1, not {modulation:g}")

    for role, model in OTA_ROLES.items():
        where = f"[ota.{role}]"
        table = ota.get(role)
        if role in COPIED_FROM:
            if table is not None:
                raise DesignError(f"{where}: the role takes its size from [ota.{COPIED_FROM[role]}] and has no table")
            continue
        if not isinstance(table, dict):
            raise DesignError(f"{where} is missing")
        keys = CHOICES[ROLE_KINDS[role]]
        unknown = set(table) - set(keys)
        if unknown:
            raise DesignError(f"{where}: unknown keys {sorted(unknown)}; a {ROLE_KINDS[role]} device takes "
                              f"{' and '.join(keys)}")
        if "w" in keys and _number(table, "w", where) < MIN_WIDTH:
            raise DesignError(f"{where}: w = {table['w']} um is below the {MIN_WIDTH} um that Fosic draws")
        if "l" in keys and _number(table, "l", where) < MIN_LENGTH[model]:
            raise DesignError(f"{where}: l = {table['l']} um is below the {MIN_LENGTH[model]} um of {model}")
        if "gm_id" in keys and _number(table, "gm_id", where) <= 0:
            raise DesignError(f"{where}: 'gm_id' must be positive")
        if "drop_v" in keys and not 0 < _number(table, "drop_v", where) < MIN_SUPPLY:
            raise DesignError(f"{where}: 'drop_v' must lie between 0 and the {MIN_SUPPLY} V supply")
        if "lengths" in keys:
            low, _ = _range(table, "lengths", where)
            if low < MIN_LENGTH[model]:
                raise DesignError(f"{where}: 'lengths' starts at {low} um, below the {MIN_LENGTH[model]} um of {model}")


def sized(design, sizes):
    """The design with W and L of every role from a sizing, for the writers."""
    result = dict(design)
    ota = dict(design["ota"])
    for role, model in OTA_ROLES.items():
        where = f"the sizing of {role}"
        size = sizes.get(role)
        if size is None:
            raise DesignError(f"{where} is missing")
        if not isinstance(size, dict):
            raise DesignError(f"{where} must be a table of w and l, not {size!r}")
        width = _number(size, "w", where)
        length = _number(size, "l", where)
        if width < MIN_WIDTH:
            raise DesignError(f"{where}: w = {width} um is below the {MIN_WIDTH} um that Fosic draws")
        if length < MIN_LENGTH[model]:
            raise DesignError(f"{where}: l = {length} um is below the {MIN_LENGTH[model]} um of {model}")
        ota[role] = {"w": width, "l": length}
    for role, source in COPIED_FROM.items():
        if ota[role] != ota[source]:
            raise DesignError(f"the sizing of {role} must equal that of {source}, whose gate bias it shares")
    result["ota"] = ota
    return result


def _check_bias(bias):
    if not isinstance(bias, dict):
        raise DesignError("the [bias] table is missing")
    for key in BIAS_KEYS:
        value = _number(bias, key, "[bias]")
        if not 0 < value < MIN_SUPPLY:
            raise DesignError(f"[bias]: '{key}' = {value} V lies outside the {MIN_SUPPLY} V supply")
    unknown = set(bias) - set(BIAS_KEYS)
    if unknown:
        raise DesignError(f"[bias]: unknown keys {sorted(unknown)}")


def _coefficients(table, key, where):
    value = table.get(key)
    if not isinstance(value, list) or not value:
        raise DesignError(f"{where}: '{key}' must be a list of numbers, highest power of s first")
    return [_number({key: item}, key, where) for item in value]


def _check_prototype(prototype):
    if not isinstance(prototype, dict):
        raise DesignError("[prototype] must be a table")
    unknown = set(prototype) - set(PROTOTYPE_KEYS)
    if unknown:
        raise DesignError(f"[prototype]: unknown keys {sorted(unknown)}")
    for key in ("denominator", "numerator", "feedback"):
        prototype[key] = _coefficients(prototype, key, "[prototype]")
    if "normalised_at_hz" in prototype:
        if _number(prototype, "normalised_at_hz", "[prototype]") <= 0:
            raise DesignError("[prototype]: 'normalised_at_hz' must be positive")


def _read(path):
    """The parsed design file, with its name and kit checked."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DesignError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise DesignError(f"{path}: not UTF-8 text (byte {error.start})") from None
    if not text.strip():
        raise DesignError(f"{path}: the file is empty")
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    name = design.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise DesignError(f"{path}: 'name' must be a plain identifier")
    kit = design.get("kit")
    if kit not in KITS:
        raise DesignError(f"{path}: unknown kit {kit!r}; Fosic knows {', '.join(KITS)}")
    return design


def load(path):
    """Read and check a design file for its views; raise DesignError on any fault."""
    path = Path(path)
    design = _read(path)
    if "ota" not in design:
        raise DesignError(f"{path}: the [ota] table is missing")
    try:
        _check_ota(design["ota"])
        _check_bias(design.get("bias"))
        if "prototype" in design:
            _check_prototype(design["prototype"])
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    return design


def load_prototype(path):
    """Read a design file for its synthesis: name, kit and [prototype]."""
    path = Path(path)
    design = _read(path)
    if "prototype" not in design:
        raise DesignError(f"{path}: the [prototype] table is missing")
    try:
        _check_prototype(design["prototype"])
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    return design
