"""Threshold mismatch for the benches: every transistor gets its own delvtrand.

ASAP7 has no statistical models, so each seed rewrites the netlist. Every subcircuit instance below the
named top instances gets its own copy of its subcircuit, and every BSIM-CMG device in it a threshold
offset drawn with sigma 10 mV / sqrt(nfin x nf).
"""

import re

import numpy as np

SIGMA_ONE_FIN = 0.010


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


def _fins(words):
    values = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
    try:
        return float(values.get("nfin", "1")) * float(values.get("nf", "1"))
    except ValueError:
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

    def copy(subckt, path):
        if subckt not in library:
            raise ValueError(f"subcircuit {subckt} is not in the netlist")
        head, body = library[subckt]
        words = head.split()
        name = f"{subckt}__{path.replace('.', '__')}"
        if name in names:
            raise ValueError(f"two instance paths give the copy name {name}")
        names.add(name)
        out = [" ".join([words[0], name] + words[2:])]
        for line in body:
            parts = line.split()
            kind = parts[0][0].lower()
            if kind == "n":
                offset = rng.normal(0.0, sigma / np.sqrt(_fins(parts)))
                offsets[f"{path}.{parts[0].lower()}"] = offset
                line = f"{line} delvtrand={offset:.6e}"
            elif kind == "x":
                target = _instance_target(parts)
                child = copy(target, f"{path}.{parts[0].lower()}")
                parts = [child if word.lower() == target else word for word in parts]
                line = " ".join(parts)
            out.append(line)
        out.append(f".ends {name}")
        definitions.append("\n".join(out))
        return name

    for instance, subckt in tops.items():
        copy(subckt.lower(), instance.lower())
    return "\n\n".join(definitions) + "\n", offsets
