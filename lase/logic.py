import itertools
import re
from dataclasses import dataclass

from lase.errors import LaseError

NAME_PATTERN = r"[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?"

_NAME = re.compile(NAME_PATTERN)
_CONSTANT = re.compile(r"[01](?![A-Za-z0-9_\[])")
_WORD = re.compile(r"[A-Za-z0-9_\[\]]+")
_OPERATORS = "!'&*|+^()"
_STARTS_OPERAND = ("name", "constant", "!", "(")


class ExpressionError(LaseError):
    """A Liberty expression that cannot be parsed, with the offset where reading stopped."""

    def __init__(self, text: str, position: int, problem: str):
        super().__init__(f"cannot parse Liberty expression {text!r}: {problem} at position {position}")
        self.text = text
        self.position = position
        self.problem = problem


class Expression:
    """A parsed Liberty boolean expression."""

    def evaluate(self, values: dict) -> bool:
        return self._value(values)

    def names(self) -> set:
        found = set()
        self._collect(found)
        return found

    def _collect(self, found: set) -> None:
        raise NotImplementedError

    def _value(self, values: dict) -> bool:
        raise NotImplementedError


@dataclass(frozen=True)
class Constant(Expression):
    value: bool

    def _value(self, values):
        return self.value

    def _collect(self, found):
        pass

    def __str__(self):
        return "1" if self.value else "0"


@dataclass(frozen=True)
class Name(Expression):
    name: str

    def _value(self, values):
        try:
            value = values[self.name]
        except KeyError:
            raise LaseError(f"no value for {self.name!r} in the expression's inputs") from None
        if value is None or isinstance(value, str) or value not in (0, 1):
            raise LaseError(f"value {value!r} of {self.name!r} is not 0 or 1")
        return bool(value)

    def _collect(self, found):
        found.add(self.name)

    def __str__(self):
        return self.name


@dataclass(frozen=True)
class Not(Expression):
    operand: Expression

    def _value(self, values):
        return not self.operand._value(values)

    def _collect(self, found):
        self.operand._collect(found)

    def __str__(self):
        inner = str(self.operand)
        if isinstance(self.operand, (Name, Constant, Not)):
            return "!" + inner
        return f"!({inner})"


@dataclass(frozen=True)
class _Operation(Expression):
    operands: tuple

    symbol = ""
    binding = 0

    def _collect(self, found):
        for operand in self.operands:
            operand._collect(found)

    def __str__(self):
        parts = []
        for operand in self.operands:
            text = str(operand)
            if isinstance(operand, _Operation) and operand.binding < self.binding:
                text = f"({text})"
            parts.append(text)
        return self.symbol.join(parts)


class Or(_Operation):
    symbol = " | "
    binding = 1

    def _value(self, values):
        # Every operand is evaluated, so a missing name is reported even when an earlier operand decides the result.
        results = [operand._value(values) for operand in self.operands]
        return any(results)


class And(_Operation):
    symbol = "&"
    binding = 2

    def _value(self, values):
        results = [operand._value(values) for operand in self.operands]
        return all(results)


class Xor(_Operation):
    symbol = "^"
    binding = 3

    def _value(self, values):
        result = False
        for operand in self.operands:
            result ^= operand._value(values)
        return result


def _tokens(text: str) -> list:
    tokens = []
    position = 0
    while position < len(text):
        character = text[position]
        if character.isspace():
            position += 1
            continue
        if character in _OPERATORS:
            tokens.append((character, character, position))
            position += 1
            continue
        match = _CONSTANT.match(text, position)
        if match:
            tokens.append(("constant", match.group(), position))
            position = match.end()
            continue
        match = _NAME.match(text, position)
        if match:
            tokens.append(("name", match.group(), position))
            position = match.end()
            continue
        word = _WORD.match(text, position)
        if word:
            raise ExpressionError(text, position, f"{word.group()!r} is neither a pin name nor 0 or 1")
        raise ExpressionError(text, position, f"unexpected character {character!r}")
    return tokens


class _Parser:
    # Liberty binds inversion tightest, then XOR, then AND, then OR, the order of
    # the Liberty reference manual and of OpenSTA's expression grammar.

    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return None

    def take(self, *kinds):
        token = self.peek()
        if token is not None and token[0] in kinds:
            self.index += 1
            return token
        return None

    def fail(self, problem: str, position=None):
        if position is None:
            token = self.peek()
            position = token[2] if token is not None else len(self.text)
        raise ExpressionError(self.text, position, problem)

    def expression(self) -> Expression:
        if not self.tokens:
            self.fail("empty expression", 0)
        result = self.disjunction()
        token = self.peek()
        if token is not None:
            if token[0] == ")":
                self.fail("unmatched ')'")
            self.fail(f"unexpected {token[1]!r}")
        return result

    def disjunction(self) -> Expression:
        operands = [self.conjunction()]
        while self.take("|", "+"):
            operands.append(self.conjunction())
        return _combine(Or, operands)

    def conjunction(self) -> Expression:
        operands = [self.exclusive()]
        while True:
            if self.take("&", "*"):
                operands.append(self.exclusive())
                continue
            token = self.peek()
            if token is not None and token[0] in _STARTS_OPERAND:
                operands.append(self.exclusive())
                continue
            break
        return _combine(And, operands)

    def exclusive(self) -> Expression:
        operands = [self.unary()]
        while self.take("^"):
            operands.append(self.unary())
        return _combine(Xor, operands)

    def unary(self) -> Expression:
        if self.take("!"):
            return Not(self.unary())
        result = self.primary()
        while self.take("'"):
            result = Not(result)
        return result

    def primary(self) -> Expression:
        token = self.take("name", "constant", "(")
        if token is None:
            token = self.peek()
            if token is None:
                self.fail("expression ends where an operand is expected")
            self.fail(f"unexpected {token[1]!r} where an operand is expected")
        kind, value, position = token
        if kind == "name":
            return Name(value)
        if kind == "constant":
            return Constant(value == "1")
        inner = self.disjunction()
        if not self.take(")"):
            self.fail("'(' is not closed", position)
        return inner


def _combine(kind, operands: list) -> Expression:
    if len(operands) == 1:
        return operands[0]
    flat = []
    for operand in operands:
        if isinstance(operand, kind):
            flat.extend(operand.operands)
        else:
            flat.append(operand)
    return kind(tuple(flat))


def parse_expression(text: str) -> Expression:
    """Parse a Liberty `function` or `when` string."""
    if not isinstance(text, str):
        raise LaseError(f"a Liberty expression must be text, not {type(text).__name__}")
    return _Parser(text).expression()


def _check_names(names) -> list:
    names = list(names)
    for name in names:
        if not isinstance(name, str) or not _NAME.fullmatch(name):
            raise LaseError(f"{name!r} is not a Liberty pin name")
    if len(set(names)) != len(names):
        raise LaseError(f"pin names repeat in {names}")
    return names


def _minterm(row, width: int, what: str) -> int:
    row = tuple(row)
    if len(row) != width:
        raise LaseError(f"{what} row {row} has {len(row)} values for {width} inputs")
    index = 0
    for value in row:
        if isinstance(value, str) or value not in (0, 1):
            raise LaseError(f"{what} row {row} holds {value!r}, which is not 0 or 1")
        index = (index << 1) | int(value)
    return index


def _prime_implicants(width: int, terms: set) -> list:
    # a cube is (bits, care) and covers minterm m when m & care == bits
    full = (1 << width) - 1
    current = {(term, full) for term in terms}
    primes = set()
    while current:
        merged = set()
        used = set()
        by_care = {}
        for cube in current:
            by_care.setdefault(cube[1], set()).add(cube)
        for care, cubes in by_care.items():
            for bits, _ in cubes:
                for bit in range(width):
                    flag = 1 << bit
                    if care & flag and not bits & flag and (bits | flag, care) in cubes:
                        merged.add((bits, care & ~flag))
                        used.add((bits, care))
                        used.add((bits | flag, care))
        primes |= current - used
        current = merged
    return sorted(primes, key=lambda cube: (bin(cube[1]).count("1"), cube[1], cube[0]))


def _covers(cube, minterm: int) -> bool:
    return minterm & cube[1] == cube[0]


def _minimum_cover(ones: list, primes: list) -> list:
    literals = [bin(care).count("1") for _, care in primes]
    coverage = [frozenset(m for m in ones if _covers(p, m)) for p in primes]
    options = {m: frozenset(i for i, covered in enumerate(coverage) if m in covered) for m in ones}
    best = {"cost": (len(primes) + 1, 0), "choice": None}

    def search(uncovered: frozenset, available: frozenset, chosen: tuple):
        while True:
            changed = False
            live = {p: coverage[p] & uncovered for p in available}
            available = frozenset(p for p in available if live[p])
            for m in sorted(uncovered):
                choices = options[m] & available
                if not choices:
                    return
                if len(choices) == 1:
                    (only,) = choices
                    chosen += (only,)
                    uncovered -= coverage[only]
                    available -= {only}
                    changed = True
                    break
            if changed:
                continue
            # drop a prime whose rows another prime covers at no more literals
            ordered = sorted(available)
            for p in ordered:
                if p not in available:
                    continue
                for q in ordered:
                    if p != q and q in available and live[p] <= live[q] and literals[p] >= literals[q]:
                        if live[p] == live[q] and literals[p] == literals[q] and p < q:
                            continue
                        available -= {p}
                        changed = True
                        break
            # drop a minterm that is covered whenever another one is
            for first in sorted(uncovered):
                for second in sorted(uncovered):
                    if first != second and second in uncovered and first in uncovered:
                        if options[first] & available <= options[second] & available:
                            uncovered -= {second}
                            changed = True
            if not changed:
                break

        cost = (len(chosen), sum(literals[p] for p in chosen))
        if not uncovered:
            if cost < best["cost"]:
                best["cost"] = cost
                best["choice"] = chosen
            return

        # bound by minterms that no single prime covers together
        independent = []
        taken = set()
        for m in sorted(uncovered, key=lambda m: len(options[m] & available)):
            choices = options[m] & available
            if not choices & taken:
                independent.append(m)
                taken |= choices
        fewest = min(literals[p] for p in available)
        bound = (cost[0] + len(independent), cost[1] + len(independent) * fewest)
        if bound >= best["cost"]:
            return

        pivot = min(sorted(uncovered), key=lambda m: len(options[m] & available))
        branches = sorted(options[pivot] & available, key=lambda p: (-len(coverage[p] & uncovered), literals[p], p))
        for p in branches:
            search(uncovered - coverage[p], available - {p}, chosen + (p,))

    search(frozenset(ones), frozenset(range(len(primes))), ())
    return [primes[p] for p in best["choice"]]


def _product(names: list, cube) -> str:
    bits, care = cube
    width = len(names)
    literals = []
    for position, name in enumerate(names):
        flag = 1 << (width - 1 - position)
        if care & flag:
            literals.append(name if bits & flag else "!" + name)
    return "(" + "&".join(literals) + ")"


def _product_order(width: int, cube):
    bits, care = cube
    key = []
    for position in range(width):
        flag = 1 << (width - 1 - position)
        if care & flag:
            key.append((position, 0 if bits & flag else 1))
    return key


def minimise(names: list, ones, dont_cares=()) -> str:
    """A minimum sum of products, fewest products first and then fewest literals, written as the kit writes `function`."""
    names = _check_names(names)
    width = len(names)
    onset = {_minterm(row, width, "true") for row in ones}
    dont_care_set = {_minterm(row, width, "don't-care") for row in dont_cares}
    clash = onset & dont_care_set
    if clash:
        rows = sorted(tuple((m >> (width - 1 - i)) & 1 for i in range(width)) for m in clash)
        raise LaseError(f"rows {rows} are both true and don't-care")
    if not onset:
        return "0"
    primes = _prime_implicants(width, onset | dont_care_set)
    cover = _minimum_cover(sorted(onset), primes)
    if any(care == 0 for _, care in cover):
        return "1"
    cover.sort(key=lambda cube: _product_order(width, cube))
    return " | ".join(_product(names, cube) for cube in cover)


def when_string(values: dict) -> str:
    """A full minterm in the kit's `when` style, such as !A&!B&C&D, in the order of values."""
    if not values:
        raise LaseError("a when string needs at least one pin")
    _check_names(values)
    literals = []
    for name, value in values.items():
        if isinstance(value, str) or value is None or value not in (0, 1):
            raise LaseError(f"value {value!r} of {name!r} is not 0 or 1")
        literals.append(name if value else "!" + name)
    return "&".join(literals)


def truth_rows(names: list):
    """Every assignment of names, as dicts, in counting order with the first name most significant."""
    names = _check_names(names)
    for row in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, row))
