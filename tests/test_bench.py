from pathlib import Path

import pytest

from lpf import bench
from lpf.bench import SimulationError

LOG = """Doing analysis at TEMP = 27.000000
input_lo = 1.2500e-01
input_hi = 0.0625
Warning: redefinition of .subckt lpf_tgate, ignored
"""


def test_figures_known_answer():
    assert bench.figures(LOG, ("input_lo", "input_hi")) == {"input_lo": 0.125, "input_hi": 0.0625}


@pytest.mark.parametrize("log", [
    "input_lo = \n",
    "input_lo = nan\n",
    "input_lo = 1.0\ninput_lo = 2.0\n",
    "input_hi = 1.0\n",
    "input_lo = 1.0V\n",
])
def test_figures_reject_missing_garbled_or_repeated_values(log):
    with pytest.raises(SimulationError):
        bench.figures(log, ("input_lo",))


def table(tmp_path, text):
    path = Path(tmp_path) / "table.txt"
    path.write_text(text)
    return path


def test_read_table_known_answer(tmp_path):
    path = table(tmp_path, " frequency h h\n 1e6 1.0 -0.5\n 2e6 0.5 0.25\n")
    assert bench.read_table(path, 3).tolist() == [[1e6, 1.0, -0.5], [2e6, 0.5, 0.25]]


@pytest.mark.parametrize("text", [
    " frequency h h\n 1e6 1.0\n 2e6 0.5 0.25\n",
    " frequency h h\n 1e6 1.0 x\n 2e6 0.5 0.25\n",
    " frequency h h\n 1e6 1.0 0.5\n",
    "",
])
def test_read_table_rejects_garbled_or_short_files(tmp_path, text):
    with pytest.raises(SimulationError):
        bench.read_table(table(tmp_path, text), 3)


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        bench.read_table(Path(tmp_path) / "none.txt", 3)


@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0)), (1, (1, 0, 0)), (4, (0, 0, 1)), (6, (0, 1, 1))])
def test_code_bits_put_the_lsb_on_t0(code, bits):
    assert tuple(bench.code_bits(code).values()) == bits


@pytest.mark.parametrize("code", [-1, 8, 2.5, "4"])
def test_code_bits_reject_codes_outside_the_bank(code):
    with pytest.raises(SimulationError):
        bench.code_bits(code)


def test_tester_deck_overrides_temperature_and_supply_after_the_corner(tmp_path):
    corner = bench.Corner("ss_hot", Path("header.spice"), Path("cells.spice"), Path(tmp_path), 1.08, 85)
    text = bench.deck(corner, "title", "op", tester=True).splitlines()
    header = text.index(".include header.spice")
    assert text[header + 1:header + 3] == [".temp 27", ".param vdd=1.2"]
    assert text.index(".include cells.spice") > header + 2
    plain = bench.deck(corner, "title", "op").splitlines()
    assert ".temp 27" not in plain


def test_tester_control_reads_both_taps_at_both_frequencies():
    control = bench.tester_control()
    for name in ("input_lo", "input_hi", "bq1_lo", "bq1_hi"):
        assert f'echo "{name} = $&reading"' in control
    assert control.index("dc=1.2") < control.index("input_lo")
    lines = control.splitlines()
    assert lines[2] == "ac lin 3 20000000.0 500000000.0"
    assert lines[3] == "let readings = mag(v(tbus))"
    assert lines[4] == "let reading = readings[0]" and lines[8] == "let reading = readings[2]"
    assert lines[12:14] == ["alter vtsel0 dc=0.0", "alter vtsel1 dc=1.2"]


def write_response(folder, noise_rows):
    (folder / "response.txt").write_text(
        " frequency h h\n 1e6 -2.0 0.0\n 1e7 -1.0 0.0\n 1e8 0.0 -0.5\n")
    (folder / "noise.txt").write_text(" frequency onoise_spectrum\n" + noise_rows)


def test_read_response_known_answer(tmp_path):
    write_response(tmp_path, " 1e6 4e-9\n 1e7 3e-9\n")
    freq, h, noise_freq, density, gain = bench.read_response(tmp_path)
    assert h[2] == pytest.approx(-0.5j)
    assert list(noise_freq) == [1e6, 1e7]
    assert list(density) == pytest.approx([4e-9, 3e-9])
    assert list(gain) == pytest.approx([2.0, 1.0])


def test_read_response_rejects_garbled_or_missing_noise(tmp_path):
    write_response(tmp_path, " 1e6 4e-9 7\n 1e7 3e-9\n")
    with pytest.raises(SimulationError):
        bench.read_response(tmp_path)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(SimulationError):
        bench.read_response(tmp_path)


# TESTER READING

def reading_log(hi_hz=500e6, drop=None):
    values = {"input_lo": 0.232, "input_hi": 0.1815, "bq1_lo": 0.340, "bq1_hi": 0.0792}
    lines = []
    for name, value in values.items():
        if name != drop:
            lines.append(f"{name} = {value}")
        lines.append(f"{name}_hz = {hi_hz if name.endswith('hi') else 20e6:.6e}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def corner(tmp_path):
    return bench.Corner("tt", Path("header.spice"), Path("cells.spice"), Path(tmp_path), 1.2, 27)


def test_tester_reading_takes_each_tap_and_band(corner, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda text, name, folder: reading_log())
    readings = bench.tester_reading(corner, 4)
    assert readings.bq1_hi == pytest.approx(0.0792) and readings.input_hi == pytest.approx(0.1815)
    assert readings.bq1_lo == pytest.approx(0.340) and readings.input_lo == pytest.approx(0.232)


@pytest.mark.parametrize("log", [reading_log(hi_hz=260e6), reading_log(drop="bq1_hi")])
def test_tester_reading_at_the_wrong_frequency_or_missing_fails(corner, monkeypatch, log):
    monkeypatch.setattr(bench, "simulate", lambda text, name, folder: log)
    with pytest.raises(bench.SimulationError):
        bench.tester_reading(corner, 4)


# GAIN-STEP GATES
FLAT_BQ1 = """
.subckt lpf_biquad1 inp inn aop aon anp ann bop bon outp outn t0 t1 t2 g0 g1 g2 g3 g0b g1b g2b g3b vcm vbn vdd vss
xgain_xs0p xan g0b xgain_i0p vdd sg13_lv_pmos w=72u l=0.13u ng=60
xgain_xh0 xgain_i0p g0 xgain_i0n vdd sg13_lv_pmos w=96u l=0.13u ng=80
xgain_xh0_n xgain_i0p g0b xgain_i0n vss sg13_lv_nmos w=12u l=0.13u ng=20
xopa_xinp xopa_s1p xap xopa_tail vss sg13_lv_nmos w=217.6u l=0.3u ng=68
.ends lpf_biquad1
"""

SCHEMATIC_BQ1 = """
.subckt lpf_gainstep inp inn vgp vgn g0 g1 g2 g3 g0b g1b g2b g3b vdd vss
xr0p inp i0p vss rppd w=2u l=1.84u
xs0p vgp g0b i0p vdd sg13_lv_pmos w=72u l=0.13u ng=60
+ as=14.04p ad=13.68p
xh3 i3p g3 i3n vdd sg13_lv_pmos w=24u l=0.13u ng=20
.ends lpf_gainstep
.subckt lpf_biquad1 inp inn aop aon anp ann bop bon outp outn t0 t1 t2 g0 g1 g2 g3 g0b g1b g2b g3b vcm vbn vdd vss
xgain inp inn xan xap g0 g1 g2 g3 g0b g1b g2b g3b vdd vss lpf_gainstep
.ends lpf_biquad1
"""


def test_gain_gates_of_a_flat_biquad():
    gates = bench.gain_gates(FLAT_BQ1)
    assert gates == [
        ("xgain_xs0p", "xdut.xcore.xbq1.xan", "xdut.xcore.gsel_b0", "xdut.xcore.xbq1.xgain_i0p", "vdd", "sg13_lv_pmos"),
        ("xgain_xh0", "xdut.xcore.xbq1.xgain_i0p", "xdut.xcore.gsel0", "xdut.xcore.xbq1.xgain_i0n", "vdd",
         "sg13_lv_pmos"),
        ("xgain_xh0_n", "xdut.xcore.xbq1.xgain_i0p", "xdut.xcore.gsel_b0", "xdut.xcore.xbq1.xgain_i0n", "0",
         "sg13_lv_nmos"),
    ]


def test_gain_gates_of_the_schematic_follow_the_ports():
    gates = bench.gain_gates(SCHEMATIC_BQ1)
    assert gates == [
        ("xgain.xs0p", "xdut.xcore.xbq1.xan", "xdut.xcore.gsel_b0", "xdut.xcore.xbq1.xgain.i0p", "vdd",
         "sg13_lv_pmos"),
        ("xgain.xh3", "xdut.xcore.xbq1.xgain.i3p", "xdut.xcore.gsel3", "xdut.xcore.xbq1.xgain.i3n", "vdd",
         "sg13_lv_pmos"),
    ]


@pytest.mark.parametrize("text, message", [
    ("", "no lpf_biquad1"),
    (FLAT_BQ1.replace("xgain_", "xother_"), "no gain-step MOS"),
    (FLAT_BQ1.replace(".ends lpf_biquad1", ""), "no .ends"),
    (FLAT_BQ1.replace("xan g0b", "aop g0b"), "port aop"),
    (SCHEMATIC_BQ1.replace("g3b vdd vss lpf_gainstep", "g3b vdd lpf_gainstep"), "13 nets"),
])
def test_gain_gates_of_a_wrong_netlist_fail(text, message):
    with pytest.raises(bench.SimulationError, match=message):
        bench.gain_gates(text)
