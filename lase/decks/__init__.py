from importlib import resources
from pathlib import Path

from lase import lvs
from lase.errors import LaseError


def template(name: str) -> str:
    """A deck, script or Tcl template of this folder, to be filled by str.format."""
    return resources.files(__name__).joinpath(name).read_text()


def netlist_ports(netlist: Path, cell) -> list:
    """The ports of the cell's .subckt line in the netlist, which must be the CDL's pins in any order."""
    try:
        data = Path(netlist).read_bytes()
    except OSError as error:
        raise LaseError(f"cannot read netlist {netlist}: {error.strerror}") from None
    ports = list(lvs.read_extracted(data, netlist, cell.name))
    if sorted(ports) != sorted(cell.ports):
        raise LaseError(
            f"{netlist} gives {cell.name} the ports {' '.join(ports)}, "
            f"where the kit's CDL has {' '.join(cell.ports)}"
        )
    return ports


def instance_line(netlist: Path, cell) -> str:
    """The cell's one instance, in the port order of the netlist it includes, whatever the CDL's order."""
    return f"x1 {' '.join(netlist_ports(netlist, cell))} {cell.name}"
