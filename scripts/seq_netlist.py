# The sequencer's kit cells as its SPICE and gate-level netlists list them

import re
from pathlib import Path


class NetlistError(Exception):
    pass


def spice_lines(path, seen=None):
    """Logical lines of a SPICE file, continuations joined and .include files read in place."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    line = None
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if text.startswith("+") and line is not None:
            line += " " + text[1:]
            continue
        if line is not None:
            yield from _expand(line, path, seen)
        line = text
    if line is not None:
        yield from _expand(line, path, seen)


def _expand(line, path, seen):
    fields = line.split()
    if fields and fields[0].lower() in (".include", ".inc"):
        name = line.split(None, 1)[1].strip().strip("'\"")
        yield from spice_lines(path.parent / name, seen)
    else:
        yield line


def spice_subckts(path):
    """Every subcircuit reached from path: its pins and its X instances as (cell, nodes)."""
    subckts = {}
    current = None
    for line in spice_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            current = fields[1].lower()
            subckts[current] = {"pins": fields[2:], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            subckts[current]["instances"].append((names[-1].lower(), names[:-1]))
    return subckts


def verilog_module(path, top):
    """Ports of a gate-level module and its cell instances as (cell, [(pin, net)])."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    module = re.search(rf"^module {top}\((.*?)\);(.*?)^endmodule", path.read_text(),
                       re.MULTILINE | re.DOTALL)
    if module is None:
        raise NetlistError(f"no module {top} in {path}")
    ports = {port.strip() for port in module.group(1).split(",")}
    instances = []
    for cell, body in re.findall(r"^\s*(\w+)\s+\S+\s*\((.*?)\);", module.group(2), re.MULTILINE | re.DOTALL):
        if cell in ("assign", "wire", "input", "output", "reg"):
            continue
        pins = [(pin, net.strip()) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)]
        instances.append((cell.lower(), pins))
    return ports, instances
