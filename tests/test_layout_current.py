"""Current density of the drawn core against the kit's tech LEF."""

import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import core  # noqa: E402

# DCCURRENTDENSITY AVERAGE of the LAYER sections of the kit's tech LEF (mA/um for metals, mA a cut for vias)
LEF_FIGURES = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
               "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4}


def progress(message):
    print(f"test_layout_current: {message}", flush=True)


def read(gds):
    """The top cell of a GDS file and a function giving each layer's merged shapes, flattened."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    merged = {}

    def shapes(layer):
        if layer not in merged:
            index = layout.find_layer(*core.LAYERS[layer])
            merged[layer] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        return merged[layer]

    return layout, shapes


def metal_width(layout, shapes, layer, line):
    """Length of metal along a horizontal or vertical line, in um."""
    x1, y1, x2, y2 = (round(value / layout.dbu) for value in line)
    if x1 != x2 and y1 != y2:
        raise ValueError(f"section {line} on {layer} is neither horizontal nor vertical")
    if x1 == x2:
        probe = db.Box(x1 - 1, min(y1, y2), x1 + 1, max(y1, y2))
    else:
        probe = db.Box(min(x1, x2), y1 - 1, max(x1, x2), y1 + 1)
    return (shapes(layer) & db.Region(probe)).area() / 2 * layout.dbu


def cut_count(layout, shapes, layer, area):
    """Cuts of one via layer whose centres lie inside area."""
    box = db.DBox(*area)
    return sum(1 for polygon in shapes(layer).each() if box.contains(polygon.bbox().to_dtype(layout.dbu).center()))


def shortfalls(gds, sections, groups, limits, currents):
    """Every probed path that is narrower, or has fewer cuts, than its current needs."""
    layout, shapes = read(gds)
    found = []
    for path, layer, line in sections:
        if path not in currents:
            raise KeyError(f"section on {layer} names {path}, which the current table does not hold")
        need = currents[path][0] / limits[layer]
        drawn = metal_width(layout, shapes, layer, line)
        if drawn < need - 1e-6:
            found.append(f"{path} on {layer} at {line}: {drawn:.3f} um drawn, {need:.3f} um needed")
    for path, layer, area in groups:
        if path not in currents:
            raise KeyError(f"cut group on {layer} names {path}, which the current table does not hold")
        need = math.ceil(currents[path][0] / limits[layer] - 1e-9)
        drawn = cut_count(layout, shapes, layer, area)
        if drawn < need:
            found.append(f"{path} on {layer} at {area}: {drawn} cuts drawn, {need} needed")
    return found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("core") / "ember_core.gds"
    progress(f"drawing the core into {gds}")
    return gds, core.draw(gds)


def test_lef_figures():
    progress(f"reading {core.LEF}")
    limits = core.current_limits()
    assert {layer: limits[layer] for layer in LEF_FIGURES} == LEF_FIGURES


def test_every_path_in_the_table_is_probed(drawn):
    _, layout = drawn
    probed = {path for path, _, _ in layout.sections} | {path for path, _, _ in layout.groups}
    progress(f"{len(layout.sections)} sections and {len(layout.groups)} cut groups over {len(probed)} paths")
    assert sorted(set(core.CURRENTS) - probed) == []


def test_core_paths_carry_their_current(drawn):
    gds, layout = drawn
    found = shortfalls(gds, layout.sections, layout.groups, core.current_limits(), core.CURRENTS)
    progress(f"{len(found)} paths short of their current")
    assert found == []


def write_path(gds, wire_width, cuts):
    """A Metal2 wire of wire_width um with a row of Via1 cuts on it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    top.shapes(layout.layer(*core.LAYERS["Metal2"])).insert(db.DBox(0, 0, 10, wire_width))
    for k in range(cuts):
        top.shapes(layout.layer(*core.LAYERS["Via1"])).insert(db.DBox(1 + k * core.PITCH, 0, 1 + k * core.PITCH + core.CUT, core.CUT))
    layout.write(str(gds))
    return [("probe", "Metal2", (5, -0.5, 5, wire_width + 0.5))], [("probe", "Via1", (0, -0.5, 10, 0.5))]


def test_known_answer(tmp_path):
    progress("2 mA through 0.5, 1.0 and 2.0 um of Metal2 with 4 and 5 Via1 cuts")
    currents = {"probe": (2.0, "test")}
    gds = tmp_path / "narrow.gds"
    sections, groups = write_path(gds, 0.5, 4)
    layout, shapes = read(gds)
    assert metal_width(layout, shapes, "Metal2", sections[0][2]) == pytest.approx(0.5, abs=0.002)
    assert metal_width(layout, shapes, "Metal2", (0.0005, 0.2505, 9.9995, 0.2505)) == pytest.approx(9.999, abs=0.002)
    assert cut_count(layout, shapes, "Via1", groups[0][2]) == 4
    found = shortfalls(gds, sections, groups, LEF_FIGURES, currents)
    assert len(found) == 2 and "1.000 um needed" in found[0] and "5 needed" in found[1]
    sections, groups = write_path(gds, 1.0, 5)
    assert shortfalls(gds, sections, groups, LEF_FIGURES, currents) == []
    sections, groups = write_path(gds, 2.0, 5)
    assert len(shortfalls(gds, sections, groups, LEF_FIGURES, {"probe": (4.1, "test")})) == 2


def test_missing_inputs_fail(tmp_path):
    progress("a missing layout, a probe over empty ground, an unknown path and a LEF without vias")
    currents = {"probe": (2.0, "test")}
    with pytest.raises(FileNotFoundError):
        shortfalls(tmp_path / "absent.gds", [], [], LEF_FIGURES, currents)
    gds = tmp_path / "path.gds"
    sections, groups = write_path(gds, 1.0, 5)
    empty = [("probe", "Metal3", (5, -0.5, 5, 1.5))]
    assert len(shortfalls(gds, empty, [], LEF_FIGURES, currents)) == 1
    with pytest.raises(KeyError):
        shortfalls(gds, sections, groups, LEF_FIGURES, {"other": (1.0, "test")})
    lef = tmp_path / "short.lef"
    lef.write_text("LAYER Metal1\n  DCCURRENTDENSITY AVERAGE 1 ;\nEND Metal1\n")
    with pytest.raises(ValueError):
        core.current_limits(lef)
    with pytest.raises(FileNotFoundError):
        core.current_limits(tmp_path / "absent.lef")
