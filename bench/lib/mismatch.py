#!/usr/bin/env python3
"""Threshold mismatch on a bench's own netlist: python3 bench/lib/mismatch.py --seed N DEFINITIONS... --top TOP --out DIR"""

import argparse
import hashlib
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lib.common import BenchError  # noqa: E402

SIGMA_ONE_FIN = 26e-3
LANE_SEED = 1

# A positive delvtrand raises the drain current of both nmos and pmos devices in the kit's BSIM-CMG model, so it
# lowers the threshold magnitude. The draws are zero-mean, so the sign makes no difference to any statistic.
PARAMETER = "delvtrand"
FIN_PARAMETERS = ("nfin", "nf", "m")
NUMBER = re.compile(r"\+?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def draw(seed: int, path: str, fins: float) -> float:
    """delvtrand in volts for the device at `path` (lower case, dot separated, e.g. 'xlane.xslicer0.ninp')."""
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise BenchError(f"the mismatch seed must be an integer, not {seed!r}")
    if not fins > 0:
        raise BenchError(f"{path} has {fins} fins")
    digest = hashlib.sha256(f"{seed}:{path.lower()}".encode()).digest()
    first = ((int.from_bytes(digest[0:8], "big") >> 11) + 0.5) / 2 ** 53
    second = ((int.from_bytes(digest[8:16], "big") >> 11) + 0.5) / 2 ** 53
    normal = math.sqrt(-2.0 * math.log(first)) * math.cos(2.0 * math.pi * second)
    return normal * SIGMA_ONE_FIN / math.sqrt(fins)


# ---------------------------------------------------------------- reading SPICE

@dataclass
class Token:
    text: str
    line: int
    start: int
    end: int


@dataclass
class Statement:
    """One logical line: its first physical line, then any '+' lines and the comments between them."""
    lines: list
    where: str
    tokens: list = field(default_factory=list)

    @property
    def keyword(self):
        return self.tokens[0].text.lower() if self.tokens else ""

    @property
    def name(self):
        return self.tokens[0].text


def code_end(line):
    """Where the code of a physical line ends: at ';', or at '$' after a blank, as ngspice reads them."""
    for index, char in enumerate(line):
        if char == ";" or (char == "$" and (index == 0 or line[index - 1] in " \t")):
            return index
    return len(line)


def is_code(line):
    text = line.strip()
    return bool(text) and not text.startswith("*") and bool(line[:code_end(line)].strip())


def scan(statement):
    tokens = []
    for number, line in enumerate(statement.lines):
        if not is_code(line):
            continue
        end = code_end(line)
        position = line.index("+") + 1 if number else 0
        while position < end:
            if line[position].isspace():
                position += 1
                continue
            # blanks inside braces or quotes do not end a token
            start, depth, quote = position, 0, None
            while position < end and (depth or quote or not line[position].isspace()):
                char = line[position]
                if quote:
                    quote = None if char == quote else quote
                elif char in "'\"":
                    quote = char
                elif char == "{":
                    depth += 1
                elif char == "}":
                    depth -= 1
                    if depth < 0:
                        raise BenchError(f"{statement.where}: unbalanced '}}'")
                position += 1
            if depth or quote:
                raise BenchError(f"{statement.where}: unbalanced {quote or '{'} "
                                 "(an expression must close on its own line)")
            tokens.append(Token(line[start:position], number, start, position))

    # 'name = value' and its variants become one token, placed where the name was
    merged = []
    for token in tokens:
        if merged and (merged[-1].text.endswith("=") or token.text.startswith("=")):
            merged[-1] = Token(merged[-1].text + token.text, merged[-1].line, merged[-1].start, merged[-1].end)
        else:
            merged.append(token)
    return merged


def split(text, source):
    """Statements and plain lines (comments, blanks, control blocks) in their order."""
    items = []
    pending = []
    current = None
    in_control = False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if in_control:
            items.append(line)
            if stripped.lower().startswith(".endc"):
                in_control = False
            continue
        if not is_code(line):
            pending.append(line)
            continue
        if stripped.startswith("+"):
            if current is None:
                raise BenchError(f"{source} line {number}: a '+' continuation line follows no statement")
            current.lines.extend(pending + [line])
            pending = []
            continue
        items.extend(pending)
        pending = []
        if stripped.split()[0].lower() == ".control":
            current = None
            in_control = True
            items.append(line)
            continue
        current = Statement([line], f"{source} line {number}")
        items.append(current)
    if in_control:
        raise BenchError(f"{source}: a .control block has no .endc")
    items.extend(pending)
    for item in items:
        if isinstance(item, Statement):
            item.tokens = scan(item)
    return items


def is_parameter(text):
    return "=" in text and not text.startswith(("{", "'", '"'))


def parameters(statement, tokens):
    found = {}
    for token in tokens:
        if not is_parameter(token.text):
            raise BenchError(f"{statement.where}: expected name=value after the model, found {token.text!r}")
        name, value = token.text.split("=", 1)
        name = name.lower()
        if name in found:
            raise BenchError(f"{statement.where}: {statement.name} gives {name} twice")
        found[name] = value
    return found


def subcircuit_of(statement):
    """The subcircuit an X line names: its last token that is not name=value."""
    names = [index for index, token in enumerate(statement.tokens)
             if index > 0 and not is_parameter(token.text) and token.text.lower() != "params:"]
    if not names:
        raise BenchError(f"{statement.where}: {statement.name} names no subcircuit")
    return statement.tokens[names[-1]]


def fin_count(statement):
    if len(statement.tokens) < 6 or is_parameter(statement.tokens[5].text):
        raise BenchError(f"{statement.where}: {statement.name} needs four terminals and a model")
    values = parameters(statement, statement.tokens[6:])
    if PARAMETER in values:
        raise BenchError(f"{statement.where}: {statement.name} already carries {PARAMETER}")
    if "nfin" not in values:
        raise BenchError(f"{statement.where}: {statement.name} has no nfin")
    fins = 1.0
    for name in FIN_PARAMETERS:
        value = values.get(name, "1")
        if "{" in value or "'" in value:
            raise BenchError(f"{statement.where}: {statement.name} has {name}={value}, an expression; "
                             "the fin count must be a plain number")
        if not NUMBER.fullmatch(value) or float(value) <= 0:
            raise BenchError(f"{statement.where}: {statement.name} has {name}={value}, not a positive number")
        fins *= float(value)
    return fins


# ---------------------------------------------------------------- netlist

@dataclass
class Cell:
    key: str
    header: Statement
    body: list
    ends: Statement


@dataclass
class Mismatched:
    definitions: str
    top: str
    draws: dict

    def draws_text(self):
        rows = ["path fins delvtrand_mV"]
        rows += [f"{path} {fins:g} {value * 1e3:.6f}" for path, (fins, value) in self.draws.items()]
        return "\n".join(rows) + "\n"


def read_definitions(text):
    layout = []
    cells = {}
    cell = None
    for item in split(text, "definitions"):
        if not isinstance(item, Statement):
            (cell.body if cell else layout).append(item)
            continue
        keyword = item.keyword
        if keyword == ".subckt":
            if cell:
                raise BenchError(f"{item.where}: .subckt inside .subckt {cell.header.tokens[1].text}; "
                                 "nested definitions are not supported")
            if len(item.tokens) < 2:
                raise BenchError(f"{item.where}: .subckt without a name")
            key = item.tokens[1].text.lower()
            if key in cells:
                raise BenchError(f"{item.where}: subcircuit {key} is defined twice")
            cell = Cell(key, item, [], None)
        elif keyword == ".ends":
            if not cell:
                raise BenchError(f"{item.where}: .ends outside any .subckt")
            if len(item.tokens) > 1 and item.tokens[1].text.lower() != cell.key:
                raise BenchError(f"{item.where}: .ends {item.tokens[1].text} closes .subckt {cell.key}")
            cell.ends = item
            cells[cell.key] = cell
            layout.append(cell)
            cell = None
        elif keyword == ".end":
            raise BenchError(f"{item.where}: .end inside the definitions")
        elif cell:
            cell.body.append(item)
        elif keyword[0] in "xnm":
            raise BenchError(f"{item.where}: element {item.name} outside any .subckt belongs in the top text")
        else:
            layout.append(item)
    if cell:
        raise BenchError(f"{cell.header.where}: .subckt {cell.key} has no .ends")
    return layout, cells


def check_element(item, cells):
    """Child subcircuit key of an X line, 'n' for a transistor, None for anything else."""
    letter = item.keyword[:1]
    if letter == "x":
        key = subcircuit_of(item).text.lower()
        if key not in cells:
            raise BenchError(f"{item.where}: {item.name} names unknown subcircuit {key}")
        return key
    if letter == "m":
        raise BenchError(f"{item.where}: {item.name} is an M device, which cannot take {PARAMETER}; "
                         "the kit's transistors are N instances")
    if letter == "n":
        return "n"
    return None


def transistor_below(cells):
    """For every subcircuit, whether a transistor sits anywhere below it. Refuses recursion."""
    known = {}

    def visit(key, stack):
        if key in known:
            return known[key]
        if key in stack:
            raise BenchError(f"recursive instantiation: {' -> '.join(stack[stack.index(key):] + [key])}")
        found = False
        for item in cells[key].body:
            if isinstance(item, Statement) and item.tokens:
                child = check_element(item, cells)
                if child == "n":
                    fin_count(item)
                    found = True
                elif child and visit(child, stack + [key]):
                    found = True
        known[key] = found
        return found

    for key in cells:
        visit(key, [])
    return known


def replace_token(lines, token, text):
    line = lines[token.line]
    lines[token.line] = line[:token.start] + text + line[token.end:]


def append_parameter(lines, text):
    last = max(number for number, line in enumerate(lines) if is_code(line))
    line = lines[last]
    code = line[:code_end(line)].rstrip()
    lines[last] = f"{code} {text}{line[len(code):]}"


def copy_name(key, path):
    return f"{key}__{re.sub(r'[^a-z0-9_]', '_', path.replace('.', '_'))}"


class Expander:
    def __init__(self, cells, seed):
        self.cells = cells
        self.seed = seed
        self.below = transistor_below(cells)
        self.copies = {key: [] for key in cells}
        self.names = set(cells)
        self.paths = set()
        self.draws = {}

    def rewrite(self, item, prefix):
        """New physical lines of one statement at one place in the hierarchy."""
        lines = list(item.lines)
        child = check_element(item, self.cells) if item.tokens else None
        path = f"{prefix}{item.name.lower()}"
        if child == "n":
            if path in self.draws:
                raise BenchError(f"{item.where}: a second instance named {path}")
            fins = fin_count(item)
            # the record keeps exactly the value written to the deck
            value = float(f"{draw(self.seed, path, fins):.6e}")
            self.draws[path] = (fins, value)
            append_parameter(lines, f"{PARAMETER}={value:.6e}")
        elif child and self.below[child]:
            replace_token(lines, subcircuit_of(item), self.instantiate(child, path, item))
        return lines

    def instantiate(self, key, path, item):
        if path in self.paths:
            raise BenchError(f"{item.where}: a second instance named {path}")
        self.paths.add(path)
        name = copy_name(key, path)
        if name in self.names:
            raise BenchError(f"{item.where}: the copy of {key} at {path} would be named {name}, which is taken")
        self.names.add(name)
        cell = self.cells[key]
        header = list(cell.header.lines)
        replace_token(header, cell.header.tokens[1], name)
        body = [self.rewrite(entry, f"{path}.") if isinstance(entry, Statement) else [entry] for entry in cell.body]
        ends = list(cell.ends.lines)
        if len(cell.ends.tokens) > 1:
            replace_token(ends, cell.ends.tokens[1], name)
        self.copies[key].append([f"* {key} at {path}", *header, *(line for lines in body for line in lines), *ends])
        return name


def transform(definitions: str, top: str, seed: int, place: str = "") -> Mismatched:
    """The deck's own netlist with a delvtrand draw on every transistor reached from the top text.

    A table deck that instantiates some of the lane's blocks at its top level under the lane's own instance names
    passes place="xlane", so that each device is drawn as the one at the same path in the lane."""
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise BenchError(f"the mismatch seed must be an integer, not {seed!r}")
    if place and not re.fullmatch(r"[a-z][a-z0-9_]*(\.[a-z][a-z0-9_]*)*", place):
        raise BenchError(f"the place {place!r} is not a dotted path of lower-case instance names")
    layout, cells = read_definitions(definitions)
    expander = Expander(cells, seed)

    top_lines = []
    for item in split(top, "top"):
        if not isinstance(item, Statement):
            top_lines.append(item)
            continue
        if item.keyword in (".subckt", ".ends", ".end"):
            raise BenchError(f"{item.where}: {item.keyword} belongs in the definitions or the deck, not the top text")
        top_lines.extend(expander.rewrite(item, f"{place}." if place else ""))

    if not expander.draws:
        raise BenchError("no transistor is reached from the top text, so the deck would run without mismatch")

    # a subcircuit with a transistor below it is written once per path, and never bare
    definition_lines = []
    for item in layout:
        if isinstance(item, Cell):
            if expander.below[item.key]:
                for copy in expander.copies[item.key]:
                    definition_lines.extend(copy)
            else:
                definition_lines.extend(item.header.lines)
                for entry in item.body:
                    definition_lines.extend(entry.lines if isinstance(entry, Statement) else [entry])
                definition_lines.extend(item.ends.lines)
        elif isinstance(item, Statement):
            definition_lines.extend(item.lines)
        else:
            definition_lines.append(item)
    return Mismatched("\n".join(definition_lines) + "\n", "\n".join(top_lines) + "\n", expander.draws)


# ---------------------------------------------------------------- hand runs

def main(arguments):
    parser = argparse.ArgumentParser(prog="mismatch.py", description="Add threshold mismatch to a deck's netlist.")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("definitions", nargs="+", type=Path, help="files of .subckt definitions")
    parser.add_argument("--top", type=Path, required=True, help="the deck's top-level element lines")
    parser.add_argument("--out", type=Path, required=True, help="folder for definitions.spice, top.spice, draws.txt")
    options = parser.parse_args(arguments)
    try:
        for path in [*options.definitions, options.top]:
            if not path.is_file():
                raise BenchError(f"no file {path}")
        definitions = "\n".join(path.read_text() for path in options.definitions)
        result = transform(definitions, options.top.read_text(), options.seed)
    except BenchError as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "definitions.spice").write_text(result.definitions)
    (options.out / "top.spice").write_text(result.top)
    (options.out / "draws.txt").write_text(result.draws_text())
    print(f"{len(result.draws)} transistors, seed {options.seed}, written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
