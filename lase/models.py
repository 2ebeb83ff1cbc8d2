import functools
import re
from dataclasses import dataclass
from pathlib import Path

from lase.errors import LaseError
from lase.kits import Kit

IDENTIFIER = re.compile(r"(?<![\w.])[a-z_]\w*")
ASSIGNED_NAME = re.compile(r"(?<![\w.])[a-z_][\w.]*\s*=(?!=)")
ASSIGNMENT = re.compile(r"([a-z_][\w.]*)=(.*)", re.S)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*", re.I)
TOKEN = re.compile(r"(?:\{[^{}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+")
BIN = re.compile(r"\.\d+$")
INCLUDES = (".include", ".inc", ".lib")
OPTIONS = (".option", ".options", ".opt")
DIRECTIVES = {*INCLUDES, *OPTIONS, ".endl", ".subckt", ".ends", ".model", ".param", ".func", ".end"}
# position of the model among the words of an element line, by the line's first letter
MODEL_POSITION = {"m": 5, "d": 3, "j": 4, "z": 4, "s": 5, "w": 4, "o": 5, "u": 4}
# X and OSDI (N) instances name their subckt or model last, before their parameters
LAST_NAME = ("x", "n")


@dataclass(frozen=True)
class Content:
    """What the own lines of a file or section define and use, and what they include."""

    lines: tuple
    defines: frozenset
    loaded: frozenset
    bodies: tuple
    options: tuple
    includes: tuple


@dataclass(frozen=True, eq=False)
class Part:
    """A file included whole, or a section of a library file, with the parts it includes."""

    path: Path
    section: str | None
    content: Content
    children: tuple

    @property
    def key(self) -> tuple:
        return (self.path, None if self.section is None else self.section.lower())

    def include_line(self) -> str:
        if self.section is None:
            return f".include {self.path}"
        return f".lib {self.path} {self.section}"

    def where(self) -> str:
        return str(self.path) if self.section is None else f"section {self.section} of {self.path}"


def _tokens(text: str) -> list:
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", text))


def _is_name(token: str) -> bool:
    return not (ASSIGNMENT.fullmatch(token.lower()) or NUMBER.fullmatch(token) or token[0] in "{'\"")


def element_model(text: str) -> str | None:
    """The subckt or model that an element line names, lower-case, or None for an element without one."""
    words = _tokens(text)
    if not words:
        return None
    kind = words[0][0].lower()
    if kind in LAST_NAME:
        lowered = [word.lower() for word in words]
        if "params:" in lowered:
            words = words[: lowered.index("params:")]
        names = [word for word in words[1:] if _is_name(word)]
        return names[-1].lower() if len(names) > 1 else None
    if kind == "q":
        names = [word for word in words[4:6] if _is_name(word) and word.lower() != "off"]
        return names[-1].lower() if names else None
    if kind in "rcl":
        names = [word for word in words[3:5] if _is_name(word)]
        return names[0].lower() if names else None
    position = MODEL_POSITION.get(kind)
    if position is None or len(words) <= position or not _is_name(words[position]):
        return None
    return words[position].lower()


def _references(text: str) -> set:
    return set(IDENTIFIER.findall(ASSIGNED_NAME.sub(" ", text.lower())))


def _line_references(text: str) -> set:
    """The names that one line uses: the model of an element, and the names in parameter values and expressions."""
    words = text.split()
    keyword = words[0].lower()
    if not keyword.startswith("."):
        references = set()
        model = element_model(text)
        if model is not None:
            references.add(model)
        for token in _tokens(text)[1:]:
            assignment = ASSIGNMENT.fullmatch(token.lower())
            if assignment or token[0] in "{'":
                references |= _references(assignment.group(2) if assignment else token)
        return references
    if keyword == ".subckt":
        tokens = _tokens(text)
        formals = [index for index, token in enumerate(tokens) if not _is_name(token) or token.lower() == "params:"]
        return _references(" ".join(tokens[formals[0] :])) if formals else set()
    if keyword == ".model":
        return _references(" ".join(words[3:]))
    if keyword == ".func":
        return _references(text.split(")", 1)[-1])
    return _references(" ".join(words[1:]))


@functools.cache
def _read_lines(path: Path, mtime: int, size: int) -> tuple:
    """The lines of a SPICE file with comments removed and continuations joined, each with its line number."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LaseError(f"cannot read model file {path}: {error.strerror}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("*"):
            continue
        line = re.sub(r"(^|\s)\$.*", "", line.split(";", 1)[0]).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise LaseError(f"{path} line {number}: a continuation line with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return tuple(lines)


def _logical_lines(path: Path) -> tuple:
    try:
        stat = path.stat()
    except OSError as error:
        raise LaseError(f"cannot read {path}: {error.strerror}") from None
    return _read_lines(path, stat.st_mtime_ns, stat.st_size)


def _section_lines(path: Path, section: str | None) -> list:
    """The lines of a file outside any .lib block, or those of one .lib section."""
    own = []
    inside = None
    found = False
    for number, text in _logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            if inside is not None:
                raise LaseError(f"{path} line {number}: section {words[1]} starts inside section {inside}")
            inside = words[1]
            found = found or (section is not None and inside.lower() == section.lower())
            continue
        if keyword == ".endl":
            if inside is None:
                raise LaseError(f"{path} line {number}: .endl outside a section")
            if section is not None and inside.lower() == section.lower():
                return own
            inside = None
            continue
        wanted = inside is None if section is None else (inside or "").lower() == section.lower()
        if wanted:
            own.append((number, text))
    if section is None:
        if inside is not None:
            raise LaseError(f"{path}: section {inside} has no .endl")
        return own
    if found:
        raise LaseError(f"{path}: section {section} has no .endl")
    raise LaseError(f"{path} has no section {section}")


@functools.cache
def _content(path: Path, section: str | None, mtime: int, size: int) -> Content:
    lines, defines, loaded, options, includes = [], set(), set(), [], []
    bodies = {}
    subckt = None
    depth = 0
    for number, text in _section_lines(path, section):
        words = text.split()
        keyword = words[0].lower()
        if keyword in INCLUDES:
            if len(words) != (3 if keyword == ".lib" else 2):
                raise LaseError(f"{path} line {number}: cannot read {text!r}")
            includes.append((number, words[1].strip("'\""), words[2] if keyword == ".lib" else None))
            continue
        if keyword.startswith(".") and keyword not in DIRECTIVES:
            raise LaseError(f"{path} line {number}: unknown directive {words[0]}")
        lines.append(text)
        if keyword == ".subckt":
            if len(words) < 2:
                raise LaseError(f"{path} line {number}: .subckt without a name")
            defines.add(words[1].lower())
            if depth == 0:
                subckt = words[1].lower()
            depth += 1
        elif keyword == ".model":
            if len(words) < 3:
                raise LaseError(f"{path} line {number}: .model without a name and type")
            defines.add(BIN.sub("", words[1].lower()))
        elif keyword in (".param", ".func") and depth == 0:
            if keyword == ".func":
                names = [words[1].split("(")[0].lower()] if len(words) > 1 else []
            else:
                names = [match.group(0).rstrip("= \t") for match in ASSIGNED_NAME.finditer(text.lower())]
            if not names:
                raise LaseError(f"{path} line {number}: {words[0]} names no parameter")
            defines.update(names)
        elif keyword in OPTIONS and depth == 0:
            options.append(text)
        # A subckt's lines are read only when an instance uses it, while every other line is read
        # when its file loads, so what the body of a subckt uses is needed only with the subckt.
        if subckt is None:
            loaded |= _line_references(text)
        else:
            bodies.setdefault(subckt, set()).update(_line_references(text))
        if keyword == ".ends":
            depth -= 1
            if depth < 0:
                raise LaseError(f"{path} line {number}: .ends without .subckt")
            if depth == 0:
                subckt = None
    if depth:
        raise LaseError(f"{path}: subckt {subckt} has no .ends")
    return Content(
        tuple(lines), frozenset(defines), frozenset(loaded),
        tuple((name, frozenset(names)) for name, names in bodies.items()), tuple(options), tuple(includes),
    )


def _read_part(path: Path, section: str | None, stack: tuple) -> Part:
    key = (path, None if section is None else section.lower())
    if key in stack:
        raise LaseError(f"{path} includes itself through {stack[-1][0]}")
    stat = path.stat()
    content = _content(path, section, stat.st_mtime_ns, stat.st_size)
    children = []
    for number, name, child_section in content.includes:
        child = (path.parent / name).resolve()
        if not child.is_file():
            raise LaseError(f"{path} line {number}: included file {name} does not exist")
        children.append(_read_part(child, child_section, stack + (key,)))
    return Part(path, section, content, tuple(children))


def library_section(path: Path, section: str) -> Part:
    """A section of a model library with every file it includes, each file read once while it is unchanged."""
    path = Path(path).resolve()
    if not path.is_file():
        raise LaseError(f"model library {path} does not exist")
    return _read_part(path, section, ())


def _walk(part: Part):
    yield part
    for child in part.children:
        yield from _walk(child)


def _parts(top: Part) -> dict:
    parts = {}
    for member in _walk(top):
        parts.setdefault(member.key, member)
    return parts


def selection(top: Part, names: dict) -> list:
    """The parts of a section that define the names and everything those definitions use, in the section's order.

    names maps each name to the place that uses it, which an error for a name that no part defines gives.
    """
    parts = _parts(top)
    definers = {}
    for member in parts.values():
        if member is not top:
            for name in member.content.defines:
                definers.setdefault(name, []).append(member)
    for name, where in names.items():
        if name not in definers and name not in top.content.defines:
            raise LaseError(f"{where} names {name}, which no file of {top.where()} defines")
    loaded = set()
    needed = set()
    waiting = list(top.content.loaded) + list(names)
    while waiting:
        name = waiting.pop()
        if name in needed or name not in definers:
            continue
        needed.add(name)
        # Every file that defines the name is kept, because the last definition in the whole section
        # is the one that counts.
        for member in definers[name]:
            waiting += dict(member.content.bodies).get(name, ())
            for inner in _walk(member):
                if inner.key not in loaded:
                    loaded.add(inner.key)
                    waiting += inner.content.loaded
    chosen = []
    written = set()

    def visit(part):
        for child in part.children:
            if child.key in written:
                continue
            if child.key in loaded:
                # A kept file that also includes others is written whole, and the files it includes come with it.
                chosen.append(child)
                written.update(inner.key for inner in _walk(child))
            else:
                visit(child)

    visit(top)
    return chosen


def section_text(top: Part, chosen: list) -> str:
    """The section's own lines, any option of a file left out, and one include line for each chosen part."""
    lines = list(top.content.lines)
    kept = {inner.key for part in chosen for inner in _walk(part)} | {top.key}
    parts = _parts(top)
    given = {_plain(option) for key in kept for option in parts[key].content.options}
    # An option of a file that is left out still applies to the whole run, so it is written here.
    for key, part in parts.items():
        for option in part.content.options:
            if key not in kept and _plain(option) not in given:
                given.add(_plain(option))
                lines.append(option)
    lines += [part.include_line() for part in chosen]
    return "\n".join(lines)


def _plain(text: str) -> str:
    return " ".join(text.lower().split())


def netlist_models(paths: list) -> dict:
    """The subckts and models that the element lines of netlists name, less the subckts they define.

    Each name maps to the first netlist that names it.
    """
    names = {}
    defined = set()
    for path in paths:
        for _, text in _logical_lines(Path(path)):
            words = text.split()
            if words[0].lower() == ".subckt" and len(words) > 1:
                defined.add(words[1].lower())
            elif not words[0].startswith("."):
                model = element_model(text)
                if model is not None:
                    names.setdefault(model, Path(path))
    return {name: where for name, where in names.items() if name not in defined}


def model_lines(kit: Kit, process: str, names: dict) -> str:
    """The lines that load the kit's models of the names for the process, in place of .lib of the whole section."""
    top = library_section(kit.path(kit.models), kit.model_section(process))
    return section_text(top, selection(top, names))


def netlist_lines(kit: Kit, process: str, netlist: Path) -> str:
    """The model lines of a deck that includes one netlist."""
    return model_lines(kit, process, netlist_models([netlist]))
