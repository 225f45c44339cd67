import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
TT = (".temp 27", ".param vdd=1.2")


def run_bench(tmp_path, name, stub, header=TT, kit=False):
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    if kit:
        header = (f".lib {KIT}/models/cornerMOSlv.lib mos_tt", *header)
        osdi = "".join(f"osdi {KIT}/osdi/{model}.osdi\n" for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
        (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\n" + osdi)
    (tmp_path / "stub.spice").write_text(stub)
    (tmp_path / "deck.sp").write_text("\n".join((title, *header, ".include stub.spice", body)))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figure(log, name):
    assert "Error" not in log, log[-2000:]
    values = re.findall(rf"^{name} = (\S+)$", log, re.M)
    assert len(values) == 1, log[-2000:]
    return float(values[0])


# CAPACITOR BANK

def stub_bank(cap=(50, 100, 200), ron=(400, 250, 150), slope=0.0, extra=None, rfix=None):
    """An lpf_capbank of ideal parts: a fixed 200 fF, three switched plates and fixed side loads.
    extra is the condition on t2 under which 20 fF more loads vg, 15 fF and 20 uS more load out."""
    lines = [".subckt lpf_capbank out vg t0 t1 t2 vdd vss", "cpout out vss 10f", "cpvg vg vss 30f"]
    if rfix:
        lines += [f"bfix vg fix i=v(vg,fix)/({rfix}*(1+{slope}*(v(vg)-0.669)))", "cfix fix out 200f"]
    else:
        lines.append("cfix vg out 200f")
    for bit in range(3):
        on = f"1/({ron[bit]}*(1+{slope}*(v(vg)-0.669)))"
        lines += [f"c{bit} x{bit} out {cap[bit]}f",
                  f"b{bit} x{bit} vg i=v(x{bit},vg)*(v(t{bit}) > 0.6 ? {on} : 1e-8)",
                  f"rk{bit} x{bit} vss 100meg"]
    if extra:
        lines += ["cxvg vg pvg 20f", f"bxvg pvg vss i=v(pvg)*(v(t2) {extra} 0.6 ? 1e3 : 1e-9)",
                  "cxout out pout 15f", f"bxout pout vss i=v(pout)*(v(t2) {extra} 0.6 ? 1e3 : 1e-9)",
                  f"bgout out vss i=v(out)*(v(t2) {extra} 0.6 ? 20u : 0)"]
    return "\n".join(lines + [".ends lpf_capbank"])


def test_bank_reads_capacitance_and_time_constant_per_code(tmp_path):
    log = run_bench(tmp_path, "capbank", stub_bank())
    assert figure(log, "vcm_corner") == pytest.approx(0.669)
    for code in range(8):
        assert figure(log, f"c_code{code}_ff") == pytest.approx(200 + 50 * code, rel=2e-3)
    for branch, tau in ((1, 20), (2, 25), (4, 30)):
        assert figure(log, f"ronc_branch{branch}_ps") == pytest.approx(tau, rel=1e-2)
    assert figure(log, "ronc_code7_ps") == pytest.approx((50 * 20 + 100 * 25 + 200 * 30) / 550, rel=1e-2)
    assert figure(log, "ronc_worst_ps") == pytest.approx(30, rel=1e-2)
    assert figure(log, "c_step_min_ff") == pytest.approx(50, abs=1)
    assert figure(log, "c_step_max_ff") == pytest.approx(50, abs=1)
    assert figure(log, "cvg_parasitic_ff") == pytest.approx(30, abs=0.2)
    assert figure(log, "cout_shunt_ff") == pytest.approx(10, abs=0.2)
    assert figure(log, "gout_shunt_us") == pytest.approx(0, abs=0.2)


@pytest.mark.parametrize("temp, vdd, vcm", [
    (27, 1.2, 0.669), (85, 1.08, 0.743), (-40, 1.08, 0.709), (-40, 1.32, 0.582),
])
def test_bank_sets_the_corner_common_mode(tmp_path, temp, vdd, vcm):
    log = run_bench(tmp_path, "capbank", stub_bank(), header=(f".temp {temp}", f".param vdd={vdd}"))
    assert figure(log, "vcm_corner") == pytest.approx(vcm)
    # the off plates sit halfway between vg and vss on two equal resistors
    for bit in range(3):
        assert figure(log, f"vplate{bit}_code0_v") == pytest.approx(vcm / 2, rel=1e-3)


@pytest.mark.parametrize("ron, slope, branch", [((600, 250, 100), 2.0, 1), ((400, 250, 150), -2.0, 4)])
def test_bank_takes_the_worst_branch_in_either_order(tmp_path, ron, slope, branch):
    log = run_bench(tmp_path, "capbank", stub_bank(ron=ron, slope=slope))
    # 30 ps at the corner, 10% more 50 mV above it (positive slope) or below it (negative slope)
    assert figure(log, f"ronc_branch{branch}_ps") == pytest.approx(30, rel=1e-2)
    assert figure(log, "ronc_worst_ps") == pytest.approx(30, rel=1e-2)
    assert figure(log, "ronc_worst_cm_ps") == pytest.approx(33, rel=1e-2)


def test_bank_takes_a_slow_fixed_part_as_the_worst(tmp_path):
    # the branch readings subtract code 0, so only the per-code readings see the fixed part
    log = run_bench(tmp_path, "capbank", stub_bank(slope=2.0, rfix=200))
    assert figure(log, "ronc_code0_ps") == pytest.approx(40, rel=1e-2)
    assert figure(log, "ronc_worst_ps") == pytest.approx(40, rel=1e-2)
    assert figure(log, "ronc_worst_cm_ps") == pytest.approx(44, rel=1e-2)


@pytest.mark.parametrize("bit2, low, high", [(210, 50, 60), (180, 30, 50)])
def test_bank_steps_in_either_order(tmp_path, bit2, low, high):
    log = run_bench(tmp_path, "capbank", stub_bank(cap=(50, 100, bit2), ron=(400, 250, 150)))
    assert figure(log, "c_step_min_ff") == pytest.approx(low, abs=1)
    assert figure(log, "c_step_max_ff") == pytest.approx(high, abs=1)


@pytest.mark.parametrize("extra", [">", "<"])
def test_bank_takes_the_worst_side_load_in_either_order(tmp_path, extra):
    log = run_bench(tmp_path, "capbank", stub_bank(extra=extra))
    assert figure(log, "cvg_parasitic_ff") == pytest.approx(50, abs=0.2)
    assert figure(log, "cout_shunt_ff") == pytest.approx(25, abs=0.2)
    assert figure(log, "gout_shunt_us") == pytest.approx(20, abs=0.2)


def test_bank_fails_on_a_missing_plate(tmp_path):
    stub = stub_bank().replace("x1 ", "y1 ").replace("v(x1,vg)", "v(y1,vg)")
    assert re.search(r"^Error: .*xbank\.x1", run_bench(tmp_path, "capbank", stub), re.M)


def test_bank_fails_on_a_dead_bit(tmp_path):
    log = run_bench(tmp_path, "capbank", stub_bank().replace("v(t1) > 0.6", "v(t1) > 5"))
    assert re.search(r"^Error: ", log, re.M)


# TEST BUS

TAPS = ("in", "bq1", "out")
LOAD = 450 / (450 + 50)  # selected BQ1 tap against its 50 ohm source


def response(shape, freq):
    if shape is None:
        return 1.0
    kind, pole = shape
    x = 1j * freq / pole
    return abs(1 / (1 + x)) if kind == "lp" else abs(x / (1 + x))


def stub_bus(gains=(1.0, 0.95, 0.9), shapes=(None, None, None), a3=0.0, coff=(30, 32, 20, 20, 25, 20)):
    """An lpf_testbus of ideal parts: each tap is buffered, filtered and scaled onto tbus when selected.
    The BQ1 tap takes a3 x^3 more and loads its node with 450 ohm while selected."""
    lines = [".subckt lpf_testbus inp inn bq1p bq1n outp outn sel_in sel_in_b sel_bq1 sel_bq1_b sel_out sel_out_b"
             " fol_en fol_en_b vbn tbus vdd vss", "vmid mid vss 0.65"]
    terms = []
    for tap, gain, shape in zip(TAPS, gains, shapes):
        lines.append(f"ebuf{tap} r{tap} vss {tap}p vss 1")
        if shape is None:
            lines.append(f"rf{tap} r{tap} f{tap} 1k")
        elif shape[0] == "lp":
            lines += [f"rf{tap} r{tap} f{tap} 1k", f"cf{tap} f{tap} vss {1 / (2 * np.pi * 1e3 * shape[1])}"]
        else:
            lines += [f"cf{tap} r{tap} f{tap} {1 / (2 * np.pi * 1e3 * shape[1])}", f"rf{tap} f{tap} mid 1k"]
        x = f"(v(f{tap})-0.65)"
        cubic = f" + {a3}*{x}*{x}*{x}" if tap == "bq1" else ""
        terms.append(f"(v(sel_{tap}) > 0.6 ? {gain}*({x}{cubic}) : 0)")
    lines.append("btbus tbus vss v=0.25 + " + " + ".join(terms))
    lines.append("bload bq1p vss i=(v(sel_bq1) > 0.6 ? (v(bq1p)-0.65)/450 : 0)")
    for node, cap in zip(("inp", "inn", "bq1p", "bq1n", "outp", "outn"), coff):
        lines.append(f"con{node} {node} vss {cap}f")
    lines += ["cfolinp inp pfol 100f", "bfolinp pfol vss i=v(pfol)*(v(fol_en) > 0.6 ? 1e3 : 1e-9)",
              "bidd vdd vss i=(v(fol_en) > 0.6 ? 800u : 3u)", ".ends lpf_testbus"]
    # a resistor stands in for the kit NMOS of the bench's bias reference
    lines = [".subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0", "rdiode d s 10k", ".ends"] + lines
    return "\n".join(lines)


@pytest.mark.parametrize("gains, shapes", [
    ((1.0, 0.95, 0.9), (None, None, ("lp", 500e6))),   # worst at 500 MHz
    ((0.9, 1.0, 1.0), (None, None, ("lp", 1032e6))),   # worst at 20 MHz
])
def test_bus_takes_the_worst_tap_difference_in_either_order(tmp_path, gains, shapes):
    log = run_bench(tmp_path, "testbus", stub_bus(gains, shapes))
    worst = 0
    for freq in (20e6, 500e6):
        levels = [gain * response(shape, freq) * (LOAD if tap == "bq1" else 1)
                  for tap, gain, shape in zip(TAPS, gains, shapes)]
        worst = max(worst, 20 * np.log10(max(levels) / min(levels)))
    assert figure(log, "tap_diff_db") == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("shape, a3", [(("lp", 300e6), -64), (("hp", 300e6), -64), (("lp", 300e6), 64)])
def test_bus_takes_the_worst_linearity_in_either_order(tmp_path, shape, a3):
    # a positive a3 expands, and the expansion must read as a positive compression figure
    log = run_bench(tmp_path, "testbus", stub_bus(shapes=(None, shape, None), a3=a3))
    compression, hd3 = [], []
    for freq in (20e6, 500e6):
        amplitude = 25e-3 * LOAD * response(shape, freq)
        gain = 1 + 0.75 * a3 * amplitude ** 2
        compression.append(20 * np.log10(gain))
        hd3.append(20 * np.log10(64 * amplitude ** 2 / 4 / gain))
    assert figure(log, "tbus_compression_db") == pytest.approx(min(compression), abs=0.02)
    assert figure(log, "tbus_hd3_dbc") == pytest.approx(max(hd3), abs=0.2)


@pytest.mark.parametrize("coff, imbalance", [((30, 32, 20, 20, 25, 20), 5), ((30, 38, 20, 20, 25, 20), 8)])
def test_bus_off_loading_in_either_order(tmp_path, coff, imbalance):
    log = run_bench(tmp_path, "testbus", stub_bus(coff=coff))
    for node, cap in zip(("inp", "inn", "bq1p", "bq1n", "outp", "outn"), coff):
        assert figure(log, f"coff_{node}_ff") == pytest.approx(cap, abs=0.1)
    assert figure(log, "coff_imbalance_ff") == pytest.approx(imbalance, abs=0.1)


def test_bus_off_loading_reads_an_inductive_tap_as_negative(tmp_path):
    # 100 nH in series with 1 nF on bq1p is inductive at 500 MHz: -1/(w^2 L) plus the 1 nF in series
    stub = stub_bus().replace(".ends lpf_testbus", "lbq1p bq1p lc 100n\nclbq1p lc vss 1n\n.ends lpf_testbus")
    omega = 2 * np.pi * 500e6
    reactance = omega * 100e-9 - 1 / (omega * 1e-9)
    expected = 20 - 1e15 / (omega * reactance)
    assert expected < -900
    assert figure(run_bench(tmp_path, "testbus", stub), "coff_bq1p_ff") == pytest.approx(expected, rel=1e-3)


def test_bus_off_current(tmp_path):
    assert figure(run_bench(tmp_path, "testbus", stub_bus()), "idd_off_ua") == pytest.approx(3.0, rel=1e-3)


def test_bus_fails_on_a_dead_tap(tmp_path):
    log = run_bench(tmp_path, "testbus", stub_bus(gains=(1.0, 0.95, 0)))
    assert re.search(r"^Error: ", log, re.M)


# LOADED OP-AMP

SHEET = 1e3  # ohm per square of the rppd stand-in
R = SHEET * 2.6
C2 = 1.5e-3 * 25.2e-6 ** 2
CP = 1.5e-3 * 10.95e-6 ** 2
CW = 20e-15
AMP = dict(gm=8e-3, fa=3e9, ro=20e3, co=0.2e-12, gc=10e-3, fb=3e9, offset=3e-3)

# Kit devices biased by ideal sources, for the figures read from the op-amp's own transistors
SIDE = """vside vside vss 1.2
vtail tail vss 0.3
vs1p s1p vss 0.7
vs1n s1n vss 0.7
vgin gin vss 0.65
vgtail gtail vss 0.55
xtail tail gtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinp s1p gin tail vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinn s1n gin tail vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiodep s1p s1p vside vside sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcrossp s1p s1n vside vside sg13_lv_pmos w=2u l=0.15u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xdioden s1n s1n vside vside sg13_lv_pmos w={diode_n}u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcrossn s1n s1p vside vside sg13_lv_pmos w=2u l=0.15u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u"""

# Output devices on copies of the outputs, so they see the swing without loading the stub
OUTPUT = """ecopyp copyp vss outp vss 1
ecopyn copyn vss outn vss 1
vpullp pullp vss {pull_p}
vpulln pulln vss {pull_n}
vgatep gatep pullp -0.55
vgaten gaten pulln -0.55
vgsink gsink vss 0.55
xoutp copyp gatep pullp pullp sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoutn copyn gaten pulln pulln sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinkp copyp gsink vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinkn copyn gsink vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmfb vss stub_cmfb"""

CMFB = """.subckt stub_cmfb vss
vsupply supply vss 1.2
vtail tail vss 0.3
vmid mid vss 0.7
vgate gate vss 0.55
vin in vss 0.65
xtail tail gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsense mid in tail vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref mid in tail vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfolddiode mid mid supply supply sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummydiode mid mid supply supply sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfoldmirror mid mid supply supply sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctldiode mid mid vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends stub_cmfb"""


def stub_amp(gm, fa, ro, co, gc, fb, offset, notch=None, diode_n=1, pull_p=0.85, pull_n=0.9):
    """An lpf_opamp of ideal parts: a transconductance with one pole into ro and co on each output, and a common-mode
    loop with one pole that holds the outputs at vcm plus offset. Ideal rppd, cap_cmim and lpf_bias come with it.
    A notch puts a series resonator of 200 ohm reactance on the transconductance's internal node."""
    pole_a, pole_b = (1 / (2 * np.pi * 1e3 * f) for f in (fa, fb))
    resonator = ""
    if notch:
        omega = 2 * np.pi * notch
        resonator = f"rn a na 5\nln na nb {200 / omega}\ncn nb vss {1 / (200 * omega)}"
    side = SIDE.format(diode_n=diode_n) + "\n" + OUTPUT.format(pull_p=pull_p, pull_n=pull_n)
    return f"""{CMFB}
.subckt rppd a b sub w=1u l=1u
r a b {{{SHEET}*l/w}}
.ends
.subckt cap_cmim plus minus w=1u l=1u
c plus minus {{1.5e-3*w*l}}
.ends
.subckt lpf_bias iref vbn vcm vdd vss
viref iref vss 0.7
vvbn vbn vss 0.55
vvcm vcm vss 0.6
ibias vdd vss 0.25m
.ends
.subckt lpf_opamp inp inn outp outn senp senn vcm vbn vdd vss
ga vss a inp inn 1m
ra a vss 1k
ca a vss {pole_a}
{resonator}
gdp vcmx outp a vss {gm}
gdn outn vcmx a vss {gm}
rop outp vcmx {ro}
ron outn vcmx {ro}
cop outp vss {co}
con outn vss {co}
gbp vss b senp vcmx 0.5m
gbn vss b senn vcmx 0.5m
rb b vss 1k
cb b vss {pole_b}
gcp outp vss b vss {gc}
gcn outn vss b vss {gc}
evcm vcmr vss vcm vss 1
voff vcmx vcmr {offset}
idd vdd vss 12m
{side}
.ends lpf_opamp"""


def loops(freq, gm, fa, ro, co, gc, fb, offset, notch=None):
    """Differential and common-mode return ratios and the pin gain of the stub in the bench's integrator."""
    s = 2j * np.pi * np.asarray(freq)
    y11 = 1 / ro + 2 / R + s * (co + CP + C2)
    y22 = 1 / R + s * (C2 + CW)
    det = y11 * y22 - (s * C2) ** 2
    node = 1e-3 + s / (2 * np.pi * 1e3 * fa)
    if notch:
        omega = 2 * np.pi * notch
        node = node + 1 / (5 + s * 200 / omega + omega * 200 / s)
    gms = gm * 1e-3 / node
    gcs = gc / (1 + s / (2 * np.pi * fb))
    return 2 * gms * s * C2 / det, gcs * y22 / det, (2 * gms - s * C2) / y11


def falling_crossing(loop, freq):
    below = np.nonzero((np.abs(loop[:-1]) >= 1) & (np.abs(loop[1:]) < 1))[0][-1]
    return freq[below], 180 + np.degrees(np.angle(loop[below]))


@pytest.mark.parametrize("notch", [None, 100e6])
def test_opamp_loop_figures_known_answer(tmp_path, notch):
    amp = {**AMP, "notch": notch}
    log = run_bench(tmp_path, "opamp_loaded", stub_amp(**amp), kit=True)
    freq = np.logspace(6, np.log10(20e9), 200001)
    diff, common, _ = loops(freq, **amp)
    # The differential loop also crosses 0 dB rising near 3 MHz, and with the notch it falls near 80 MHz
    # and rises again. The margin is taken at the last fall.
    ugf, margin = falling_crossing(diff, freq)
    assert figure(log, "ugf_diff_mhz") == pytest.approx(ugf / 1e6, rel=1e-2)
    assert figure(log, "pm_deg") == pytest.approx(margin, abs=0.5)
    ugf, margin = falling_crossing(common, freq)
    assert figure(log, "ugf_cm_mhz") == pytest.approx(ugf / 1e6, rel=1e-2)
    assert figure(log, "pm_cm_deg") == pytest.approx(margin, abs=0.5)
    assert figure(log, "cm_loop_gain_db") == pytest.approx(20 * np.log10(abs(common[0])), abs=0.05)
    _, _, gain = loops(np.array([1e6, 250e6]), **amp)
    assert figure(log, "dc_gain_db") == pytest.approx(20 * np.log10(abs(gain[0])), abs=0.05)
    assert figure(log, "gbw_ghz") == pytest.approx(abs(gain[1]) * 0.25, rel=1e-2)


def test_opamp_operating_point_known_answer(tmp_path):
    log = run_bench(tmp_path, "opamp_loaded", stub_amp(**AMP), kit=True)
    assert figure(log, "idd_ma") == pytest.approx(12.0, rel=1e-3)
    assert figure(log, "ibias_ma") == pytest.approx(0.25, rel=1e-3)
    assert figure(log, "vcm_v") == pytest.approx(0.6, rel=1e-3)
    # the common-mode loop holds the outputs against the network's pull towards vcm
    hold = 1 / AMP["ro"] + AMP["gc"]
    assert figure(log, "cm_error_mv") == pytest.approx(1e3 * AMP["offset"] * hold / (hold + 2 / R), rel=1e-3)
    assert figure(log, "cross_ratio") == pytest.approx(2.0, rel=1e-2)

    reference = tmp_path / "reference"
    reference.mkdir()
    (reference / ".spiceinit").write_text((tmp_path / ".spiceinit").read_text())
    (reference / "ref.sp").write_text("\n".join((
        "saturation voltages of the stand-in devices", f".lib {KIT}/models/cornerMOSlv.lib mos_tt", ".temp 27",
        SIDE.format(diode_n=1).replace("vss", "0"), ".control", "op",
        "print @n.xtail.nsg13_lv_nmos[vdss] @n.xinp.nsg13_lv_nmos[vdss]", ".endc", ".end")))
    done = subprocess.run(["ngspice", "-b", "ref.sp"], cwd=reference, capture_output=True, text=True, timeout=60)
    tail, pair = (float(v) for v in re.findall(r"\[vdss\] = (\S+)", done.stdout))
    assert 0.05 < tail < 0.3 and 0.05 < pair < 0.3
    assert figure(log, "tail_margin_mv") == pytest.approx(1e3 * (0.3 - tail), abs=0.1)
    assert figure(log, "pair_margin_mv") == pytest.approx(1e3 * (0.7 - 0.3 - pair), abs=0.1)


@pytest.mark.parametrize("weak, crossing", [("gm", "fud"), ("gc", "fuc")])
def test_opamp_fails_without_a_crossing(tmp_path, weak, crossing):
    log = run_bench(tmp_path, "opamp_loaded", stub_amp(**{**AMP, weak: 1e-6}), kit=True)
    assert re.search(rf"^Error: measure\s+{crossing}", log, re.M)


def test_opamp_fails_on_a_missing_node(tmp_path):
    stub = stub_amp(**AMP).replace("vtail tail vss", "vtail tailx vss").replace("xtail tail ", "xtail tailx ")
    stub = stub.replace("gin tail vss", "gin tailx vss")
    assert re.search(r"^Error: .*xopamp\.tail", run_bench(tmp_path, "opamp_loaded", stub, kit=True), re.M)


def reference_op(tmp_path, lines, control):
    """A kit-model run of stand-in devices on their own, for the values a bench figure is built from."""
    folder = tmp_path / "reference"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((tmp_path / ".spiceinit").read_text())
    (folder / "ref.sp").write_text("\n".join((
        "stand-in devices", f".lib {KIT}/models/cornerMOSlv.lib mos_tt", ".temp 27", lines.replace("vss", "0"),
        ".control", *control, ".endc", ".end")))
    done = subprocess.run(["ngspice", "-b", "ref.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return done.stdout


def load_factors(tmp_path, diode_n):
    params = [f"@n.x{name}.nsg13_lv_{kind}mos[{value}]" for name, kind, value in (
        ("crossp", "p", "gm"), ("diodep", "p", "gm"), ("inp", "n", "gds"), ("diodep", "p", "gds"), ("crossp", "p", "gds"),
        ("crossn", "p", "gm"), ("dioden", "p", "gm"), ("inn", "n", "gds"), ("dioden", "p", "gds"), ("crossn", "p", "gds"))]
    log = reference_op(tmp_path, SIDE.format(diode_n=diode_n), ["op", *(f"print {p}" for p in params)])
    values = [float(v) for v in re.findall(r"\] = (\S+)", log)]
    assert len(values) == 10, log[-2000:]
    p_side = values[0] / sum(values[1:5])
    n_side = values[5] / sum(values[6:10])
    return p_side, n_side


@pytest.mark.parametrize("diode_n", [0.5, 3])
def test_opamp_load_factor_takes_the_worse_side_in_either_order(tmp_path, diode_n):
    # a narrow diode on the n side makes that side the worse one, a wide one leaves the p side worse
    log = run_bench(tmp_path, "opamp_loaded", stub_amp(**AMP, diode_n=diode_n), kit=True)
    p_side, n_side = load_factors(tmp_path, diode_n)
    assert (n_side > p_side) == (diode_n < 1)
    assert figure(log, "load_factor") == pytest.approx(max(p_side, n_side), rel=1e-3)
    assert figure(log, "cross_ratio") == pytest.approx(2.0, rel=1e-2)


def pull_up_limit(tmp_path, pull):
    """The drain voltage at which the stand-in output PMOS, its source at pull, leaves saturation."""
    lines = f"vpull pull vss {pull}\nvgate gate pull -0.55\nvdrain drain vss 0\n" \
            "xout drain gate pull pull sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
    log = reference_op(tmp_path, lines, [
        "set wr_singlescale", "save @n.xout.nsg13_lv_pmos[vds] @n.xout.nsg13_lv_pmos[vdss]", "dc vdrain 0.4 0.95 0.0005",
        "let margin = @n.xout.nsg13_lv_pmos[vds] - @n.xout.nsg13_lv_pmos[vdss]", "wrdata margin.txt margin"])
    table = np.loadtxt(tmp_path / "reference" / "margin.txt")
    drain, margin = table[:, 0], table[:, 1]
    k = np.nonzero(margin < 0)[0][0]
    return drain[k - 1] + margin[k - 1] / (margin[k - 1] - margin[k]) * (drain[k] - drain[k - 1])


def run_post(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    done = subprocess.run(["python3", str(ROOT / "benches/opamp_loaded_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("pull_p, pull_n", [(0.85, 0.9), (0.9, 0.85)])
def test_opamp_swing_takes_the_first_device_out_of_saturation_in_either_order(tmp_path, pull_p, pull_n):
    # with no offset the outputs move exactly apart about the stub's vcm of 0.6 V, and the side with the
    # lower pull-up supply runs out first
    run_bench(tmp_path, "opamp_loaded", stub_amp(**{**AMP, "offset": 0}, pull_p=pull_p, pull_n=pull_n), kit=True)
    code, log = run_post(tmp_path)
    assert code == 0, log
    expected = pull_up_limit(tmp_path, min(pull_p, pull_n)) - 0.6
    assert 0.05 < expected < 0.15
    assert figure(log, "swing_mv") == pytest.approx(1e3 * expected, abs=0.5)
    limits = (tmp_path / "swing_limit.txt").read_text()
    weak = "xoutp" if pull_p < pull_n else "xoutn"
    assert limits.count(weak) == 1


def test_opamp_swing_fails_without_a_limit_or_data(tmp_path):
    # pull-ups far above the outputs keep every device saturated over the whole sweep
    run_bench(tmp_path, "opamp_loaded", stub_amp(**AMP, pull_p=1.5, pull_n=1.5), kit=True)
    code, log = run_post(tmp_path)
    assert code != 0 and "end of the sweep" in log
    (tmp_path / "swing.txt").unlink()
    code, log = run_post(tmp_path)
    assert code != 0 and "was not written" in log
