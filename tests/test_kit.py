import re
from pathlib import Path

import pytest

from pacro import kit

CASES = Path(__file__).parent / "cases" / "kit"

# name: process, temperature, MOS section, capacitor section, resistor section
SIGNOFF = {
    "tt": ("tt", 27.0, "mos_tt", "cap_typ", "res_typ"),
    "ss_cold": ("ss", -40.0, "mos_ss", "cap_wcs", "res_wcs"),
    "ss_hot": ("ss", 125.0, "mos_ss", "cap_wcs", "res_wcs"),
    "ff_cold": ("ff", -40.0, "mos_ff", "cap_bcs", "res_bcs"),
    "ff_hot": ("ff", 125.0, "mos_ff", "cap_bcs", "res_bcs"),
}


def sections(path):
    return {name.lower() for name in re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE)}


# signoff corners
def test_signoff_corners_in_order():
    corners = kit.corners()
    assert [corner.name for corner in corners] == list(SIGNOFF)
    for corner in corners:
        process, temp, mos, cap, res = SIGNOFF[corner.name]
        assert (corner.process, corner.temp, corner.vdd) == (process, temp, 1.2)

        models = kit.model_folder()
        assert corner.header() == [
            f".lib {models / 'cornerMOSlv.lib'} {mos}",
            f".lib {models / 'cornerCAP.lib'} {cap}",
            f".lib {models / 'cornerRES.lib'} {res}",
            f".lib {models / 'cornerDIO.lib'} dio_{process}",
            f".temp {temp:g}",
        ]


def test_signoff_sections_exist_in_kit():
    for corner in kit.corners():
        for line in corner.libraries():
            _, path, section = line.split()
            assert section in sections(Path(path)), line


def test_corner_by_name():
    assert kit.corner("ss_hot") == kit.corners()[2]
    with pytest.raises(kit.KitError, match="unknown corner 'sf_hot'.*tt, ss_cold, ss_hot, ff_cold, ff_hot"):
        kit.corner("sf_hot")


# kit not installed
def test_missing_kit():
    message = r"kit 'nokit' not found under PDK_ROOT"
    with pytest.raises(kit.KitError, match=message):
        kit.kit_folder("nokit")
    with pytest.raises(kit.KitError, match=message):
        kit.model_folder("nokit")
    with pytest.raises(kit.KitError, match=message):
        kit.spiceinit("nokit")
    with pytest.raises(kit.KitError, match=message):
        kit.corners()[0].header("nokit")
    with pytest.raises(kit.KitError, match=message):
        kit.environment("nokit")


def test_prepare_folder_of_missing_kit(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.prepare_folder(tmp_path / "run", kit="nokit")
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_folder()


# broken limits files
@pytest.mark.parametrize("case, message", [
    ("unknown_process.toml", "corner odd .*unknown process 'zz'"),
    ("unknown_passive.toml", "corner odd .*unknown res corner 'zz'"),
    ("missing_temp.toml", "corner warm .* has no temp"),
    ("no_corner.toml", r"no \[\[corner\]\] entries"),
    ("garbled.toml", "is not valid TOML"),
    ("other_kit.toml", "names kit 'nokit'"),
    ("absent.toml", "no specification at"),
    ("text_temp.toml", "temp = 'hot' is not a number"),
    ("boolean_temp.toml", "temp = True is not a number"),
    ("corner_not_table.toml", r"list of \[\[corner\]\] tables"),
    ("twin_corner.toml", "corner warm appears twice"),
])
def test_broken_limits(case, message):
    with pytest.raises(kit.KitError, match=message):
        kit.corners(CASES / case)


def test_defaults_of_passives(tmp_path):
    limits = tmp_path / "plain.toml"
    limits.write_text('[[corner]]\nname = "cold"\nprocess = "fs"\nvdd = 1.08\ntemp = -40\n')
    (corner,) = kit.corners(limits)
    assert corner == kit.Corner(name="cold", process="fs", temp=-40.0, vdd=1.08, res="typ", cap="typ")
    assert corner.libraries()[0].endswith("cornerMOSlv.lib mos_fs")
    assert corner.libraries()[3].endswith("cornerDIO.lib dio_tt")


# run folder and environment
def test_prepare_folder(tmp_path):
    folder = kit.prepare_folder(tmp_path / "deep" / "run")
    copied = folder / ".spiceinit"
    assert copied.read_bytes() == kit.spiceinit().read_bytes()
    assert "osdi" in copied.read_text()


def test_environment():
    variables = kit.environment()
    assert variables["PDK"] == "ihp-sg13g2"
    assert variables["OMP_NUM_THREADS"] == "1"
    assert Path(variables["PDK_ROOT"]) / "ihp-sg13g2" == kit.kit_folder()


# model parameters read from the kit

def test_model_parameter_reads_the_pmos_diffusion_lengths():
    assert kit.model_parameter("sg13g2_moslv_mod.lib", ".subckt sg13_lv_pmos", "z2") == pytest.approx(0.38e-6)
    assert kit.model_parameter("sg13g2_moslv_mod.lib", ".subckt sg13_lv_pmos", "z1") == pytest.approx(0.34e-6)


@pytest.mark.parametrize("file, opening, name, message", [
    ("nosuch.lib", ".subckt sg13_lv_pmos", "z2", "has no nosuch.lib"),
    ("sg13g2_moslv_mod.lib", ".subckt sg13_lv_nothing", "z2", "0 lines open with"),
    ("sg13g2_moslv_mod.lib", ".subckt sg13_lv_pmos", "zz9", "no zz9 under"),
])
def test_model_parameter_refuses_what_it_cannot_find(file, opening, name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.model_parameter(file, opening, name)


def test_cmim_density_against_the_kit_figures():
    area, edge = kit.cmim_density("typ")
    assert area == pytest.approx(1.5e-15, rel=1e-6, abs=0) and edge == pytest.approx(40e-18, rel=1e-6, abs=0)
    assert kit.cap_factor("bcs") == pytest.approx(0.9) and kit.cap_factor("wcs") == pytest.approx(1.1)
    assert kit.cap_factor("wcs") > kit.cap_factor("typ") > kit.cap_factor("bcs")


def test_cmim_density_refuses_an_unknown_corner():
    with pytest.raises(kit.KitError, match="unknown passive corner"):
        kit.cmim_density("nominal")
