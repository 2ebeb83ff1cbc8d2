# Deliberate test bug for the project's fault checks. It doubles the length of one NMOS of
# nor4_1 in the built netlist, and `lase lvs` must then fail on nor4_1.
#
# It edits build/extracted/sky130_fd_sc_hd__nor4_1.spice in place, relative to the working
# folder (run it from the project root), or the netlist given as its one argument. nor4_1's
# four NMOS are in parallel, and the edited device is the first nfet_01v8 line of the netlist.
# It runs no simulation and no other tool.
import re
import sys
from pathlib import Path

DEFAULT_NETLIST = Path("build/extracted/sky130_fd_sc_hd__nor4_1.spice")
LENGTH = re.compile(r"(\sl=)([0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)", re.IGNORECASE)


def is_nmos(line: str) -> bool:
    words = line.split()
    if not words or words[0][0].upper() not in "XM":
        return False
    model = [word for word in words if "=" not in word][-1]
    return model == "nfet_01v8" or model.endswith("__nfet_01v8")


def double_length(path: Path) -> str:
    if not path.is_file():
        raise SystemExit(f"nor4_1 fault: no netlist at {path}")
    lines = path.read_text().splitlines(keepends=True)
    for index, line in enumerate(lines):
        if not is_nmos(line):
            continue
        match = LENGTH.search(line)
        if match is None:
            raise SystemExit(f"nor4_1 fault: the first nfet_01v8 device in {path} has no l=")
        length = float(match.group(2))
        lines[index] = f"{line[:match.start(2)]}{2 * length:g}{line[match.end(2):]}"
        path.write_text("".join(lines))
        return f"{line.split()[0]} l={match.group(2)} -> l={2 * length:g}"
    raise SystemExit(f"nor4_1 fault: no nfet_01v8 device in {path}")


def main(argv: list) -> int:
    if len(argv) > 1:
        raise SystemExit("usage: nor4_1_nmos_length.py [NETLIST]")
    path = Path(argv[0]) if argv else DEFAULT_NETLIST
    print(f"nor4_1 fault: {double_length(path)} in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
