import copy
import re
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import Group

from lase import liberty
from lase.errors import LaseError
from lase.outputs import check_paths

BLANK = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"', re.DOTALL)
CALL = re.compile(r"([A-Za-z_][\w.]*)\s*\(([^(){};]*)\)\s*(\{)?")
CELL_OR_BRACE = re.compile(r"(?<![\w.])(cell)\s*\([^(){};]*\)\s*\{|[{}]")
LARGE = 1_000_000


@dataclass
class Census:
    """What a Liberty file holds, counted by kind: groups, simple and complex attributes, and defines."""

    groups: Counter = field(default_factory=Counter)
    simple: int = 0
    complex: int = 0
    defines: int = 0

    def attributes(self) -> int:
        return self.simple + self.complex


def _blanked(match) -> str:
    spaces = re.sub(r"[^\n]", " ", match.group())
    return f'"{spaces[1:-1]}"' if match.group().startswith('"') else spaces


def blank(text: str) -> str:
    """The text with comments and the insides of strings made spaces, newlines kept, so offsets stay those of the text."""
    return BLANK.sub(_blanked, text)


def text_census(text: str) -> Census:
    """Count the statements of a Liberty text without its parser, from braces, colons and calls."""
    plain = blank(text)
    census = Census(simple=plain.count(":"))
    for match in CALL.finditer(plain):
        if match.group(3):
            census.groups[match.group(1)] += 1
        elif match.group(1) == "define":
            census.defines += 1
        else:
            census.complex += 1
    return census


def tree_census(library: Group) -> Census:
    census = Census()
    pending = [library]
    while pending:
        group = pending.pop()
        census.groups[group.group_name] += 1
        census.defines += len(group.defines)
        for attribute in group.attributes:
            if isinstance(attribute.value, list):
                census.complex += 1
            else:
                census.simple += 1
        pending += group.groups
    return census


def compare_census(text: Census, tree: Census, source) -> None:
    """Fail when the parsed tree holds more or fewer statements of any kind than the text."""
    for kind in sorted(set(text.groups) | set(tree.groups)):
        if text.groups[kind] != tree.groups[kind]:
            raise LaseError(
                f"{source}: the text opens {text.groups[kind]} {kind} groups and the parse holds {tree.groups[kind]}"
            )
    for name in ("simple", "complex", "defines"):
        if getattr(text, name) != getattr(tree, name):
            raise LaseError(
                f"{source}: the text holds {getattr(text, name)} {name} statements and the parse {getattr(tree, name)}"
            )


def cell_openings(text: str) -> list:
    """The offsets of the cell groups that open directly inside the library group, in the order of the text."""
    offsets = []
    depth = 0
    for match in CELL_OR_BRACE.finditer(blank(text)):
        if match.group(1) and depth == 1:
            offsets.append(match.start())
        depth += -1 if match.group() == "}" else 1
    return offsets


def check_cells_once(library: Group, text: str, source) -> None:
    """Fail on a cell that the library holds more than once, naming the lines where its groups begin."""
    names = [", ".join(liberty.text_value(argument) for argument in cell.args) for cell in library.get_groups("cell")]
    counts = Counter(names)
    doubled = [name for name, count in counts.items() if count > 1]
    if not doubled:
        return
    name = doubled[0]
    # The census has matched the cell groups of the text with those of the parse, so the two lists pair up in order.
    pairs = zip(cell_openings(text), names, strict=True)
    lines = [str(liberty._line_of(text, offset)) for offset, other in pairs if other == name]
    times = "twice" if len(lines) == 2 else f"{len(lines)} times"
    others = len(doubled) - 1
    more = "" if not others else f", and {others} other cell{'s are' if others > 1 else ' is'} held more than once"
    raise LaseError(
        f"{source}: cell {name} is held {times}, in the groups beginning on lines "
        f"{', '.join(lines[:-1])} and {lines[-1]}{more}"
    )


def read_checked(path: Path) -> tuple:
    """Parse a Liberty file, check its statements against the text and that no cell is held twice; returns the tree and census."""
    path = Path(path)
    text = liberty.read_text(path)
    if len(text) > LARGE:
        print(f"parsing {path} ({len(text) / 1e6:.1f} MB)", file=sys.stderr, flush=True)
    library = liberty.parse_text(text, path)
    census = tree_census(library)
    compare_census(text_census(text), census, path)
    check_cells_once(library, text, path)
    return library, census


def round_trip(library: Group, folder: Path, source) -> Census:
    """Write a parsed library into a folder, parse it again and fail on any difference in groups, attributes or defines."""
    written = Path(folder) / "round_trip.lib"
    liberty.write_library(library, written, f"round trip of {source} by lase parse", check=False)
    again, census = read_checked(written)
    found = liberty.differences(library, again)
    if found:
        raise LaseError(f"{source}: the round trip differs in {len(found)} places, first {found[0]}")
    return census


def subset(library: Group, names: list, source) -> Group:
    """The library with its header and only the named cells, in the library's order."""
    cells = {liberty.text_value(cell.args[0]): cell for cell in library.get_groups("cell") if cell.args}
    wanted = set()
    missing = []
    for name in names:
        if name in cells:
            wanted.add(name)
            continue
        # A short name such as inv_1 stands for the one cell named *__inv_1.
        matches = [full for full in cells if full.endswith(f"__{name}")]
        if len(matches) == 1:
            wanted.add(matches[0])
        else:
            missing.append(name)
    if missing:
        raise LaseError(f"{source} holds no cell named {', '.join(missing)}")
    kept = copy.copy(library)
    kept.groups = [
        group for group in library.groups
        if group.group_name != "cell" or (group.args and liberty.text_value(group.args[0]) in wanted)
    ]
    return kept


def summary_lines(path: Path, library: Group, census: Census, cells: bool) -> list:
    names = [liberty.text_value(cell.args[0]) for cell in library.get_groups("cell") if cell.args]
    lines = [
        f"{path}",
        f"  library     {', '.join(liberty.text_value(argument) for argument in library.args)}",
        f"  cells       {len(names)}",
        f"  attributes  {census.attributes()} ({census.simple} simple, {census.complex} complex)",
        f"  defines     {census.defines}",
        "  groups by kind",
    ]
    width = max(len(kind) for kind in census.groups)
    lines += [f"    {kind:<{width}}  {count}" for kind, count in sorted(census.groups.items())]
    if cells:
        lines += ["  cell names"] + [f"    {name}" for name in names]
    return lines


def add_parse_arguments(parser):
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE", help="Liberty files")
    parser.add_argument("--cells", action="store_true", help="list the cell names too")
    parser.add_argument(
        "--round-trip", action="store_true",
        help="write each file into a temporary folder, parse it again and compare the trees",
    )


def run_parse(args):
    for path in args.files:
        library, census = read_checked(path)
        print("\n".join(summary_lines(path, library, census, args.cells)))
        if args.round_trip:
            with tempfile.TemporaryDirectory(prefix="lase-round-trip-") as folder:
                round_trip(library, folder, path)
            print(
                f"  round trip  identical: {sum(census.groups.values())} groups, "
                f"{census.attributes()} attributes, {census.defines} defines"
            )
    return 0


def add_write_arguments(parser):
    parser.add_argument("file", type=Path, metavar="FILE", help="Liberty file")
    parser.add_argument("-o", "--output", type=Path, required=True, metavar="OUT", help="the written library")


def run_write(args):
    check_paths(args.build, writes=[("Liberty", args.output)], reads=[("file being read", args.file)])
    library, census = read_checked(args.file)
    liberty.write_library(library, args.output, f"written by lase write from {args.file}")
    print(f"{args.output}: {sum(census.groups.values())} groups, {census.attributes()} attributes, parsed back equal")
    return 0


def add_subset_arguments(parser):
    parser.add_argument("file", type=Path, metavar="FILE", help="Liberty file")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cells to keep, by full name or by the part after __")
    parser.add_argument("-o", "--output", type=Path, required=True, metavar="OUT", help="the written library")


def run_subset(args):
    check_paths(args.build, writes=[("Liberty", args.output)], reads=[("file being read", args.file)])
    library, _ = read_checked(args.file)
    kept = subset(library, args.cells, args.file)
    names = [liberty.text_value(cell.args[0]) for cell in kept.get_groups("cell")]
    liberty.write_library(kept, args.output, f"written by lase subset from {args.file}\n   cells {' '.join(names)}")
    total = len(library.get_groups("cell"))
    print(f"{args.output}: {len(names)} of {total} cells, {' '.join(names)}")
    return 0
