"""Resistors that ngspice makes noiseless because their value reads temper."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

# ngspice rewrites a resistor whose text after its two nodes reads temper, directly or through
# .param and .func names, into a B source, and a B source has no thermal noise (ngspice's input
# reader, inp_fix_temper_in_param and inp_compat). All that text is scanned as ngspice does;
# temper in tc1 or m stops ngspice with an error anyway, so in practice it is the value.
TEMPER = "temper"
VALUE_KEYS = ("r", "resistance")

END = re.compile(r"\.end(\s|$)", re.IGNORECASE)
NAME_BEFORE = re.compile(r"([a-z_][a-z0-9_]*)\s*(\(([^()]*)\))?\s*$")
FUNC = re.compile(r"\s*([a-z_][a-z0-9_]*)\s*\(([^()]*)\)\s*=?\s*(\S.*)$", re.DOTALL)
# a number takes its scale and unit letters along, so 1e-3 or 2.44g holds no name
TOKEN = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*|([a-z_][a-z0-9_]*)(\s*\()?")


class ScanError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Finding:
    path: str
    line: int
    name: str
    part: str
    through: tuple

    def __str__(self):
        chain = f" through {' -> '.join(self.through)}" if self.through else ""
        return f"{self.path}:{self.line}: {self.name} {self.part} reads temper{chain}"


@dataclasses.dataclass
class _Card:
    line: int
    text: str
    control: bool


class _Scope:
    def __init__(self, parent=None):
        self.parent = parent
        self.params = {}
        self.funcs = {}

    def find(self, name, table):
        scope = self
        while scope is not None:
            found = getattr(scope, table).get(name)
            if found:
                return scope, found
            scope = scope.parent
        return None, []


def _read(path):
    try:
        raw = Path(path).read_bytes()
    except OSError as error:
        raise ScanError(f"{path}: cannot read: {error.strerror or error}") from None
    if b"\0" in raw:
        raise ScanError(f"{path}: holds NUL bytes, not SPICE text")
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ScanError(f"{path}: not UTF-8 text at byte {error.start}") from None


def _strip_comment(line):
    # ngspice: ';' past the first character, '$' after a space, comma or tab, and '//'
    for index, char in enumerate(line):
        if char == ";" and index >= 1:
            return line[:index]
        if char == "$" and index >= 1 and line[index - 1] in " ,\t":
            return line[:index]
        if char == "/" and line[index + 1:index + 2] == "/":
            return line[:index]
    return line


def _cards(path, text):
    lines = text.split("\n")

    # Only a deck's first line is its title; an included file has none. A file that holds an
    # .end card is taken as a deck.
    deck = any(END.match(line.replace("\r", "").lstrip(" \t")) for line in lines)

    cards = []
    control = False
    shell_continued = False
    for number, raw in enumerate(lines, 1):
        line = raw.replace("\r", "").lstrip(" \t")
        if deck and number == 1:
            continue

        # a trailing \\ continues on the next line
        if shell_continued:
            line = "+" + line
        shell_continued = False
        if line[:1] not in ("*", "$") and line.rstrip(" \t").endswith("\\\\"):
            line = line.rstrip(" \t")[:-2]
            shell_continued = True

        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif not control:
            line = _strip_comment(line).rstrip(" \t")

        # comment lines may sit between a card and its continuations
        if not line or line[0] in "*#$":
            continue
        if line[0] == "+":
            if not cards:
                raise ScanError(f"{path}:{number}: continuation line with no card before it")
            cards[-1].text += " " + line[1:]
            continue
        cards.append(_Card(number, line, control or lower.startswith(".endc")))
    return cards


def _assignments(where, text):
    """The text before the first name=value, and (name, arguments, value) for each one."""
    marks = []
    depth = 0
    quote = None
    single = False
    for index, char in enumerate(text):
        if quote:
            if char == quote:
                quote = None
            continue
        if char == '"':
            quote = char
        elif char == "'":
            # ngspice reads 'x' as {x}
            depth += -1 if single else 1
            single = not single
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
            if depth < 0:
                raise ScanError(f"{where}: unbalanced '{char}'")
        elif char == "=" and depth == 0:
            if text[index + 1:index + 2] == "=" or text[index - 1:index] in ("=", "!", "<", ">"):
                continue
            match = NAME_BEFORE.search(text[:index])
            if not match:
                raise ScanError(f"{where}: '=' with no name before it")
            marks.append((match.start(), index, match.group(1), match.group(3)))
    if depth or quote:
        raise ScanError(f"{where}: unbalanced braces, parentheses or quotes")

    found = []
    for position, (start, equal, name, arguments) in enumerate(marks):
        end = marks[position + 1][0] if position + 1 < len(marks) else len(text)
        value = text[equal + 1:end].strip(" \t,")
        if not value:
            raise ScanError(f"{where}: {name}= has no value")
        found.append((name, arguments, value))
    lead = text[:marks[0][0]] if marks else text
    return lead, found


def _names(arguments):
    return tuple(word.strip() for word in arguments.split(",") if word.strip())


class _Resolver:
    def __init__(self):
        self.known = {}

    def path(self, text, scope, bound=frozenset(), visiting=frozenset()):
        """Names from text down to temper, () if it reads temper itself, None if it does not."""
        for match in TOKEN.finditer(text):
            name, call = match.group(1), match.group(2)
            if name is None or name in bound:
                continue
            if name == TEMPER:
                return ()
            table = "funcs" if call else "params"
            owner, definitions = scope.find(name, table)
            for index, definition in enumerate(definitions):
                key = (table, id(owner), name, index)
                if key in visiting:
                    continue
                if key not in self.known:
                    if call:
                        arguments, body = definition
                        found = self.path(body, owner, frozenset(arguments), visiting | {key})
                    else:
                        found = self.path(definition, owner, frozenset(), visiting | {key})
                    self.known[key] = found
                if self.known[key] is not None:
                    return (f"{name}()" if call else name,) + self.known[key]
        return None


def _resistor(where, text):
    """Name and the parts after the two nodes, as (shown, expression): the value words and each
    name=value."""
    words = text.split(None, 3)
    name = words[0]
    if len(words) < 4:
        raise ScanError(f"{where}: {name} has no value")
    nodes = words[1:3]
    if any(char in node for node in nodes for char in "={}'\""):
        raise ScanError(f"{where}: {name} needs two nodes before its value")
    lead, found = _assignments(where, words[3].lower())
    if not lead.strip() and not any(key in VALUE_KEYS for key, _, _ in found):
        raise ScanError(f"{where}: {name} has no value")
    parts = [(lead.strip(), lead)] if lead.strip() else []
    parts += [(f"{key}={value}", value) for key, _, value in found]
    return name, parts


def scan(path):
    """Findings in one SPICE file. Included files are not followed; scan them by name."""
    path = str(path)
    cards = _cards(path, _read(path))

    top = _Scope()
    scope = top
    opened = []
    resistors = []
    for card in cards:
        if card.control:
            continue
        where = f"{path}:{card.line}"
        lower = card.text.lower()
        word = lower.split(None, 1)[0]
        rest = lower[len(word):]

        if word == ".subckt":
            lead, found = _assignments(where, rest)
            if not lead.replace("params:", " ").split():
                raise ScanError(f"{where}: .subckt with no name")
            scope = _Scope(scope)
            for name, _, value in found:
                scope.params.setdefault(name, []).append(value)
            opened.append(card)
        elif word == ".ends":
            if not opened:
                raise ScanError(f"{where}: .ends with no .subckt")
            opened.pop()
            scope = scope.parent
        elif word.startswith(".para"):
            lead, found = _assignments(where, rest)
            if lead.strip() or not found:
                raise ScanError(f"{where}: .param needs name=value")
            for name, arguments, value in found:
                if arguments is None:
                    scope.params.setdefault(name, []).append(value)
                else:
                    scope.funcs.setdefault(name, []).append((_names(arguments), value))
        elif word == ".func":
            match = FUNC.match(rest)
            if not match:
                raise ScanError(f"{where}: .func needs name(arguments) and a body")
            name, arguments, body = match.groups()
            scope.funcs.setdefault(name, []).append((_names(arguments), body))
        elif word[0] == "r":
            resistors.append((card, scope))
    if opened:
        card = opened[-1]
        raise ScanError(f"{path}:{card.line}: {card.text.split()[:2][-1]} has no .ends")

    resolver = _Resolver()
    findings = []
    for card, owner in resistors:
        name, parts = _resistor(f"{path}:{card.line}", card.text)
        for shown, expression in parts:
            through = resolver.path(expression, owner)
            if through is not None:
                findings.append(Finding(path, card.line, name, shown, through))
                break
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat.temper",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", metavar="FILE")
    args = parser.parse_args(argv)

    found = 0
    failed = False
    for path in args.files:
        try:
            findings = scan(path)
        except ScanError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        for finding in findings:
            print(finding)
        found += len(findings)

    print(f"{found} resistor{'' if found == 1 else 's'} reading temper")
    if failed:
        return 2
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
