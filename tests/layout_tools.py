"""Reading the layout writer's Tcl, and drawing it with Magic and reading the GDS back, for the layout tests."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

GENCELL = re.compile(r"^box values (\S+)um (\S+)um \S+ \S+\n"
                     r"magic::gencell sky130::(\S+) (\S+) (.*)$", re.MULTILINE)
LABEL = re.compile(r"^box values (\S+)um (\S+)um (\S+)um (\S+)um\nlabel (\S+) c (\S+)$", re.MULTILINE)

KLAYOUT_READER = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()
texts = set()
for index in layout.layer_indexes():
    for shape in top[0].shapes(index).each():
        if shape.is_text():
            texts.add(shape.text_string)
print(json.dumps({"top": [cell.name for cell in top], "labels": sorted(texts),
                  "instances": top[0].child_instances()}))
"""


def gencells(tcl):
    """Every gencell call in order, each with its position, device, name and parameters."""
    devices = []
    for x, y, device, name, parameters in GENCELL.findall(tcl):
        words = parameters.split()
        devices.append({"x": float(x), "y": float(y), "device": device, "name": name,
                        **dict(zip(words[::2], words[1::2]))})
    assert len(devices) == tcl.count("magic::gencell"), "a gencell call that the pattern missed"
    return devices


def gencells_by_name(tcl):
    return {device["name"]: device for device in gencells(tcl)}


def klayout_python():
    reader = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    assert Path(reader).is_file(), f"{reader} (the Python with KLayout's module) is missing"
    return reader


def draw(folder, cell, tcl):
    """Magic runs the Tcl in folder as the project's root would; the GDS it wrote."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile} is missing"
    script = Path(folder) / "layout" / f"{cell}.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(tcl)
    subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), f"layout/{cell}.tcl"],
                   cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, timeout=300, check=True)
    gds = Path(folder) / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"Magic wrote no {gds}"
    return gds


def read_gds(gds):
    """The top cells, the texts and the instance count of the top cell, as KLayout reads them."""
    read = subprocess.run([klayout_python(), "-c", KLAYOUT_READER, str(gds)], capture_output=True, text=True,
                          timeout=120, check=True)
    return json.loads(read.stdout)
