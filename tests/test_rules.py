"""Latch-up and wide-metal spacing tests."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from haclna import rules

ROOT = Path(__file__).resolve().parent.parent
RULES = {rule.name: rule for rule in rules.WIDE_RULES}


def write(folder, shapes, name="case"):
    """Write rectangles, each (layer name, corner, opposite corner), into one top cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, corner, opposite in shapes:
        number, datatype = rules.LAYERS[layer]
        cell.add(gdstk.rectangle(corner, opposite, layer=number, datatype=datatype))
    path = Path(folder) / f"{name}.gds"
    library.write_gds(path)
    return path


def layers_of(folder, shapes):
    return rules.read_layers(write(folder, shapes))[1]


def tie(x, y):
    return [("Activ", (x, y), (x + 1, y + 1)), ("pSD", (x - 0.1, y - 0.1), (x + 1.1, y + 1.1))]


def clean_core():
    """One shape on every layer the rules need, with nothing to flag."""
    shapes = tie(0, 0) + [("Activ", (3, 0), (8, 1))]
    for number, layer in enumerate(["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]):
        shapes.append((layer, (0, 10 * number), (60, 10 * number + 6)))
    return shapes


def run_command(*arguments):
    command = [sys.executable, "-m", "haclna.rules", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


# Place the farthest N+ point straight out, on a diagonal, or midway between two ties
def straight(farthest):
    return tie(0, 0) + [("Activ", (3, 0), (1 + farthest, 1))]


def diagonal(farthest):
    side = round(farthest / math.sqrt(2), 3)
    return tie(0, 0) + [("Activ", (3, 3), (1 + side, 1 + side))], side * math.sqrt(2)


def between(farthest):
    return tie(-1, 0) + tie(2 * farthest, 0) + [("Activ", (2, 0), (2 * farthest - 2, 1))]


@pytest.mark.parametrize("farthest", [19.9, 20.1])
@pytest.mark.parametrize("layout", ["straight", "diagonal", "between"])
def test_latchup_distance(tmp_path, layout, farthest):
    if layout == "diagonal":
        shapes, farthest = diagonal(farthest)
    else:
        shapes = {"straight": straight, "between": between}[layout](farthest)
    result = rules.latchup(layers_of(tmp_path, shapes))
    print(f"{layout} {farthest:.4f} um: {result}")
    assert result.count == (1 if farthest > 20 else 0)
    assert result.value == pytest.approx(farthest, abs=0.01)


def test_latchup_follows_wells(tmp_path):
    # Check that Activ in NWell is no N+ area and that pSD Activ in NWell is no tie
    shapes = tie(0, 0) + [("Activ", (40, 0), (41, 1)), ("NWell", (39, -1), (42, 2))]
    assert rules.latchup(layers_of(tmp_path, shapes)).count == 0

    shapes = tie(0, 0) + [("Activ", (30, 0), (31, 1))] + [("NWell", (31.5, -1), (34, 2))] + tie(32, 0)
    assert rules.latchup(layers_of(tmp_path, shapes)).count == 1

    shapes = [("Activ", (0, 0), (1, 1)), ("pSD", (5, 5), (6, 6))]
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        rules.latchup(layers_of(tmp_path, shapes))


def pair(rule, width, run, space, wide_first):
    """A wide line and a narrow neighbour above it, with the neighbour's whole length facing it."""
    length = rule.run + 2 * rule.space + 10
    wide = (rule.layer, (0, 0), (length, width))
    neighbour = (rule.layer, (5, width + space), (5 + run, width + space + rule.width / 2))
    return [wide, neighbour] if wide_first else [neighbour, wide]


@pytest.mark.parametrize("case, width, run, space, count", [
    ("space under", 0.01, 0.01, -0.01, 1),
    ("space over", 0.01, 0.01, 0.01, 0),
    ("width under", -0.01, 0.01, -0.01, 0),
    ("run under", 0.01, -0.01, -0.01, 0),
])
@pytest.mark.parametrize("name", RULES)
def test_wide_spacing_limits(tmp_path, name, case, width, run, space, count):
    rule = RULES[name]
    results = []
    for wide_first in (True, False):
        shapes = pair(rule, rule.width + width, rule.run + run, rule.space + space, wide_first)
        results.append(rules.wide_spacing(layers_of(tmp_path, shapes), rule))
    print(f"{name} {case}: {results[0]}")
    assert results[0] == results[1]
    assert results[0].count == count
    if count:
        assert results[0].value == pytest.approx(rule.space + space, abs=1e-3)


@pytest.mark.parametrize("overlap, count", [(1.01, 1), (0.99, 0)])
def test_run_is_the_overlap_of_facing_edges(tmp_path, overlap, count):
    # Let the neighbour run past the end of the wide line
    shapes = [("Metal2", (0, 0), (10, 0.4)), ("Metal2", (10 - overlap, 0.63), (15, 0.83))]
    assert rules.wide_spacing(layers_of(tmp_path, shapes), RULES["M2.e"]).count == count


def test_shapes_merge_before_measuring(tmp_path):
    # Abut two 0.2 um strips of one net into a line 0.4 um wide
    shapes = [("Metal2", (0, 0), (10, 0.2)), ("Metal2", (0, 0.2), (10, 0.4)), ("Metal2", (2, 0.63), (5, 0.83))]
    result = rules.wide_spacing(layers_of(tmp_path, shapes), RULES["M2.e"])
    assert (result.count, result.value) == (1, pytest.approx(0.23, abs=1e-3))


def test_metal_between_shields_the_run(tmp_path):
    # Put a short line in the gap, which leaves two free stretches of 7.5 um, under the 10 um run of M1.f
    shapes = [("Metal1", (0, 0), (30, 10.5)), ("Metal1", (12.5, 10.72), (17.5, 10.88)),
              ("Metal1", (5, 11.08), (25, 11.5))]
    assert rules.wide_spacing(layers_of(tmp_path, shapes), RULES["M1.f"]).count == 0

    shapes = [("Metal1", (0, 0), (30, 10.5)), ("Metal1", (5, 11.08), (25, 11.5))]
    assert rules.wide_spacing(layers_of(tmp_path, shapes), RULES["M1.f"]).count == 1


def test_ind_exempts_topmetal2(tmp_path):
    shapes = pair(RULES["TM2.bR"], 5.01, 50.01, 4.99, True)
    assert rules.wide_spacing(layers_of(tmp_path, shapes), RULES["TM2.bR"]).count == 1
    shapes.append(("IND", (-1, -1), (80, 20)))
    assert rules.wide_spacing(layers_of(tmp_path, shapes), RULES["TM2.bR"]).count == 0


def test_missing_layer_fails(tmp_path):
    layers = layers_of(tmp_path, clean_core())
    layers["Metal3"] = []
    with pytest.raises(rules.RuleError, match="Metal3"):
        rules.wide_spacing(layers, RULES["M3.e"])
    layers["Activ"] = []
    with pytest.raises(rules.RuleError, match="Activ"):
        rules.latchup(layers)


def test_command_passes_a_clean_core(tmp_path):
    run = run_command(write(tmp_path, clean_core(), "haclna_core"), "--top", "haclna_core")
    print(run.stdout)
    assert run.returncode == 0
    assert run.stdout.count(": 0 violations") == 1 + len(rules.WIDE_RULES)
    assert "rules: PASS" in run.stdout


def test_command_reports_a_violation(tmp_path):
    shapes = clean_core() + [("Activ", (30, 0), (31, 1))]
    run = run_command(write(tmp_path, shapes))
    print(run.stdout)
    assert run.returncode == 1
    assert re.search(r"LU\.b: .*1 violation, farthest 30\.0\d+ um at \((30\.99\d|31\.000), 0\.500\)", run.stdout)


@pytest.mark.parametrize("fault", ["no file", "no top cell", "no Metal1", "no tie"])
def test_command_fails_on_bad_input(tmp_path, fault):
    shapes = clean_core()
    if fault == "no Metal1":
        shapes = [shape for shape in shapes if shape[0] != "Metal1"]
    if fault == "no tie":
        shapes = [shape for shape in shapes if shape[0] != "pSD"]
    path = write(tmp_path, shapes)
    arguments = [path]
    if fault == "no file":
        arguments = [tmp_path / "missing.gds"]
    if fault == "no top cell":
        arguments += ["--top", "nocell"]
    run = run_command(*arguments)
    print(run.stdout)
    assert run.returncode != 0
    assert "FAIL" in run.stdout


def test_layer_numbers_match_the_kit():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = properties.read_text()
    for name, (number, datatype) in rules.LAYERS.items():
        full = name if "." in name else f"{name}.drawing"
        assert re.search(rf"<name>{re.escape(full)}</name>\s*<source>{number}/{datatype}</source>", text), name
