import math
import re
from pathlib import Path

from meas.wave import MeasurementError

CAP_AREA = {"typ": 1.5e-15, "wcs": 1.1 * 1.5e-15, "bcs": 0.9 * 1.5e-15}   # F/um2, cornerCAP.lib
CAP_EDGE = 40e-18                # F/um of perimeter, cmim_core CJSW
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number such as 12.85u or 4.4e-16, in SI units."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix == "meg":
        return value * 1e6
    return value * SCALE[suffix] if suffix else value


def logical_lines(text):
    """Lines with '+' continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Body lines of each .subckt, keyed by lower-case name, with its header's parameters."""
    blocks = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            blocks[name] = {"params": parameters(words[2:]), "lines": []}
        elif head == ".ends":
            name = None
        elif name is not None:
            blocks[name]["lines"].append(line)
    return blocks


def parameters(words):
    return {key.lower(): value for key, _, value in (w.partition("=") for w in words if "=" in w)}


def cap_area(header_text):
    """Area capacitance of cap_cmim at the corner that the header's cornerCAP.lib call selects."""
    match = re.search(r"cornerCAP\.lib\s+cap_(typ|wcs|bcs)", header_text, re.IGNORECASE)
    if not match:
        raise MeasurementError("the header selects no cap_cmim corner (cornerCAP.lib cap_typ, cap_wcs or cap_bcs)")
    return CAP_AREA[match.group(1).lower()]


def cmim(width_um, length_um, count, area):
    """cap_cmim value: area and perimeter terms of cmim_core."""
    return count * (area * width_um * length_um + 2 * CAP_EDGE * (width_um + length_um))


def find_cmim(block, first, second, area):
    """Total cap_cmim between two nets of a subcircuit, in either order."""
    total = 0.0
    found = False
    for line in block["lines"]:
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        nets = {words[1].lower(), words[2].lower()}
        if nets != {first.lower(), second.lower()}:
            continue
        values = parameters(words[4:])
        try:
            width = number(values["w"]) * 1e6
            length = number(values["l"]) * 1e6
        except KeyError:
            raise MeasurementError(f"cap_cmim without w or l: {line}") from None
        total += cmim(width, length, number(values.get("m", "1")), area)
        found = True
    if not found:
        raise MeasurementError(f"no cap_cmim between {first} and {second}")
    return total


def wiring(block, net):
    """Extracted capacitance on a net: every plain C element that touches it."""
    total = 0.0
    for line in block["lines"]:
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        if net.lower() in (words[1].lower(), words[2].lower()):
            total += number(words[3])
    return total


def square_cmim(block, value, area):
    """A cap_cmim drawn square with side sqrt(value/1.5e-3), as the integrator cells size it."""
    for line in block["lines"]:
        match = re.search(r"sqrt\(\s*\w+\s*/\s*([0-9.e-]+)\s*\)", line, re.IGNORECASE)
        if line.lower().startswith(".param") and match:
            side_um = math.sqrt(value / float(match.group(1))) * 1e6
            return cmim(side_um, side_um, 1, area)
    raise MeasurementError("no .param sqrt(c/density) sizing in the integrator cell")


def instance_value(top_lines, name, key):
    for line in top_lines:
        words = line.split()
        if words[0].lower() == name:
            values = parameters(words[1:])
            if key not in values:
                raise MeasurementError(f"instance {name} sets no {key}")
            return number(values[key])
    raise MeasurementError(f"no instance {name} in the core netlist")


def capacitors(netlist_path, header_path, core_path):
    """The model's capacitors at the corner, read from the cells, the core and the header."""
    for path in (netlist_path, header_path, core_path):
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: no such netlist file")
    cells = subcircuits(Path(netlist_path).read_text())
    core = subcircuits(Path(core_path).read_text())
    area = cap_area(Path(header_path).read_text())
    for needed in ("charge_amp", "sc_int", "sc_input", "sc_input_signed", "sc_input_dac", "trim_dac", "cal_pair"):
        if needed not in cells:
            raise MeasurementError(f"{netlist_path}: no subcircuit {needed}")
    if "readout_core" not in core:
        raise MeasurementError(f"{core_path}: no subcircuit readout_core")
    top = core["readout_core"]["lines"]

    amp = cells["charge_amp"]
    trim = cells["trim_dac"]
    pair = cells["cal_pair"]

    def integrator(instance, cell, key):
        return square_cmim(cells[cell], instance_value(top, instance, key), area)

    return {
        "cf1": find_cmim(amp, "inn", "OUTP", area),
        "c_replica": find_cmim(amp, "rpl", "VSS", area),
        "c_amp_wiring": wiring(amp, "inn"),
        "c_mass_wiring": sum(number(line.split()[3]) for line in top
                             if line.lower().startswith("cw_mass ")),
        "c1": integrator("xint1a", "sc_input_signed", "c"),
        "c2": integrator("xint1b", "sc_input_signed", "c"),
        "cf3": integrator("xint1", "sc_int", "cfb"),
        "c3": integrator("xint2a", "sc_input", "c"),
        "c4": integrator("xint2b", "sc_input_dac", "c"),
        "cf4": integrator("xint2", "sc_int", "cfb"),
        "c_unit": find_cmim(trim, "MASS", "p0", area),
        "c_trim": sum(find_cmim(trim, "MASS", f"p{bit}", area) for bit in range(5)),
        "c_round": find_cmim(trim, "MASS", "pr", area),
        "c_pair_p": find_cmim(pair, "mid", "CALP", area),
        "c_pair_n": find_cmim(pair, "mid", "CALN", area),
    }
