import json
import sys
import time

import numpy as np

from lpf import measure, model, trim
from lpf.bench import (TAPS, TESTER_TEMP, TESTER_VDD, Corner, SimulationError, code_bits, deck, read_response,
                       read_table, simulate, tester_trim)

MODEL_CODES = (0, 7)  # in-situ gains are read at the ends of the bank and interpolated between them
BQ1_TAP = dict(zip(("s0", "s1"), TAPS["bq1"]))
DRAWS = 300
SEED = 20261222

OPAMP_NODES = {
    "a1": ("xdut.a1p", "xdut.a1n", "xdut.xcore.xbq1.xap", "xdut.xcore.xbq1.xan"),
    "b1": ("xdut.b1p", "xdut.b1n", "xdut.xcore.xbq1.xbp", "xdut.xcore.xbq1.xbn"),
    "a2": ("xdut.a2p", "xdut.a2n", "xdut.xcore.xbq2.xap", "xdut.xcore.xbq2.xan"),
    "b2": ("xdut.b2p", "xdut.b2n", "xdut.xcore.xbq2.xbp", "xdut.xcore.xbq2.xbn"),
    "a3": ("xdut.a3p", "xdut.a3n", "xdut.xcore.xbq3.xap", "xdut.xcore.xbq3.xan"),
    "b3": ("outp", "outn", "xdut.xcore.xbq3.xbp", "xdut.xcore.xbq3.xbn"),
}


# BLOCK DECK
# Every block sits on its own nodes around one bias block and a common-mode node that follows its vcm.

def block_circuit(vdd):
    lines = [
        "* BIAS",
        f"vsupply vdd 0 {vdd}",
        "biref iref 0 i={50u*(temper+273.15)/300.15}",
        "riref iref 0 1meg",
        "ciref iref 0 1p",
        "xbias iref vbn vcm vdd 0 lpf_bias",
        "rvcmload vcm 0 1meg",
        "* cm follows vcm at DC alone. Every AC source here rides on it, and the test bus and the op-amp put a",
        "* little AC on vcm, which would otherwise reach the bank's and the resistors' readings.",
        "ecm cmsense 0 vcm 0 1",
        "rcmfilter cmsense cm 1",
        "ccmfilter cm 0 1",
        "",
        "* TRIM BANK PER CODE, DRIVEN FROM ITS OUTPUT SIDE AND FROM ITS VIRTUAL-GROUND SIDE",
    ]
    for code in range(8):
        bits = code_bits(code)
        for side in ("o", "g"):
            name = f"{side}{code}"
            pins = []
            for bit in ("t0", "t1", "t2"):
                lines.append(f"r{bit}{name} {bit}{name} {'vdd' if bits[bit] else '0'} 1k")
                pins.append(f"{bit}{name}")
            lines += [f"xbank{name} out{name} vg{name} {' '.join(pins)} vdd 0 lpf_capbank",
                      f"vout{name} out{name} cm dc 0 ac {1 if side == 'o' else 0}",
                      f"vvg{name} vg{name} cm dc 0 ac {1 if side == 'g' else 0}"]
    lines += ["", "* RESISTORS AND MIM UNITS"]
    for k, length in enumerate(model.RPPD_LENGTHS_UM):
        lines += [f"xres{k} ra{k} rb{k} 0 rppd w={model.RPPD_WIDTH_UM}u l={length}u",
                  f"vra{k} ra{k} cm dc 0 ac 1", f"vrb{k} rb{k} cm dc 0"]
    for name, (width, length) in model.MIM_UNITS.items():
        lines += [f"xmim{name} ma{name} mb{name} cap_cmim w={width}u l={length}u",
                  f"vma{name} ma{name} cm dc 0 ac 1", f"vmb{name} mb{name} cm dc 0"]
    lines += ["", "* GAIN-STEP TRANSMISSION GATES, ON AND OFF, DRIVEN FROM THE DRAIN"]
    for name in model.GATES:
        gate, state = name.split("_")
        pmos, nmos = model.gate_sizes(gate)
        on = state == "on"
        lines += [f"xg{name} gd{name} {'0' if on else 'vdd'} gs{name} vdd sg13_lv_pmos {pmos}",
                  f"xg{name}_n gd{name} {'vdd' if on else '0'} gs{name} 0 sg13_lv_nmos {nmos}",
                  f"vgd{name} gd{name} cm dc 0 ac 1", f"vgs{name} gs{name} cm dc 0"]
    lines += [
        "",
        "* TEST-BUS INPUT TAP, OFF AND ON",
    ]
    for state, on in (("off", 0), ("on", 1)):
        enables = {"sel_in": on, "sel_bq1": 0, "sel_out": 0, "fol_en": on}
        pins = []
        for pin, level in enables.items():
            lines += [f"r{pin}{state} {pin}{state} {'vdd' if level else '0'} 1k",
                      f"r{pin}b{state} {pin}b{state} {'0' if level else 'vdd'} 1k"]
            pins += [f"{pin}{state}", f"{pin}b{state}"]
        lines += [f"vtap{state}p tap{state}p cm dc 0 ac 0.5", f"vtap{state}n tap{state}n cm dc 0 ac -0.5",
                  f"xtbus{state} tap{state}p tap{state}n cm cm cm cm {' '.join(pins)} vbn tbus{state} vdd 0 lpf_testbus",
                  f"cpad{state} tbus{state} 0 2p"]
    lines += [
        "",
        "* OP-AMP, OPEN LOOP INTO A BIQUAD-LIKE LOAD",
        "* The load resistors are noiseless, so the noise run reads the op-amp alone.",
        "vainp ainp cm dc 0 ac 0.5",
        "vainn ainn cm dc 0 ac -0.5",
        "xamp ainp ainn aoutp aoutn aoutp aoutn vcm vbn vdd 0 lpf_opamp",
        "raloadp aoutp cm 600 noisy=0",
        "raloadn aoutn cm 600 noisy=0",
        "caloadp aoutp cm 1p",
        "caloadn aoutn cm 1p",
    ]
    return "\n".join(lines)


def block_control():
    banks = " ".join(f"i(vvgo{k}) yvg{k}" for k in range(8))
    resistors = " ".join(f"i(vrb{k})" for k in range(len(model.RPPD_LENGTHS_UM)))
    mims = " ".join(f"i(vmb{name})" for name in model.MIM_UNITS)
    driven = "\n".join(f"let yvg{k} = -i(vvgg{k})" for k in range(8))
    gates = "\n".join(f"let yside{k} = -i(vgd{name})-i(vgs{name})" for k, name in enumerate(model.GATES))
    gate_vectors = " ".join(f"i(vgs{name}) yside{k}" for k, name in enumerate(model.GATES))
    return f"""
set wr_singlescale
set wr_vecnames
noise v(aoutp,aoutn) vainp dec 20 {model.NOISE_BAND[0]} {model.NOISE_BAND[1]}
setplot noise1
wrdata opamp_noise.txt onoise_spectrum
ac dec 10 {model.BANK_SWEEP[0]} {model.BANK_SWEEP[1]}
{driven}
wrdata bank.txt {banks}
ac lin 3 {model.PASSIVE_SWEEP[0]} {model.PASSIVE_SWEEP[1]}
wrdata passives.txt {resistors} {mims}
ac dec 10 {model.GATE_SWEEP[0]} {model.GATE_SWEEP[1]}
{gates}
wrdata gates.txt {gate_vectors}
ac dec 20 {model.NOISE_BAND[0]} {model.NOISE_BAND[1]}
let adiff = (v(aoutp)-v(aoutn))/(v(ainp)-v(ainn))
let yin = -i(vainp)/0.5
let ytapoff = -i(vtapoffp)/0.5
let ytapon = -i(vtaponp)/0.5
wrdata opamp_open.txt adiff yin ytapoff ytapon
"""


def block_deck(corner, tester):
    vdd = TESTER_VDD if tester else corner.vdd
    lines = [f"model blocks at {corner.name}{' under the tester' if tester else ''}", f".include {corner.header}"]
    if tester:
        lines += [f".temp {TESTER_TEMP}", f".param vdd={TESTER_VDD}"]
    lines += [f".include {corner.netlist}", block_circuit(vdd), ".options method=gear reltol=1e-4", ".control",
              "set num_threads=1", block_control().strip(), ".endc", ".end", ""]
    return "\n".join(lines)


# IN-SITU GAINS
# The six op-amps are read inside the filter, as in the response bench, at each code of MODEL_CODES.

def insitu_control(vdd, opamps):
    saved = " ".join(sorted({node for name in opamps for node in OPAMP_NODES[name]}))
    lines = ["set wr_singlescale", "set wr_vecnames", f"save {saved}"]
    for code in MODEL_CODES:
        bits = code_bits(code)
        lines += [f"alter vtrim{k} dc={bits[f't{k}'] * vdd}" for k in range(3)]
        lines.append(f"ac dec 20 {model.GAIN_BAND[0]} {model.GAIN_BAND[1]}")
        for name in opamps:
            op, on, ip, in_ = OPAMP_NODES[name]
            lines.append(f"let a_{name} = (v({op})-v({on}))/(v({ip})-v({in_}))")
        lines.append(f"wrdata insitu_code{code}.txt {' '.join(f'a_{name}' for name in opamps)}")
    return "\n".join(lines)


def run_insitu(corner, tester, opamps):
    vdd = TESTER_VDD if tester else corner.vdd
    stem = "tester" if tester else "corner"
    # Under the tester, BQ1's op-amps are read with BQ1's tap selected, as when the tester reads BQ1.
    params = {**code_bits(MODEL_CODES[0]), **(BQ1_TAP if tester else {})}
    text = deck(corner, f"in-situ op-amp gains at {corner.name}, {stem}", insitu_control(vdd, opamps),
                params=params, tester=tester)
    folder = corner.folder / f"insitu_{stem}"
    folder.mkdir(exist_ok=True)
    simulate(text, "insitu", folder)
    return {code: read_table(folder / f"insitu_code{code}.txt", 1 + 2 * len(opamps)) for code in MODEL_CODES}


def run_blocks(corner, tester):
    stem = "tester" if tester else "corner"
    folder = corner.folder / f"blocks_{stem}"
    folder.mkdir(exist_ok=True)
    simulate(block_deck(corner, tester), "blocks", folder)
    tables = {
        "bank": read_table(folder / "bank.txt", 1 + 2 * 16),
        "passives": read_table(folder / "passives.txt", 1 + 2 * (len(model.RPPD_LENGTHS_UM) + len(model.MIM_UNITS))),
        "opamp_noise": read_table(folder / "opamp_noise.txt", 2),
        "opamp_open": read_table(folder / "opamp_open.txt", 1 + 2 * 4),
        "gates": read_table(folder / "gates.txt", 1 + 4 * len(model.GATES)),
    }
    return tables


# PARAMETERS

def parameters(corner, tester, opamps):
    blocks = run_blocks(corner, tester)
    insitu = run_insitu(corner, tester, opamps)
    return model.parameters_from_tables(
        blocks, insitu, opamps,
        temp=TESTER_TEMP if tester else corner.temp,
        vdd=TESTER_VDD if tester else corner.vdd,
        bq1_coupling_c=model.bq1_coupling(corner.netlist.read_text()))


# TRANSISTORS

RESPONSE_CONTROL = """
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vs1p dec 50 5e6 300e6
setplot noise1
wrdata noise.txt onoise_spectrum
ac dec 100 1e6 2e9
let h = v(outp)-v(outn)
wrdata response.txt h
"""


def step_control(vdd):
    # Three points about STEP_ERROR_AT, the middle one on it, at each gain step.
    f = model.STEP_ERROR_AT
    lines = []
    for step in model.STEPS:
        for pin, level in enumerate(((step & 1) * vdd, (step >> 1) * vdd)):
            lines.append(f"alter vgain{pin} dc={level}")
        lines += [f"ac lin 3 {f / 2} {1.5 * f}", "let h = v(outp)-v(outn)", f"wrdata step{step}.txt h"]
    return "\n".join(lines)


def transistors(corner):
    result = tester_trim(corner)
    text = deck(corner, f"transistor response at {corner.name}, code {result.code}",
                RESPONSE_CONTROL + step_control(corner.vdd), params=code_bits(result.code))
    simulate(text, "response", corner.folder)
    freq, h, noise_freq, output_density, gain_at_noise = read_response(corner.folder)
    steps = [read_table(corner.folder / f"step{step}.txt", 3) for step in model.STEPS]
    step_freq = steps[0][:, 0]
    if abs(step_freq[1] / model.STEP_ERROR_AT - 1) > 1e-9 or any(s.shape != steps[0].shape for s in steps):
        raise SimulationError("the gain steps were not swept about 20 MHz alike")
    return {
        "code": result.code,
        "bq1_f0": result.f0,
        "f3db": measure.f3db(freq, np.abs(h)),
        "noise": measure.input_noise_vrms(noise_freq, output_density, gain_at_noise),
        "step_errors": measure.step_errors_db(step_freq, [np.abs(s[:, 1] + 1j * s[:, 2]) for s in steps],
                                              model.STEP_ERROR_AT),
    }


def main():
    start = time.monotonic()
    corner = Corner.from_environment()

    tester_parameters = parameters(corner, True, model.BQ1_OPAMPS)
    corner_parameters = parameters(corner, False, model.OPAMPS)
    saved = {"corner": corner.name, "tester": tester_parameters.to_json(), "corner_run": corner_parameters.to_json()}
    (corner.folder / "model_parameters.json").write_text(json.dumps(saved, indent=1))

    at_tester = model.Filter(tester_parameters)
    at_corner = model.Filter(corner_parameters)
    chosen = trim.trim(at_tester.reading, trim.TARGET_F0)
    model_f3db = at_corner.f3db(chosen.code)
    model_noise = at_corner.input_noise_vrms(chosen.code)

    rng = np.random.default_rng(SEED)
    draws = [model.draw_mismatch(rng, corner_parameters) for _ in range(DRAWS)]
    trimmed = model.trimmed_f3db(at_tester, at_corner, draws)
    sigma = model.residual_sigma_pct(trimmed)

    measured = transistors(corner)
    gbw = corner_parameters.gbw_hz(chosen.code)
    # at the transistors' code, so that both sides step the same bank
    model_steps = at_corner.step_errors_db(measured["code"], f=model.STEP_ERROR_AT)
    step_difference = [m - t for m, t in zip(model_steps, measured["step_errors"])]

    print(f"f3db_error_pct = {100 * abs(model_f3db - measured['f3db']) / measured['f3db']:.2f}")
    print(f"residual_sigma_pct = {sigma:.2f}")
    print(f"noise_error_pct = {100 * abs(model_noise - measured['noise']) / measured['noise']:.1f}")
    print(f"model_f3db_mhz = {model_f3db / 1e6:.2f}")
    print(f"model_code = {chosen.code}")
    print(f"model_bq1_f0_read_mhz = {chosen.f0 / 1e6:.2f}")
    print(f"transistor_f3db_mhz = {measured['f3db'] / 1e6:.2f}")
    print(f"transistor_code = {measured['code']}")
    print(f"transistor_bq1_f0_read_mhz = {measured['bq1_f0'] / 1e6:.2f}")
    print(f"model_noise_uvrms = {model_noise * 1e6:.1f}")
    print(f"transistor_noise_uvrms = {measured['noise'] * 1e6:.1f}")
    print(f"model_step_error_db = {measure.largest(model_steps):.3f}")
    print(f"transistor_step_error_db = {measure.largest(measured['step_errors']):.3f}")
    print(f"step_error_difference_db = {measure.largest(step_difference):.3f}")
    for step, (on_model, on_transistors) in enumerate(zip(model_steps, measured["step_errors"]), start=1):
        print(f"model_step{step}_error_db = {on_model:.3f}")
        print(f"transistor_step{step}_error_db = {on_transistors:.3f}")
    print(f"gbw_min_ghz = {min(gbw.values()) / 1e9:.3f}")
    print(f"gbw_max_ghz = {max(gbw.values()) / 1e9:.3f}")
    print(f"bench_minutes = {(time.monotonic() - start) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
