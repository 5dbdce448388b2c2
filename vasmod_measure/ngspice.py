"""Batch ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .rawfile import RawfileError, read_rawfile


class SimulationError(Exception):
    pass


# ngspice drops trtol from 7 to 1 once a deck holds an XSPICE device, which doubles the
# timepoints of a cosimulated run. xtrtol gives such a deck the usual 7 back.
XSPICE_TRTOL = """.control
set xtrtol=7
.endc"""


ERROR_LINE = re.compile(r"(?m)^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:).*$|^.*(?:simulation\(s\) aborted|Timestep too small|"
                        r"Unable to open input file|no such command|Too (?:few|many) parameters for subcircuit).*$")


def run_deck(deck_text, folder, name):
    """Run one deck in batch mode and return the path of the rawfile it wrote."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    raw.unlink(missing_ok=True)
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "-r", raw.name, deck.name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    if match := ERROR_LINE.search(done.stdout):
        raise SimulationError(f"ngspice printed '{match[0].strip()}'; see {log}")
    if not raw.exists():
        raise SimulationError(f"ngspice wrote no rawfile; see {log}")
    read_rawfile(raw)
    return raw


def compile_logic(folder, name, sources):
    """Icarus image of the SystemVerilog that a deck cosimulates.

    Decks name it relative to the run folder, because ngspice lowercases the strings of a .model line.
    """
    Path(folder).mkdir(parents=True, exist_ok=True)
    vvp = Path(folder) / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def command_bench(name, sources, deck, measure, measurement_error):
    """Body of a signoff command bench: compile its logic, run its deck, print its figures."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"{name}: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    try:
        vvp = compile_logic(folder, name, sources)
        raw = read_rawfile(run_deck(deck(header, netlist, vvp, vdd), folder, name))
        figures = measure(raw, vdd)
    except (SimulationError, RawfileError, measurement_error) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
