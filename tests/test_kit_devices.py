import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"

# Elements that still stand in as plain capacitors with a circuit job. signoff/pending lists
# them under ideal_capacitors, and each stays a failing case until its cell is mended.
LISTED = {
    ("clockgen.spice", "clockgen_stage", "cwire_n_source"): "damps the stage's inner node",
    ("clockgen.spice", "clockgen_stage", "cwire_p_source"): "damps the stage's inner node",
    ("quantizer.spice", "quantizer_bootstrap", "cwire_top_gate"): "damps the drivers' kick",
    ("quantizer.spice", "quantizer_bootstrap", "cwire_release_b"): "damps the kick of phi_b",
    ("quantizer.spice", "quantizer_bootstrap", "cwire_charge_gate"): "damps the kick of charge_release",
    ("quantizer.spice", "quantizer_bootstrap", "cwire_start"): "slows the start edge",
    ("quantizer.spice", "quantizer_nor", "cwire_mid"): "damps the kick of a's edge",
    ("quantizer.spice", "quantizer_trial", "cwire_set"): "damps the input edge's kick",
    ("quantizer.spice", "quantizer_trial", "cwire_held"): "damps the input edges' kick",
    ("quantizer.spice", "quantizer_trial", "cwire_held_b"): "damps the input edges' kick",
}


def logical_lines(path):
    """Lines with their continuations joined, comment lines kept apart."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if text.startswith("+") and lines and not lines[-1].startswith("*"):
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def elements(path):
    """Every element that is not a subcircuit instance, with its subcircuit and its comment.

    A capacitor's comment is its own after ';', else the comment lines that follow it or
    the run of plain capacitors it stands in, or that of the element it names as its like."""
    lines = logical_lines(path)
    found, subcircuit = [], None
    for index, text in enumerate(lines):
        lowered = text.lower()
        if lowered.startswith(".subckt"):
            subcircuit = text.split()[1]
        elif lowered.startswith(".ends"):
            subcircuit = None
        if not text or text[0] in "*.+;" or lowered[0] == "x":
            continue
        body, _, comment = text.partition(";")
        if not comment.strip():
            later = index + 1
            while later < len(lines) and lines[later][:1].lower() == "c":
                later += 1
            notes = []
            while later < len(lines) and lines[later].startswith("*"):
                notes.append(lines[later].lstrip("* "))
                later += 1
            comment = " ".join(notes)
        same = re.fullmatch(r"as (\w+)", comment.strip())
        if same:
            comment = next((note for cell, name, note in found
                            if cell == subcircuit and name == same.group(1)), comment)
        found.append((subcircuit, body.split()[0], comment.strip()))
    return found


def wire_estimate(name, comment):
    return name.lower().startswith("cwire_") and "estimate" in comment.lower()


def all_elements():
    return [(path.name, subcircuit, name, comment)
            for path in sorted(CELLS.glob("*.spice"))
            for subcircuit, name, comment in elements(path)]


def test_every_cell_is_read():
    names = {path.name for path in CELLS.glob("*.spice")}
    assert {"clockgen.spice", "quantizer.spice", "integrator1.spice"} <= names
    assert all_elements()


def test_the_reader_finds_a_plain_element(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text(".subckt cell a b\n"
                    "XM1 a b b b sky130_fd_pr__nfet_01v8 L=0.15 W=1\n+ ad=0.29 as=0.29\n"
                    "cwire_a a b 2f\ncwire_b b 0 2f\n* route, estimate\n"
                    "cwire_c b 0 2f\n* as cwire_b\n"
                    "ckeep a 0 3f ; keeps a quiet\n"
                    "rload a b 1k\n"
                    "ebuffer a 0 b 0 1\n"
                    ".ends cell\n")
    assert [(name, wire_estimate(name, comment)) for _, name, comment in elements(deck)] == [
        ("cwire_a", True), ("cwire_b", True), ("cwire_c", True), ("ckeep", False), ("rload", False), ("ebuffer", False)]


CASES = [pytest.param(case, id=f"{case[0]}:{case[1]}:{case[2]}",
                      marks=[pytest.mark.xfail(strict=True, reason=LISTED[case[:3]])] if case[:3] in LISTED else [])
         for case in all_elements()]


@pytest.mark.parametrize("case", CASES)
def test_only_kit_devices_and_wire_estimates(case):
    """No plain R, C, L, source or switch stands in a cell, but a capacitor named cwire_ and
    commented as an estimate of drawn wire."""
    file, subcircuit, name, comment = case
    assert wire_estimate(name, comment), f"{file}: {subcircuit} holds {name} ({comment or 'no comment'})"


def test_every_listed_element_is_still_there():
    present = {case[:3] for case in all_elements()}
    assert set(LISTED) <= present
