import re
from dataclasses import dataclass
from pathlib import Path

from lase.errors import LaseError

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


@dataclass(frozen=True)
class CdlCell:
    name: str
    ports: tuple
    directions: dict
    devices: tuple

    def pins(self, direction: str) -> list:
        return [p for p in self.ports if self.directions.get(p) == direction]


def logical_lines(text: str) -> list:
    """SPICE lines with their + continuations joined."""
    return [line for _, line in numbered_lines(text)]


def numbered_lines(text: str) -> list:
    """SPICE lines with their + continuations joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise LaseError("continuation line before any statement")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {raw[1:]}")
            continue
        lines.append((number, raw))
    return lines


def read_cdl(path: Path) -> dict:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LaseError(f"cannot read CDL {path}: {error.strerror}") from None
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            current = {"name": words[1], "ports": tuple(words[2:]), "directions": {}, "devices": []}
        elif current is None:
            continue
        elif head == "*.PININFO":
            for item in words[1:]:
                pin, _, code = item.rpartition(":")
                current["directions"][pin] = DIRECTIONS.get(code.upper(), code)
        elif head == ".ENDS":
            cells[current["name"]] = CdlCell(
                current["name"], current["ports"], current["directions"], tuple(current["devices"])
            )
            current = None
        elif head[0] in "MX" and not head.startswith("*"):
            current["devices"].append(line)
    if not cells:
        raise LaseError(f"CDL {path} holds no subcircuit")
    return cells


def read_lef_areas(path: Path) -> dict:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LaseError(f"cannot read LEF {path}: {error.strerror}") from None
    areas = {}
    for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.S | re.M):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(2), re.M)
        if size:
            areas[match.group(1)] = float(size.group(1)) * float(size.group(2))
    if not areas:
        raise LaseError(f"LEF {path} holds no macro with a SIZE")
    return areas
