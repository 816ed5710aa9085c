import argparse
import ast
import math
import re
import sys
from pathlib import Path

FILE = Path(__file__).resolve().parents[1] / "benches" / "windows.inc"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
LINE = re.compile(r"\.(param|csparam)\s+(\S.*)", re.IGNORECASE)
ASSIGNMENT = re.compile(r"\s*([a-z_]\w*)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)\s*", re.IGNORECASE)
TOKEN = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?(?![\w.])|([a-z_]\w*)|([-+*/()]))",
                   re.IGNORECASE)
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b}


class WindowError(Exception):
    pass


# FILE

def number(text, known):
    """A plain SPICE number (53n, 0.65) or an expression in braces over numbers and names known above."""
    expression = text[1:-1] if text.startswith("{") and text.endswith("}") else None
    words, position = [], 0
    source = text if expression is None else expression
    while position < len(source.rstrip()):
        match = TOKEN.match(source, position)
        if not match:
            raise WindowError(f"cannot read {text}")
        value, suffix, name, operator = match.groups()
        if value is not None:
            words.append(repr(float(value) * SCALE.get((suffix or "").lower(), 1.0)))
        elif name is not None:
            if name.lower() not in known:
                raise WindowError(f"{name} is not set above")
            words.append(repr(known[name.lower()]))
        else:
            words.append(operator)
        position = match.end()
    if expression is None and len(words) != 1:
        raise WindowError(f"{text} is no number; an expression goes in braces")
    try:
        return evaluate(ast.parse(" ".join(words), mode="eval").body)
    except (SyntaxError, ZeroDivisionError):
        raise WindowError(f"cannot read {text}")


def evaluate(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = evaluate(node.operand)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
    raise SyntaxError


def assignments(text):
    """(name, value text) of each 'name = value' of a .param line, the value a number or braces."""
    found, position = [], 0
    while position < len(text):
        match = ASSIGNMENT.match(text, position)
        if not match:
            raise WindowError("garbled line")
        found.append((match[1].lower(), match[2]))
        position = match.end()
    return found


def read(path=FILE):
    """{name: value} of every .param in the file, in volts and seconds."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WindowError(f"cannot read {path}: {error.strerror}")
    values = {}
    for count, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        try:
            match = LINE.fullmatch(line.strip())
            if not match:
                raise WindowError("garbled line")
            kind, pairs = match[1].lower(), assignments(match[2])
            if kind == "csparam":
                # The control sections see a .param through a .csparam of the same name.
                for name, text in pairs:
                    if name not in values or text.replace(" ", "").lower() != f"{{{name}}}":
                        raise WindowError(f".csparam {name} must repeat a .param above as {{{name}}}")
                continue
            for name, text in pairs:
                if name in values:
                    raise WindowError(f"{name} is set twice")
                values[name] = number(text, values)
                if not math.isfinite(values[name]):
                    raise WindowError(f"{name} is not finite")
        except WindowError as error:
            raise WindowError(f"{path}:{count}: {error}")
    return values


def value(values, name):
    if name.lower() not in values:
        raise WindowError(f"no {name} in the windows")
    return values[name.lower()]


def slots(values, names, settle, start="record"):
    """(from, to) of slots that follow each other from start, each measured from settle after it opens.

    A name written as LENGTH:SETTLE gives that slot a settling of its own.
    """
    begin, found = value(values, start), []
    for name in names:
        name, _, own = name.partition(":")
        length, wait = value(values, name), value(values, own or settle)
        if length <= wait:
            raise WindowError(f"{name} is no longer than its settling")
        found.append((begin + wait, begin + length))
        begin += length
    return found


# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(prog="windows.py")
    top.add_argument("--file", default=FILE)
    commands = top.add_subparsers(dest="command", required=True)
    sub = commands.add_parser("value")
    sub.add_argument("name")
    sub = commands.add_parser("slots")
    sub.add_argument("names", nargs="+")
    sub.add_argument("--settle", required=True)
    sub.add_argument("--start", default="record")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        values = read(args.file)
        if args.command == "value":
            lines = [f"{value(values, args.name):.12g}"]
        else:
            lines = [f"{begin:.12g} {end:.12g}" for begin, end in slots(values, args.names, args.settle, args.start)]
    except WindowError as error:
        print(f"windows.py {args.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
