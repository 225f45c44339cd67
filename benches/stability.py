import sys

from lpf import measure
from lpf.bench import Corner, SimulationError, code_bits, deck, read_table, simulate

AMPS = ("a1", "b1", "a2", "b2", "a3", "b3")
BIQUADS = {1: ("a1", "b1"), 2: ("a2", "b2"), 3: ("a3", "b3")}
CODES = (0, 7)
PHASES = {"180": False, "0": True}  # probe phase on the negative side: antiphase is the differential mode


# DECKS
# One run per trim code and biquad keeps each ngspice run short. Every run holds all six probe pairs,
# so the loops that pass through the idle probes stay closed.

def probed_core():
    ports = " ".join(f"op_{amp} on_{amp} np_{amp} nn_{amp}" for amp in AMPS[:-1]) + " op_b3 on_b3"
    lines = ["xdut inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus", f"+ {ports} vdd 0 lpf_core"]
    for amp in AMPS:
        net_p, net_n = ("outp", "outn") if amp == "b3" else (f"np_{amp}", f"nn_{amp}")
        lines += [f"vpp_{amp} op_{amp} {net_p} dc 0 ac 0", f"vpn_{amp} on_{amp} {net_n} dc 0 ac 0",
                  f"ipp_{amp} 0 op_{amp} dc 0 ac 0", f"ipn_{amp} 0 on_{amp} dc 0 ac 0"]
    return "\n".join(lines)


def probe_control(code, biquad):
    amps = BIQUADS[biquad]
    saved = " ".join(f"op_{amp} on_{amp} i(vpp_{amp}) i(vpn_{amp})" for amp in amps)
    lines = ["set wr_singlescale", "set wr_vecnames", f"save {saved}",
             "alter vs1p acmag = 0", "alter vs1n acmag = 0"]
    for amp in amps:
        for phase in PHASES:
            stem = f"loop-{code}-{amp}-{phase}"
            lines += [f"alter vpp_{amp} acmag = 1", f"alter vpn_{amp} acmag = 1", f"alter vpn_{amp} acphase = {phase}",
                      "ac dec 40 1e6 30e9", f"wrdata {stem}-v.txt v(op_{amp}) v(on_{amp})",
                      f"alter vpp_{amp} acmag = 0", f"alter vpn_{amp} acmag = 0",
                      f"alter ipp_{amp} acmag = 1", f"alter ipn_{amp} acmag = 1", f"alter ipn_{amp} acphase = {phase}",
                      "ac dec 40 1e6 30e9", f"wrdata {stem}-i.txt i(vpp_{amp}) i(vpn_{amp})",
                      f"alter ipp_{amp} acmag = 0", f"alter ipn_{amp} acmag = 0"]
    return "\n".join(lines)


# MARGINS

def margins(folder):
    """(code, amp, common_mode, margin) for every probe pair, from the wrdata files of all runs."""
    found = []
    for code in CODES:
        for amp in AMPS:
            for phase, common_mode in PHASES.items():
                stem = f"loop-{code}-{amp}-{phase}"
                volts = read_table(folder / f"{stem}-v.txt", 5)
                amps = read_table(folder / f"{stem}-i.txt", 5)
                if volts.shape != amps.shape or (volts[:, 0] != amps[:, 0]).any():
                    raise SimulationError(f"{stem}: the two probe runs have different sweeps")
                t = measure.pair_return_ratio(volts[:, 1] + 1j * volts[:, 2], volts[:, 3] + 1j * volts[:, 4],
                                              amps[:, 1] + 1j * amps[:, 2], amps[:, 3] + 1j * amps[:, 4],
                                              common_mode)
                found.append((code, amp, common_mode, measure.phase_margin_deg(volts[:, 0], t)))
    return found


def report(folder, found):
    rows = [f"code {code} {amp} {'cm' if cm else 'dm'} {pm:.1f} deg" for code, amp, cm, pm in found]
    (folder / "margins.txt").write_text("\n".join(rows) + "\n")
    print(f"pm_diff_deg = {min(pm for *_, cm, pm in found if not cm):.2f}")
    print(f"pm_cm_deg = {min(pm for *_, cm, pm in found if cm):.2f}")


def main():
    corner = Corner.from_environment()
    runs = [(code, biquad) for code in CODES for biquad in BIQUADS]

    # One run at a time, because signoff already runs the corners side by side.
    for code, biquad in runs:
        text = deck(corner, f"loop gains of biquad {biquad} at code {code}", probe_control(code, biquad),
                    params=code_bits(code), dut=probed_core())
        simulate(text, f"stability_code{code}_bq{biquad}", corner.folder)
    report(corner.folder, margins(corner.folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
