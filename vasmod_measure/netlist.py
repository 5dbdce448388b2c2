"""Thin-oxide MOS devices of a SPICE deck, flattened to ngspice's node names."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

THIN_OXIDE = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Subcircuit:
    ports: list
    instances: list


def logical_lines(text, source):
    """Lines of one file's text with continuations joined and comments dropped."""
    pending = None
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"{source}: a continuation line with nothing to continue")
            pending += " " + line[1:].strip()
            continue
        if pending is not None:
            yield pending
        pending = line
    if pending is not None:
        yield pending


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


def expand(text, directory, source="the deck", seen=None):
    """Lines of a deck with its own .include files read in place, relative to the including file.

    Files under $PDK_ROOT hold the kit's models and are not read."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    seen = set() if seen is None else seen
    for line in logical_lines(text, source):
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise NetlistError(f"{source}: .include names no file")
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = Path(directory) / target
            if str(target).startswith(kit) or target.resolve() in seen:
                continue
            seen.add(target.resolve())
            yield from expand(read(target), target.parent, str(target), seen)
        else:
            yield line


def parse(text, directory):
    """Subcircuit definitions and top-level instances of a deck."""
    subcircuits, top, current = {}, [], None
    for line in expand(text, directory):
        words = line.lower().split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            subcircuits[current] = Subcircuit([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif keyword.startswith("x"):
            positional = [word for word in words if "=" not in word]
            if len(positional) < 3:
                raise NetlistError(f"instance line too short: {line}")
            instance = (positional[0], positional[1:-1], positional[-1])
            (subcircuits[current].instances if current else top).append(instance)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits, top


def devices(path):
    """Every thin-oxide MOS of the deck at path, with its terminals as ngspice names the nodes."""
    return flatten(read(path), Path(path).parent)[0]


def flatten(text, directory):
    """The thin-oxide MOS devices of a deck's text, and the cell of each subcircuit instance by its path.

    Relative includes start from directory."""
    subcircuits, top = parse(text, directory)
    found, cells = [], {}

    def walk(instances, prefix, nets):
        for name, nodes, model in instances:
            mapped = [node if node in GROUND else nets.get(node, prefix + node) for node in nodes]
            if model in THIN_OXIDE:
                if len(mapped) != 4:
                    raise NetlistError(f"{prefix}{name}: a MOS needs four nodes, has {len(mapped)}")
                found.append(Device(prefix + name, model, *mapped))
            elif model in subcircuits:
                definition = subcircuits[model]
                if len(definition.ports) != len(mapped):
                    raise NetlistError(f"{prefix}{name}: {len(mapped)} nodes for the {len(definition.ports)} "
                                       f"ports of {model}")
                cells[prefix + name] = model
                walk(definition.instances, f"{prefix}{name}.", dict(zip(definition.ports, mapped)))

    walk(top, "", {})
    return found, cells
