"""Device sizes from the cell files"""

import re

SIZE = re.compile(r"\b([wl])=([0-9.]+)u\b", re.IGNORECASE)


def read_devices(path):
    """Map each MOS instance of a subcircuit file to (model, drain, gate, source, w, l)"""
    devices = {}
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        models = [f for f in fields if f.startswith("sg13_lv_")]
        if not models:
            continue
        sizes = dict((key.lower(), float(value)) for key, value in SIZE.findall(line.split("$")[0]))
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{path}: {fields[0]} has no w or l")
        drain, gate, source = fields[1:4]
        devices[fields[0]] = (models[0], drain, gate, source, sizes["w"], sizes["l"])
    if not devices:
        raise ValueError(f"{path}: no MOS devices found")
    return devices
