import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import schematic_sizes as sizes  # noqa: E402

OPAMP = ROOT / "spice" / "lpf_opamp.spice"
CMFB = ROOT / "spice" / "lpf_cmfb.spice"


def opamp_with(tmp_path, old, new):
    """The op-amp's schematic with one text replaced, as a file of its own."""
    text = OPAMP.read_text()
    assert old in text
    path = tmp_path / "lpf_opamp.spice"
    path.write_text(text.replace(old, new))
    return path


def read_opamp(path):
    return sizes.read_sizes(str(path), "lpf_opamp", sizes.OPAMP[2])


# KNOWN SIZES
def test_input_pair_of_todays_schematic():
    opamp, _ = sizes.schematic()
    pair = opamp["xinp"]
    assert (pair.ng, pair.finger, pair.l, pair.w) == (68, 3.2, 0.3, 217.6)
    assert opamp["xinn"] == sizes.Mos("xinn", "sg13_lv_nmos", 217.6, 0.3, 68)


def test_other_devices_of_todays_schematics():
    opamp, cmfb = sizes.schematic()
    assert (opamp["xtail"].ng, opamp["xtail"].finger, opamp["xtail"].l) == (50, 12.0, 0.5)
    assert (opamp["xcrossp"].ng, opamp["xcrossp"].finger) == (29, 2.4)
    assert (opamp["xdiodep"].ng, opamp["xdiodep"].finger) == (34, 2.4)
    assert (opamp["xoutn"].ng, opamp["xoutn"].finger, opamp["xoutn"].l) == (152, 2.0, 0.15)
    assert (opamp["xsinkp"].ng, opamp["xsinkp"].finger) == (26, 6.0)
    assert (opamp["xccp"].w, opamp["xccp"].l) == (13.1, 13.1)
    assert (opamp["xrzn"].w, opamp["xrzn"].l) == (2.0, 2.8)
    assert (cmfb["xsensep"].w, cmfb["xsensep"].l) == (0.5, 19.0)
    assert (cmfb["xbypassn"].w, cmfb["xforwardn"].w) == (9.0, 3.0)
    assert (cmfb["xtail"].ng, cmfb["xtail"].finger) == (2, 12.0)
    assert (cmfb["xfoldmirror"].ng, cmfb["xfoldmirror"].l) == (5, 0.26)


def test_lengths_in_spice_notation():
    assert sizes.micrometres("217.60u") == 217.6
    assert sizes.micrometres("2e-6") == 2.0
    assert sizes.micrometres("0.3U") == 0.3
    assert sizes.micrometres("13100n") == 13.1
    assert sizes.micrometres("21x7.60u") is None
    assert sizes.micrometres("u") is None


def test_continued_line_and_upper_case(tmp_path):
    path = opamp_with(tmp_path, "xinp s1p inp tail vss sg13_lv_nmos w=217.60u l=0.3u ng=68",
                      "XINP s1p inp tail vss SG13_LV_NMOS W=204.80U\n+ l=0.3u ng = 64")
    pair = read_opamp(path)["xinp"]
    assert (pair.ng, pair.finger) == (64, 3.2)


# SPLITS
def test_splits_reproduce_todays_layout():
    opamp, _ = sizes.schematic()
    assert sizes.pair_pieces(opamp["xinp"]) == 17
    assert sizes.load_split(opamp["xcrossp"], -1) == {0: {-1: 9, 1: 8}, 1: {-1: 6, 1: 6}}
    assert sizes.load_split(opamp["xcrossn"], 1) == {0: {1: 9, -1: 8}, 1: {-1: 6, 1: 6}}
    assert sizes.load_split(opamp["xdiodep"], -1) == {0: {-1: 10, 1: 10}, 1: {-1: 7, 1: 7}}
    assert sizes.output_rows(opamp["xoutp"]) == [38, 38, 38, 38]


def test_splits_that_cannot_place_their_fingers():
    with pytest.raises(sizes.SchematicError, match="multiple of 4"):
        sizes.pair_pieces(sizes.Mos("xinp", sizes.NMOS, 224.0, 0.3, 70))
    with pytest.raises(sizes.SchematicError, match="xcrossp has ng=3"):
        sizes.load_split(sizes.Mos("xcrossp", sizes.PMOS, 7.2, 0.15, 3), -1)
    assert sizes.output_rows(sizes.Mos("xoutp", sizes.PMOS, 300.0, 0.15, 150)) == [38, 38, 37, 37]


# FAULTY SCHEMATICS
def test_missing_device(tmp_path):
    line = next(line for line in OPAMP.read_text().splitlines() if line.startswith("xinn "))
    with pytest.raises(sizes.SchematicError, match="has no xinn in lpf_opamp"):
        read_opamp(opamp_with(tmp_path, line, "* " + line))


def test_device_line_without_a_size(tmp_path):
    path = opamp_with(tmp_path, "xccn zn outn cap_cmim w=13.1u l=13.1u", "xccn zn outn cap_cmim l=13.1u")
    with pytest.raises(sizes.SchematicError, match="xccn .* has no w="):
        read_opamp(path)
    path = opamp_with(tmp_path, "w=600.00u l=0.5u ng=50", "w=600.00u l=0.5u")
    with pytest.raises(sizes.SchematicError, match="xtail .* has no ng="):
        read_opamp(path)


def test_garbled_sizes(tmp_path):
    with pytest.raises(sizes.SchematicError, match="xinp .* w=21x7.60u, which is not a positive length"):
        read_opamp(opamp_with(tmp_path, "xinp s1p inp tail vss sg13_lv_nmos w=217.60u",
                              "xinp s1p inp tail vss sg13_lv_nmos w=21x7.60u"))
    with pytest.raises(sizes.SchematicError, match="ng=6.8, which is not a whole number"):
        read_opamp(opamp_with(tmp_path, "w=600.00u l=0.5u ng=50", "w=600.00u l=0.5u ng=6.8"))
    with pytest.raises(sizes.SchematicError, match="off the kit's 5 nm grid"):
        read_opamp(opamp_with(tmp_path, "w=600.00u l=0.5u ng=50", "w=600.00u l=0.5u ng=7"))
    with pytest.raises(sizes.SchematicError, match="is a sg13_lv_pmos, where the layout draws a sg13_lv_nmos"):
        read_opamp(opamp_with(tmp_path, "xtail tail vbn vss vss sg13_lv_nmos", "xtail tail vbn vss vss sg13_lv_pmos"))


def test_missing_file_or_subcircuit(tmp_path):
    with pytest.raises(sizes.SchematicError, match="cannot be read"):
        read_opamp(tmp_path / "absent.spice")
    with pytest.raises(sizes.SchematicError, match="no subcircuit lpf_opamp"):
        read_opamp(CMFB)
