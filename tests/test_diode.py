import json
import re

import pytest

from pacro import kit
from pacro.layout.diode import diode
from pacro.layout.draw import LayoutError, new_layout, region
from pacro.layout.layers import ACTIV, CONT, DIODE_MARKER, DIODE_MIN, METAL1, NWELL, PSD, RECOG_DIODE, RULES
from pacro.ramp.circuit import DIODES


def drawn(width, length, x=0, y=0, kind="dantenna"):
    layout = new_layout()
    cell = layout.create_cell("diode_case")
    return layout, cell, diode(cell, kind, width, length, x, y)


def um2(found):
    return found.area() * 1e-6


# kit limits
def test_limits_are_the_kits():
    library = kit.kit_folder() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    parameters = json.loads(library.read_text())["techParams"]
    for kind in DIODES:
        for key in ("minW", "minL"):
            assert float(parameters[f"{kind}_{key}"].rstrip("u")) == DIODE_MIN
        assert float(parameters[f"{kind}_dov"].rstrip("u")) == DIODE_MARKER


def test_smallest_diode_counts_for_the_antenna_deck():
    rules = kit.kit_folder() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    least = json.loads(rules.read_text())["drc_rules"]["Ant_g"]
    _, _, found = drawn(DIODE_MIN, DIODE_MIN)
    assert found.area > least


@pytest.mark.parametrize("kind", DIODES)
@pytest.mark.parametrize("name", ["width", "length"])
def test_below_the_kits_minimum_is_refused(name, kind):
    sizes = {"width": DIODE_MIN, "length": DIODE_MIN}
    drawn(**sizes, kind=kind)
    sizes[name] = DIODE_MIN - 0.005
    with pytest.raises(LayoutError, match=f"diode {name} .*below the minimum of {DIODE_MIN}"):
        drawn(**sizes, kind=kind)


def test_unknown_kind():
    with pytest.raises(LayoutError, match="diode kind"):
        drawn(1.0, 1.0, kind="schottky")


@pytest.mark.parametrize("value", [-1, 0, "wide", None, float("nan"), 0.501])
def test_garbled_size(value):
    with pytest.raises(LayoutError, match="diode width"):
        drawn(value, 1.0)


# geometry
@pytest.mark.parametrize("kind", DIODES)
@pytest.mark.parametrize("width, length", [(0.48, 0.48), (0.78, 0.78), (1.2, 0.6)])
def test_drawn_area_is_the_description(width, length, kind):
    layout, cell, found = drawn(width, length, x=1.0, y=-2.0, kind=kind)
    junction = region(cell, ACTIV) & region(cell, RECOG_DIODE)
    assert um2(junction) == pytest.approx(width * length, abs=1e-9)
    assert found.area == pytest.approx(width * length, abs=1e-9)
    box = junction.bbox().to_dtype(layout.dbu)
    assert (box.width(), box.height()) == pytest.approx((width, length), abs=1e-9)
    marker = region(cell, RECOG_DIODE).bbox().to_dtype(layout.dbu)
    assert marker.width() == pytest.approx(width + 2 * DIODE_MARKER, abs=1e-9)


def test_implant_and_well():
    layout, cell, found = drawn(0.78, 0.78)
    assert region(cell, PSD).is_empty() and region(cell, NWELL).is_empty()
    layout, cell, found = drawn(0.78, 0.78, kind="dpantenna")
    active = region(cell, ACTIV)
    assert (active.sized(round(RULES["pSD.c"] * 1000)) - region(cell, PSD)).is_empty()
    assert (active.sized(round(RULES["NW.c"] * 1000)) - region(cell, NWELL)).is_empty()


def test_metal_covers_every_contact():
    _, cell, found = drawn(0.78, 0.78)
    cuts = region(cell, CONT)
    assert cuts.count() == found.contacts >= 1
    assert (cuts - region(cell, ACTIV)).is_empty()
    assert (cuts.sized(50) - region(cell, METAL1)).is_empty()


def test_model_in_every_corners_libraries():
    for corner in kit.corners():
        texts = []
        for line in corner.libraries():
            _, path, section = line.split()
            body = open(path).read()
            match = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", body)
            assert match, line
            texts.append(match.group(1))
        assert any("diodes.lib" in text for text in texts), corner.name
    models = (kit.model_folder() / "diodes.lib").read_text()
    for kind in DIODES:
        assert re.search(rf"(?im)^\.subckt {kind} 1 2", models)
