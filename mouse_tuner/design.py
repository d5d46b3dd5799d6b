"""Reading and checking a design point."""

import math
import os
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Smallest sizes with a model in the kit. A narrower nfet_01v8_lvt finger makes ngspice
# stop with "could not find a valid modelname", and the plan keeps L at 0.35 um or more.
MIN_FINGER_WIDTH_UM = 0.42
MIN_LENGTH_UM = 0.35
QUAD_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
MIN_MIRROR_RATIO = 20  # so that M1's bias branch costs at most a twentieth of its current


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    device: str
    fingers: int
    finger_width_um: float
    length_um: float

    def __post_init__(self):
        if self.device != QUAD_DEVICE:
            raise DesignError(f"device must be {QUAD_DEVICE}, not {self.device!r}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise DesignError(f"fingers must be a whole number of 1 or more, not {self.fingers!r}")
        if self.fingers % 2:
            raise DesignError(f"fingers must be even, because each switch is drawn as two halves "
                              f"of the common-centroid array (got {self.fingers})")
        if self.finger_width_um < MIN_FINGER_WIDTH_UM:
            raise DesignError(f"finger_width_um = {self.finger_width_um:g} has no model in the kit; "
                              f"{self.device} needs {MIN_FINGER_WIDTH_UM} um or more per finger")
        if self.length_um < MIN_LENGTH_UM:
            raise DesignError(f"length_um = {self.length_um:g} is under the {MIN_LENGTH_UM} um "
                              f"that the front end allows for {self.device}")

    @property
    def width_um(self):
        return self.fingers * self.finger_width_um


def _check(record, counts, devices, positive, not_negative):
    """Finger counts, kit limits of each device's finger width and length, and signs."""
    for name in counts:
        value = getattr(record, name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignError(f"{name} must be a whole number of 1 or more, not {value!r}")
    for prefix in devices:
        width = getattr(record, f"{prefix}_finger_width_um")
        length = getattr(record, f"{prefix}_length_um")
        if width < MIN_FINGER_WIDTH_UM:
            raise DesignError(f"{prefix}_finger_width_um = {width:g} has no model in the kit; "
                              f"{QUAD_DEVICE} needs {MIN_FINGER_WIDTH_UM} um or more per finger")
        if length < MIN_LENGTH_UM:
            raise DesignError(f"{prefix}_length_um = {length:g} is under the {MIN_LENGTH_UM} um "
                              f"that the front end allows")
    for name in positive:
        if getattr(record, name) <= 0:
            raise DesignError(f"{name} must be positive, not {getattr(record, name):g}")
    for name in not_negative:
        if getattr(record, name) < 0:
            raise DesignError(f"{name} must be 0 or more, not {getattr(record, name):g}")


@dataclass(frozen=True)
class Lna:
    m1_fingers: int
    m1_finger_width_um: float
    m1_length_um: float
    m1_current_ma: float
    m2_fingers: int
    m2_finger_width_um: float
    m2_length_um: float
    mirror_fingers: int
    vcas_v: float
    rl_ohm: float
    rl_width_um: float
    rb_ohm: float
    rb_width_um: float
    cmix_ff: float
    cwire_ff: float

    def __post_init__(self):
        _check(self, ("m1_fingers", "m2_fingers", "mirror_fingers"), ("m1", "m2"),
               ("m1_current_ma", "vcas_v", "rl_ohm", "rl_width_um", "rb_ohm", "rb_width_um"),
               ("cmix_ff", "cwire_ff"))
        if self.mirror_ratio < MIN_MIRROR_RATIO:
            raise DesignError(f"the mirror ratio m1_fingers/mirror_fingers is {self.mirror_ratio:g}, "
                              f"under {MIN_MIRROR_RATIO}")

    @property
    def m1_width_um(self):
        return self.m1_fingers * self.m1_finger_width_um

    @property
    def m2_width_um(self):
        return self.m2_fingers * self.m2_finger_width_um

    @property
    def mirror_width_um(self):
        return self.mirror_fingers * self.m1_finger_width_um

    @property
    def mirror_ratio(self):
        return self.m1_fingers / self.mirror_fingers


@dataclass(frozen=True)
class Mixer:
    pair_fingers: int
    pair_finger_width_um: float
    pair_length_um: float
    pair_vds_v: float  # held by the quad's gate bias
    tail_current_ma: float  # at tt
    tail_vds_v: float  # held by the pair's gate bias
    tail_fingers: int
    tail_finger_width_um: float
    tail_length_um: float
    rdeg_ohm: float
    rdeg_width_um: float
    rd_ohm: float
    rd_width_um: float
    cif_ff: float
    cc_ff: float  # LNA to pair coupling, and its copy at the twin
    rgate_ohm: float
    rgate_width_um: float
    twin_ff: float  # the capacitance of lna_out, copied at M4's gate
    clo_ff: float
    rlo_ohm: float
    rlo_width_um: float
    cwire_x_ff: float  # wiring at each quad source node
    cwire_lo_ff: float  # wiring at each LO gate net

    def __post_init__(self):
        _check(self, ("pair_fingers", "tail_fingers"), ("pair", "tail"),
               ("pair_vds_v", "tail_current_ma", "tail_vds_v", "rdeg_ohm", "rdeg_width_um", "rd_ohm",
                "rd_width_um", "cif_ff", "cc_ff", "rgate_ohm", "rgate_width_um", "twin_ff", "clo_ff",
                "rlo_ohm", "rlo_width_um"),
               ("cwire_x_ff", "cwire_lo_ff"))

    @property
    def pair_width_um(self):
        return self.pair_fingers * self.pair_finger_width_um

    @property
    def tail_width_um(self):
        return self.tail_fingers * self.tail_finger_width_um


@dataclass(frozen=True)
class Design:
    path: Path
    placeholder: bool
    quad: Switch
    lna: Lna = None
    mixer: Mixer = None
    tables: dict = None  # every table of the file as read, [quad] and [lna] included


GENERATED_HEADER = "# Generated by `mouse-tuner size` from the gm/ID tables, the kit and design/overrides.toml; do not edit."


def _number(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def _switch(table, where):
    if not isinstance(table, dict):
        raise DesignError(f"{where} must be a table")
    width = _number(table, "finger_width_um", where)
    length = _number(table, "length_um", where)
    try:
        return Switch(table.get("device"), table.get("fingers"), width, length)
    except DesignError as error:
        raise DesignError(f"{where}: {error}") from None


def _lna(table, where):
    return _record(Lna, ("m1_fingers", "m2_fingers", "mirror_fingers"), table, where)


def _mixer(table, where):
    return _record(Mixer, ("pair_fingers", "tail_fingers"), table, where)


def _record(kind, counts, table, where):
    if not isinstance(table, dict):
        raise DesignError(f"{where} must be a table")
    known = {field.name for field in kind.__dataclass_fields__.values()}
    unknown = sorted(set(table) - known)
    if unknown:
        raise DesignError(f"{where}: unknown key {unknown[0]}")
    values = {}
    for name in known:
        if name in counts:
            if name not in table:
                raise DesignError(f"{where}: {name} is missing")
            values[name] = table[name]
        else:
            values[name] = _number(table, name, where)
    try:
        return kind(**values)
    except DesignError as error:
        raise DesignError(f"{where}: {error}") from None


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: can't read the design file ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    if "quad" not in data:
        raise DesignError(f"{path}: the [quad] table is missing")
    placeholder = data.get("placeholder", False)
    if not isinstance(placeholder, bool):
        raise DesignError(f"{path}: placeholder must be true or false")
    lna = _lna(data["lna"], f"{path} [lna]") if "lna" in data else None
    mixer = _mixer(data["mixer"], f"{path} [mixer]") if "mixer" in data else None
    return Design(path, placeholder, _switch(data["quad"], f"{path} [quad]"), lna, mixer, data)


# WRITING

def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise DesignError(f"can't write {value} to a design file")
        return repr(round(value, 6))
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"')
        for character, escape in (("\n", "\\n"), ("\r", "\\r"), ("\t", "\\t")):
            escaped = escaped.replace(character, escape)
        if any(ord(character) < 32 or ord(character) == 127 for character in escaped):
            raise DesignError(f"can't write the control character in {value!r} to a design file")
        return '"' + escaped + '"'
    raise DesignError(f"can't write {value!r} to a design file")


def dump(sections, lists=None, header=GENERATED_HEADER, top=None):
    """TOML text of named tables of plain values, then arrays of tables, in the order given."""
    lines = [header]
    for key, value in (top or {}).items():
        lines.append(f"{key} = {_value(value)}")
    for name, table in sections.items():
        lines += ["", f"[{name}]"]
        lines += [f"{key} = {_value(value)}" for key, value in table.items()]
    for name, entries in (lists or {}).items():
        for entry in entries:
            lines += ["", f"[[{name}]]"]
            lines += [f"{key} = {_value(value)}" for key, value in entry.items()]
    text = "\n".join(lines) + "\n"
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"the design file would not read back ({error})") from None
    return text


# OVERRIDES

@dataclass(frozen=True)
class Override:
    table: str
    key: str
    value: object
    run: str


OVERRIDABLE = ("quad", "lna", "match", "mixer", "reference")


def read_overrides(path):
    """The [[override]] entries of path: a value refined by simulation, with the run that justifies it."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"{path}: can't read the overrides ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    unknown = sorted(set(data) - {"override"})
    if unknown:
        raise DesignError(f"{path}: unknown key {unknown[0]}; every override is an [[override]] entry")
    found = []
    for number, entry in enumerate(data.get("override", []), 1):
        where = f"{path} override {number}"
        if not isinstance(entry, dict) or set(entry) != {"name", "value", "run"}:
            raise DesignError(f"{where}: needs exactly name, value and run")
        name, value, run = entry["name"], entry["value"], entry["run"]
        if not isinstance(name, str) or name.count(".") != 1 or name.split(".")[0] not in OVERRIDABLE:
            raise DesignError(f"{where}: name must be TABLE.KEY with TABLE one of {', '.join(OVERRIDABLE)}, "
                              f"not {name!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"{where}: value must be a number, not {value!r}")
        if not isinstance(run, str) or not run.strip():
            raise DesignError(f"{where}: run must name the run that justifies the value")
        table, key = name.split(".")
        found.append(Override(table, key, value, run.strip()))
    names = [f"{item.table}.{item.key}" for item in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DesignError(f"{path}: {repeated[0]} is overridden twice")
    return found


def apply_overrides(sections, overrides, where="design/overrides.toml"):
    """The sections with every override applied. A name that the design has not is refused."""
    updated = {name: dict(table) for name, table in sections.items()}
    for item in overrides:
        table = updated.get(item.table)
        if table is None or item.key not in table:
            raise DesignError(f"{where}: the design has no {item.table}.{item.key} to override")
        old = table[item.key]
        if isinstance(old, int) and not isinstance(old, bool):
            if float(item.value) != int(item.value):
                raise DesignError(f"{where}: {item.table}.{item.key} is a count, not {item.value!r}")
            table[item.key] = int(item.value)
        else:
            table[item.key] = float(item.value)
    return updated


def write_atomic(path, text):
    """Write text to path through a temporary file, so a failure leaves no half-written file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
