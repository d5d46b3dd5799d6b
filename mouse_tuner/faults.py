"""The planted faults of the sign-off: their patches checked against the current sources."""

import shutil
import subprocess
import tomllib
from pathlib import Path

CONFIG = Path("signoff/frontend.toml")
HEADER = "deliberate test bug"
HEADER_LINES = 3


class FaultError(Exception):
    pass


def patches(config=CONFIG):
    """The patch of every [[fault]] entry of the sign-off configuration, in order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except OSError as error:
        raise FaultError(f"{config}: can't read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise FaultError(f"{config}: not valid TOML ({error})") from None
    found = []
    for number, entry in enumerate(data.get("fault", []), 1):
        if not isinstance(entry, dict) or not isinstance(entry.get("patch"), str):
            raise FaultError(f"{config}: fault {number} names no patch")
        found.append(Path(entry["patch"]))
    return found


def touched(text):
    """The files a unified diff changes, as paths under the project's root."""
    files = []
    for line in text.splitlines():
        if line.startswith("+++ "):
            name = line[4:].split("\t")[0].strip()
            if not name.startswith("b/"):
                raise FaultError(f"the patch names {name!r}, not a b/ path for patch -p1")
            files.append(name[2:])
    return files


def check(patch, root="."):
    """Raise FaultError unless the patch says what it is and applies to the files under root."""
    patch, root = Path(patch), Path(root)
    try:
        text = (root / patch).read_text()
    except OSError as error:
        raise FaultError(f"{patch}: can't read the patch ({error.strerror})") from None
    head = "\n".join(text.splitlines()[:HEADER_LINES]).lower()
    if HEADER not in head:
        raise FaultError(f"{patch}: its first {HEADER_LINES} lines must say that it is a {HEADER}")
    files = touched(text)
    if not files:
        raise FaultError(f"{patch}: no file is changed")
    tool = shutil.which("patch")
    if tool is None:
        raise FaultError("patch is not on PATH")
    result = subprocess.run([tool, "-p1", "--dry-run", "--batch", "--forward", "-i", str((root / patch).resolve())],
                            cwd=root, capture_output=True, text=True)
    if result.returncode:
        report = " ".join((result.stdout + result.stderr).split())
        raise FaultError(f"{patch} no longer applies to {', '.join(files)}: {report}")
    return files
