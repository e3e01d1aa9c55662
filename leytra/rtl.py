"""Localparams of the SystemVerilog package, as the Python model and benches read them."""

import ast
import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "leytra_pkg.sv"

_DECLARATION = re.compile(
    r"localparam\s+(?:int\s+unsigned|int|bit|logic)\s*(?:\[\s*\d+\s*:\s*0\s*\])?\s*"
    r"(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>.+)$", re.S)
_SIZED = re.compile(r"\d+'([dhb])([0-9a-fA-F_]+)")
_BASES = {"d": 10, "h": 16, "b": 2}


class PackageError(ValueError):
    """A package statement the reader does not understand, or a parameter it lacks."""


def _statements(text):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    body = re.search(r"\bpackage\s+\w+\s*;(.*)\bendpackage\b", text, re.S)
    if not body:
        raise PackageError("no package ... endpackage in the file")
    return [statement.strip() for statement in body.group(1).split(";") if statement.strip()]


def _evaluate(expression, known, name):
    expression = _SIZED.sub(lambda match: str(int(match.group(2).replace("_", ""), _BASES[match.group(1)])),
                            expression.strip())
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as failure:
        raise PackageError(f"{name}: cannot parse '{expression}'") from failure

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, int):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise PackageError(f"{name}: '{node.id}' is not defined above it")
            return known[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if isinstance(node.op, ast.Div):
                return left // right
        raise PackageError(f"{name}: unsupported expression '{expression}'")

    return value(tree.body)


def read_package(path=PACKAGE):
    """Every localparam of the package as an int. Any other statement but a typedef fails."""
    path = Path(path)
    if not path.is_file():
        raise PackageError(f"package file {path} is missing")
    known = {}
    for statement in _statements(path.read_text()):
        if statement.startswith("typedef"):
            continue
        match = _DECLARATION.match(statement)
        if not match:
            raise PackageError(f"cannot parse package statement '{statement[:60]}'")
        known[match.group("name")] = _evaluate(match.group("value"), known, match.group("name"))
    return known


class Package:
    """Attribute access to the package's localparams; a missing name fails."""

    def __init__(self, path=PACKAGE):
        self.values = read_package(path)

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name not in values:
            raise PackageError(f"the package has no localparam {name}")
        return values[name]

    def __getitem__(self, name):
        return self.__getattr__(name)


def package(path=PACKAGE):
    return Package(path)
