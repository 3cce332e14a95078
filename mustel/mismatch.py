"""Threshold mismatch for the benches: every transistor gets its own delvtrand.

ASAP7 has no statistical models, so each seed rewrites the netlist. Every subcircuit instance below the
named top instances gets its own copy of its subcircuit, and every BSIM-CMG device in it a threshold
offset drawn with sigma 10 mV / sqrt(nfin x nf). Fin counts may be expressions of the subcircuit's
parameters, which take the values that each instance passes down.
"""

import ast
import operator
import re

import numpy as np

SIGMA_ONE_FIN = 0.010
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """Subcircuit name -> (header line, body lines), from a netlist text."""
    found, name, body, head = {}, None, [], None
    for line in _lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name, head, body = words[1].lower(), line, []
        elif words[0].lower() == ".ends":
            if name is None:
                raise ValueError(".ends without .subckt")
            found[name] = (head, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return found


def _instance_target(words):
    """The subcircuit that an X line instantiates: the last word that is not a parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower()


def _assignments(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def value(text, context):
    """Number of a SPICE value or a braced expression of the subcircuit's parameters (context)."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    plain = NUMBER.match(text)
    if plain:
        return float(plain[1]) * SUFFIX.get((plain[2] or "").lower(), 1.0)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if context.get(node.id.lower()) is None:
                raise ValueError(f"'{text}' uses {node.id}, which has no value here")
            return context[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"'{text}' is not a number or an expression of parameters")

    try:
        return walk(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise ValueError(f"'{text}' is not a number or an expression of parameters") from None


def _parameters(words, context):
    """Parameter values of a subcircuit header or instance line, None where they cannot be evaluated."""
    found = {}
    for key, text in _assignments(words).items():
        try:
            found[key] = value(text, context)
        except (ValueError, ZeroDivisionError):
            found[key] = None
    return found


def _fins(words, context=None):
    values = _assignments(words)
    try:
        return value(values.get("nfin", "1"), context or {}) * value(values.get("nf", "1"), context or {})
    except (ValueError, ZeroDivisionError):
        raise ValueError(f"fin count of '{' '.join(words)}' is not a number") from None


def apply(text, tops, seed, sigma=SIGMA_ONE_FIN):
    """Return (definitions, offsets) for one seed.

    definitions holds a unique copy of every subcircuit below the instances named in tops (a dict of
    instance name -> subcircuit name), named SUBCKT__INSTANCEPATH. The caller instantiates
    tops[name] + '__' + name in place of the plain subcircuit. offsets maps each device path to its
    delvtrand in volts, for the record.
    """
    library = subcircuits(text)
    rng = np.random.default_rng(seed)
    definitions, offsets, names = [], {}, set()

    def copy(subckt, path, given):
        if subckt not in library:
            raise ValueError(f"subcircuit {subckt} is not in the netlist")
        head, body = library[subckt]
        words = head.split()
        context = _parameters(words[2:], {})
        context.update(given)
        name = f"{subckt}__{path.replace('.', '__')}"
        if name in names:
            raise ValueError(f"two instance paths give the copy name {name}")
        names.add(name)
        out = [" ".join([words[0], name] + words[2:])]
        for line in body:
            parts = line.split()
            kind = parts[0][0].lower()
            if kind == "n":
                offset = rng.normal(0.0, sigma / np.sqrt(_fins(parts, context)))
                offsets[f"{path}.{parts[0].lower()}"] = offset
                line = f"{line} delvtrand={offset:.6e}"
            elif kind == "x":
                target = _instance_target(parts)
                child = copy(target, f"{path}.{parts[0].lower()}", _parameters(parts[1:], context))
                parts = [child if word.lower() == target else word for word in parts]
                line = " ".join(parts)
            out.append(line)
        out.append(f".ends {name}")
        definitions.append("\n".join(out))
        return name

    for instance, subckt in tops.items():
        copy(subckt.lower(), instance.lower(), {})
    return "\n\n".join(definitions) + "\n", offsets
