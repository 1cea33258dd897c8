import ast
import math
import operator
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
NOMINAL_TEMPERATURE = 27.0

_OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}


def _evaluate(text):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"not a plain number: {text!r}")

    return walk(ast.parse(text.strip(), mode="eval"))


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def _assignments(lines):
    found = {}
    for line in lines:
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s()]+(?:\([^)]*\))?)", line):
            found.setdefault(name.lower(), value)
    return found


def _block(lines, start, end):
    inside = False
    block = []
    for line in lines:
        lowered = line.lower().split()
        if not inside and lowered[:2] == start:
            inside = True
            continue
        if inside and lowered[:1] == end:
            return block
        if inside:
            block.append(line)
    raise ValueError(f"no {' '.join(start)} block")


def _number(values, name, where):
    if name not in values:
        raise ValueError(f"{where} has no {name}")
    return _evaluate(values[name])


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise FileNotFoundError(f"no model folder {folder}")
    return folder


@dataclass(frozen=True)
class Rppd:
    sheet: dict
    width_offset: float
    head_length: float
    end_resistance: float
    area_capacitance: float
    perimeter_capacitance: float
    tc1: float
    tc2: float

    def resistance(self, length, width, corner="typ", temperature=NOMINAL_TEMPERATURE):
        delta = temperature - NOMINAL_TEMPERATURE
        body = self.sheet[corner] * length / (width + self.width_offset)
        return body * (1 + self.tc1 * delta + self.tc2 * delta**2) + 2 * self.end_resistance / width

    def length(self, resistance, width):
        body = resistance - 2 * self.end_resistance / width
        if body <= 0:
            raise ValueError(f"{resistance} ohm is below the contact resistance")
        return body * (width + self.width_offset) / self.sheet["typ"]

    def capacitance(self, length, width):
        # total to the body, which the model puts half at each end
        extent = length + self.head_length
        return self.area_capacitance * extent * width + 2 * self.perimeter_capacitance * (extent + width)

    def ratio(self, corner, temperature):
        delta = temperature - NOMINAL_TEMPERATURE
        return self.sheet[corner] / self.sheet["typ"] * (1 + self.tc1 * delta + self.tc2 * delta**2)


@dataclass(frozen=True)
class Cmim:
    area: dict
    perimeter: float

    def capacitance(self, side, corner="typ"):
        return self.area[corner] * side**2 + self.perimeter * 4 * side

    def side(self, capacitance):
        a = self.area["typ"]
        b = 4 * self.perimeter
        return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)

    def ratio(self, corner):
        return self.area[corner] / self.area["typ"]


# the kit states lengths in metres but its r3_cmc and cmim models take area and
# perimeter coefficients per square micrometre and per micrometre
MICRO = 1e-6


def read_rppd(folder=None):
    folder = Path(folder) if folder else models_folder()
    lines = _logical_lines((folder / "resistors_mod.lib").read_text())
    block = _block(lines, [".subckt", "rppd"], [".ends"])
    values = _assignments(block)
    where = "rppd in resistors_mod.lib"
    corners = _logical_lines((folder / "cornerRES.lib").read_text())
    sheet = {}
    for corner in ("typ", "bcs", "wcs"):
        section = _assignments(_block(corners, [".lib", f"res_{corner}"], [".endl"]))
        sheet[corner] = _number(section, "rsh_rppd", f"res_{corner} in cornerRES.lib")
    offset = re.fullmatch(r"w\+(.+)", values.get("weff", "").lower())
    if not offset:
        raise ValueError(f"{where} has no weff of the form w+offset")
    subckt_offset = _evaluate(offset.group(1))
    return Rppd(
        sheet=sheet,
        width_offset=subckt_offset + _number(values, "xw", where) * MICRO,
        head_length=_number(values, "lhead", where),
        end_resistance=_number(values, "rzspec", where),
        area_capacitance=_number(values, "cax", where) / MICRO**2,
        perimeter_capacitance=_number(values, "cpx", where) / MICRO,
        tc1=_number(values, "tc1", where),
        tc2=_number(values, "tc2", where),
    )


def read_cmim(folder=None):
    folder = Path(folder) if folder else models_folder()
    lines = _logical_lines((folder / "capacitors_mod.lib").read_text())
    model = next((line for line in lines if line.lower().startswith(".model cmim_core")), None)
    if model is None:
        raise ValueError("capacitors_mod.lib has no cmim_core model")
    values = _assignments([model])
    corners = _logical_lines((folder / "cornerCAP.lib").read_text())
    area = {}
    for corner in ("typ", "bcs", "wcs"):
        section = _assignments(_block(corners, [".lib", f"cap_{corner}"], [".endl"]))
        area[corner] = _number(section, "cap_carea", f"cap_{corner} in cornerCAP.lib") / MICRO**2
    return Cmim(area=area, perimeter=_number(values, "cjsw", "cmim_core") / MICRO)
