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


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    device: str
    fingers: int
    finger_width_um: float
    length_um: float

    @property
    def width_um(self):
        return self.fingers * self.finger_width_um


@dataclass(frozen=True)
class Design:
    path: Path
    placeholder: bool
    quad: Switch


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
    device = table.get("device")
    if device != QUAD_DEVICE:
        raise DesignError(f"{where}: device must be {QUAD_DEVICE}, not {device!r}")

    fingers = table.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DesignError(f"{where}: fingers must be a whole number of 1 or more, not {fingers!r}")
    if fingers % 2:
        raise DesignError(f"{where}: fingers must be even, because each switch is drawn as two "
                          f"halves of the common-centroid array (got {fingers})")

    width = _number(table, "finger_width_um", where)
    length = _number(table, "length_um", where)
    if width < MIN_FINGER_WIDTH_UM:
        raise DesignError(f"{where}: finger_width_um = {width:g} has no model in the kit; "
                          f"{device} needs {MIN_FINGER_WIDTH_UM} um or more per finger")
    if length < MIN_LENGTH_UM:
        raise DesignError(f"{where}: length_um = {length:g} is under the {MIN_LENGTH_UM} um "
                          f"that the front end allows for {device}")
    return Switch(device, fingers, width, length)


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
    return Design(path, placeholder, _switch(data["quad"], f"{path} [quad]"))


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
