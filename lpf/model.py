import math
import re
from dataclasses import dataclass, field

import numpy as np

from lpf import measure, trim

BOLTZMANN = 1.380649e-23
TARGET_F3DB = 250e6

# BLOCK RUNS
BANK_SWEEP = (1e6, 1.3e9)  # ten points a decade
BANK_FREQUENCY = 250e6  # mismatch weights
PASSIVE_SWEEP = (1e6, 3e6)
NOISE_BAND = (1e6, 2e9)  # op-amp noise and open-loop runs
GAIN_BAND = (1e6, 1.3e9)  # in-situ gains, a little beyond the model's widest sweep
GAIN_FIT_ORDER = (4, 5)  # zeros, poles
GAIN_FIT_FALLBACKS = ((3, 4), (5, 6))  # tried in turn when a fit is unstable or misses
GAIN_FIT_TOLERANCE = 0.01  # worst relative error of a fitted gain over the band
GAIN_SCALE_HZ = 1e8
INPUT_FIT_BAND = (20e6, 600e6)  # test-bus taps
GATE_SWEEP = (10e6, 1e9)  # gain-step gates, ten points a decade
STEP_ERROR_AT = 20e6

# CIRCUIT
RPPD_WIDTH_UM = 2
RPPD_LENGTHS_UM = (1.61, 1.99, 2.04, 2.67, 2.69, 2.87, 3.22, 3.28, 4.33, 4.43, 5.01, 6.11, 6.61, 7.18, 7.65, 8.60)
BIQUADS = (  # rppd lengths in um of R1, R2, R3 and R4 of each biquad
    {"r1": 1.61, "r2": 6.61, "r3": 3.22, "r4": 6.11},  # BQ1's R1 is the gain step's 0 dB branch
    {"r1": 5.01, "r2": 3.28, "r3": 2.87, "r4": 8.60},
    {"r1": 4.33, "r2": 1.99, "r3": 4.33, "r4": 4.33},
)
MIM_UNITS = {"fixed": (20.48, 19.96), "unit": (6.71, 7.43)}  # width and length in um
UNITS_PER_BIT = (1, 2, 4)
# Each gain-step branch: its rppd length in um, then the series and the shunt transmission gates, PMOS and NMOS
# as the schematic gives them.
GAIN_STEP = (
    {"r": 1.61,
     "series": ("w=57.6u l=0.13u ng=48 as=11.3p ad=10.94p ps=78.84u pd=75.84u",
                "w=19.2u l=0.13u ng=32 as=3.828p ad=3.648p ps=33.16u pd=31.36u"),
     "shunt": ("w=28.8u l=0.13u ng=24 as=5.832p ad=5.472p ps=40.92u pd=37.92u",
               "w=9.6u l=0.13u ng=16 as=2.004p ad=1.824p ps=17.48u pd=15.68u")},
    {"r": 2.69,
     "series": ("w=36u l=0.13u ng=30 as=7.2p ad=6.84p ps=50.4u pd=47.4u",
                "w=12u l=0.13u ng=20 as=2.46p ad=2.28p ps=21.4u pd=19.6u"),
     "shunt": ("w=18u l=0.13u ng=15 as=3.6p ad=3.6p ps=25.2u pd=25.2u",
               "w=6u l=0.13u ng=10 as=1.32p ad=1.14p ps=11.6u pd=9.8u")},
    {"r": 4.43,
     "series": ("w=22.8u l=0.13u ng=19 as=4.512p ad=4.512p ps=31.52u pd=31.52u",
                "w=7.8u l=0.13u ng=13 as=1.572p ad=1.572p ps=13.64u pd=13.64u"),
     "shunt": ("w=12u l=0.13u ng=10 as=2.64p ad=2.28p ps=18.8u pd=15.8u",
               "w=3.6u l=0.13u ng=6 as=0.864p ad=0.684p ps=7.68u pd=5.88u")},
    {"r": 7.18,
     "series": ("w=14.4u l=0.13u ng=12 as=3.096p ad=2.736p ps=21.96u pd=18.96u",
                "w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u"),
     "shunt": ("w=7.2u l=0.13u ng=6 as=1.728p ad=1.368p ps=12.48u pd=9.48u",
               "w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u")},
)
BRANCH_WIRE_C = (4e-15, 3e-15, 3e-15, 2e-15)  # each inner node, as in the gain step's schematic
# Virtual-ground dummy k, on at step k alone: the rppd length in um of each side and its transmission gate.
DUMMIES = {
    1: {"r": 7.65, "gate": ("w=6u l=0.13u ng=5 as=1.32p ad=1.32p ps=9.4u pd=9.4u",
                            "w=1.8u l=0.13u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u")},
    2: {"r": 2.67, "gate": ("w=7.2u l=0.13u ng=6 as=1.728p ad=1.368p ps=12.48u pd=9.48u",
                            "w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u")},
    3: {"r": 2.04, "gate": ("w=9.6u l=0.13u ng=8 as=2.184p ad=1.824p ps=15.64u pd=12.64u",
                            "w=3u l=0.13u ng=5 as=0.66p ad=0.66p ps=5.8u pd=5.8u")},
}
GATES = (tuple(f"{device}{k}_{state}" for k in range(len(GAIN_STEP)) for device in ("series", "shunt")
               for state in ("on", "off"))
         + tuple(f"dummy{k}_{state}" for k in DUMMIES for state in ("on", "off")))
STEPS = range(len(GAIN_STEP))
OPAMPS = ("a1", "b1", "a2", "b2", "a3", "b3")
BQ1_OPAMPS = ("a1", "b1")
SOURCE_R = 200.0  # fixture, per side
PIN_C = 200e-15
WIRE_C = 5e-15  # each op-amp input, as in the biquad schematics

# MISMATCH
# rppd: smm_rsh = 1.5 %um, smm_w = smm_l = 0.01 um^1.5, from the rppd subcircuit of resistors_mod_mismatch.lib
# in the kit's ngspice models, applied as in r3_cmc (rsh by 1/sqrt(w l), w by 1/sqrt(l), l by 1/sqrt(w)).
# cap_cmim: agauss(1, 0.01) scaled by 1/sqrt(w l in um^2), from capacitors_mod_mismatch.lib.
# That rppd library draws each nsmm about a mean of 1, a shift common to every resistor, so only the spread is kept.
RPPD_SMM_RSH = 1.5e-2
RPPD_SMM_W = 0.01
RPPD_SMM_L = 0.01
CMIM_SMM = 0.01


class ModelError(ValueError):
    pass


def gate_sizes(gate):
    """PMOS and NMOS sizes of a gain-step gate, named as in GATES without its state."""
    found = re.fullmatch(r"(series|shunt|dummy)(\d)", gate)
    device, index = (found.group(1), int(found.group(2))) if found else (None, None)
    if device == "dummy" and index in DUMMIES:
        return DUMMIES[index]["gate"]
    if device in ("series", "shunt") and index in STEPS:
        return GAIN_STEP[index][device]
    raise ModelError(f"'{gate}' is not a gain-step gate")


# CHECKS

def checked_table(table, columns, name):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != columns:
        raise ModelError(f"{name}: expected {columns} columns, got shape {table.shape}")
    if table.shape[0] < 2:
        raise ModelError(f"{name}: fewer than two rows")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{name}: holds a value that is not a finite number")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise ModelError(f"{name}: frequencies must be positive and rising")
    return table


def complex_columns(table):
    return table[:, 1::2] + 1j * table[:, 2::2]


# OP-AMP GAIN

@dataclass(frozen=True)
class Gain:
    """A(s) = N(s) / D(s) in s normalised to 2 pi GAIN_SCALE_HZ, with D(0) = 1."""
    numerator: tuple  # rising powers
    denominator: tuple

    def __call__(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float) / GAIN_SCALE_HZ
        return np.polyval(self.numerator[::-1], s) / np.polyval(self.denominator[::-1], s)

    @property
    def dc_gain(self):
        return self.numerator[0]

    @property
    def poles_hz(self):
        return sorted(-np.roots(self.denominator[::-1]) * GAIN_SCALE_HZ / (2 * np.pi), key=abs)

    @property
    def zeros_hz(self):
        return sorted(-np.roots(self.numerator[::-1]) * GAIN_SCALE_HZ / (2 * np.pi), key=abs)

    @classmethod
    def from_poles(cls, dc_gain, poles_hz, zeros_hz=()):
        numerator = np.poly([-2 * np.pi * z / GAIN_SCALE_HZ for z in zeros_hz])[::-1] if zeros_hz else np.ones(1)
        denominator = np.poly([-2 * np.pi * p / GAIN_SCALE_HZ for p in poles_hz])[::-1]
        numerator = numerator / numerator[0] * dc_gain
        denominator = denominator / denominator[0]
        return cls(tuple(float(x) for x in numerator.real), tuple(float(x) for x in denominator.real))


def fit_gain(freq, gain, zeros=GAIN_FIT_ORDER[0], poles=GAIN_FIT_ORDER[1], iterations=30):
    """Least-squares rational fit with Sanathanan-Koerner reweighting, in relative error."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape or freq.size < zeros + poles + 2:
        raise ModelError(f"a gain fit needs more points than unknowns, got {freq.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise ModelError("gain table holds a value that is not a finite, non-zero number")
    s = 2j * np.pi * freq / GAIN_SCALE_HZ
    weight = 1 / np.abs(gain)
    for _ in range(iterations):
        # N(s) - G (D(s) - 1) = G, unknowns b0..bz and a1..ap
        columns = [s**k for k in range(zeros + 1)] + [-gain * s**k for k in range(1, poles + 1)]
        matrix = np.stack(columns, axis=1) * weight[:, None]
        rhs = gain * weight
        stacked = np.concatenate([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate(([1.0], solution[zeros + 1:]))
        weight = 1 / np.abs(gain * np.polyval(denominator[::-1], s))
    fitted = Gain(tuple(float(x) for x in numerator), tuple(float(x) for x in denominator))
    # A right-half-plane pole far above the band is a fitting artefact that only shapes the band's edge, and the
    # model never evaluates the gain outside the band.
    if any(p.real <= 0 and abs(p) < freq[-1] for p in fitted.poles_hz):
        raise ModelError("the gain fit has a right-half-plane pole inside its band")
    return fitted


def fit_error(fitted, freq, gain):
    return float(np.max(np.abs(fitted(freq) / gain - 1)))


def fit_gain_stable(freq, gain, orders=(GAIN_FIT_ORDER, *GAIN_FIT_FALLBACKS), tolerance=GAIN_FIT_TOLERANCE):
    """The first fit in orders with no right-half-plane pole in the band that meets the tolerance, and its
    error."""
    # A doublet that the order does not need can land in the right half-plane (B3 at code 7 at ss_cold with the
    # merged extracted views), so a neighbouring order stands in.
    misses = []
    for zeros, poles in orders:
        try:
            fitted = fit_gain(freq, gain, zeros, poles)
        except ModelError as exc:
            if "right-half-plane" not in str(exc):
                raise
            misses.append(f"{zeros}/{poles} unstable")
            continue
        error = fit_error(fitted, freq, gain)
        if error <= tolerance:
            return fitted, error
        misses.append(f"{zeros}/{poles} misses by {100 * error:.1f}%")
    raise ModelError("no gain fit holds: " + ", ".join(misses))


# PARAMETERS

@dataclass
class Parameters:
    temp: float
    vdd: float
    resistors: dict  # rppd length in um -> ohm
    mim: dict  # fixed and unit MIM -> farad
    bank_freq: np.ndarray
    bank_r: np.ndarray  # series R and C of the bank's through branch, one row a code, one column a frequency
    bank_c: np.ndarray
    bank_shunt_g: np.ndarray  # virtual-ground side to ground
    bank_shunt_c: np.ndarray
    input_freq: np.ndarray
    input_g: np.ndarray  # op-amp input admittance, one side of the differential half-circuit
    input_c: np.ndarray
    tap_g: float  # test-bus input tap, bus off
    tap_c: float
    tap_on_g: float  # the same tap selected
    tap_on_c: float
    noise_freq: np.ndarray
    noise_density: np.ndarray  # op-amp differential input noise, V/rtHz
    gains: dict  # code -> {op-amp -> Gain}
    gates: dict  # gain-step gate and state -> G and C from drain to source, G and C of each side to ground
    fit_errors: dict = field(default_factory=dict)
    bq1_coupling_c: tuple = (0.0, 0.0)  # drawn BQ1's own C from op-amp A's and B's outputs to their inputs

    def gain(self, name, code, freq):
        """In-situ gain at any code, interpolated between the codes read."""
        low, high = min(self.gains), max(self.gains)
        share = (code - low) / (high - low)
        return (1 - share) * self.gains[low][name](freq) + share * self.gains[high][name](freq)

    def opamp_input(self, freq):
        """G and C of the op-amp's input, interpolated in log frequency (its G grows with frequency)."""
        at = np.log(np.asarray(freq, dtype=float))
        table = np.log(self.input_freq)
        return np.interp(at, table, self.input_g), np.interp(at, table, self.input_c)

    def bank(self, code, freq):
        """Series R and C, shunt G and C of the bank at one code, interpolated in log frequency."""
        at = np.log(np.asarray(freq, dtype=float))
        table = np.log(self.bank_freq)
        return tuple(np.interp(at, table, values[code])
                     for values in (self.bank_r, self.bank_c, self.bank_shunt_g, self.bank_shunt_c))

    def gbw_hz(self, code):
        return {name: float(abs(self.gain(name, code, 250e6)) * 250e6) for name in self.gains[min(self.gains)]}

    def to_json(self):
        return {
            "temp": self.temp, "vdd": self.vdd,
            "resistors_ohm": {str(k): v for k, v in self.resistors.items()},
            "mim_f": self.mim,
            "bank_freq_hz": self.bank_freq.tolist(), "bank_r_ohm": self.bank_r.tolist(), "bank_c_f": self.bank_c.tolist(),
            "bank_shunt_g_s": self.bank_shunt_g.tolist(), "bank_shunt_c_f": self.bank_shunt_c.tolist(),
            "input_freq_hz": self.input_freq.tolist(), "input_g_s": self.input_g.tolist(),
            "input_c_f": self.input_c.tolist(), "tap_g_s": self.tap_g, "tap_c_f": self.tap_c,
            "tap_on_g_s": self.tap_on_g, "tap_on_c_f": self.tap_on_c,
            "noise_freq_hz": self.noise_freq.tolist(), "noise_density_v": self.noise_density.tolist(),
            "gains": {str(code): {name: {"numerator": g.numerator, "denominator": g.denominator,
                                         "dc_gain": g.dc_gain,
                                         "poles_hz": [[p.real, p.imag] for p in g.poles_hz],
                                         "zeros_hz": [[z.real, z.imag] for z in g.zeros_hz]}
                                  for name, g in gains.items()} for code, gains in self.gains.items()},
            "gates": {name: list(values) for name, values in self.gates.items()},
            "fit_errors": self.fit_errors,
            "bq1_coupling_c_f": list(self.bq1_coupling_c),
        }

    @classmethod
    def from_json(cls, data):
        try:
            gains = {int(code): {name: Gain(tuple(g["numerator"]), tuple(g["denominator"])) for name, g in named.items()}
                     for code, named in data["gains"].items()}
            parameters = cls(
                temp=float(data["temp"]), vdd=float(data["vdd"]),
                resistors={float(k): float(v) for k, v in data["resistors_ohm"].items()},
                mim={k: float(v) for k, v in data["mim_f"].items()},
                bank_freq=np.array(data["bank_freq_hz"], dtype=float),
                bank_r=np.array(data["bank_r_ohm"], dtype=float), bank_c=np.array(data["bank_c_f"], dtype=float),
                bank_shunt_g=np.array(data["bank_shunt_g_s"], dtype=float),
                bank_shunt_c=np.array(data["bank_shunt_c_f"], dtype=float),
                input_freq=np.array(data["input_freq_hz"], dtype=float),
                input_g=np.array(data["input_g_s"], dtype=float), input_c=np.array(data["input_c_f"], dtype=float),
                tap_g=float(data["tap_g_s"]), tap_c=float(data["tap_c_f"]),
                tap_on_g=float(data["tap_on_g_s"]), tap_on_c=float(data["tap_on_c_f"]),
                noise_freq=np.array(data["noise_freq_hz"], dtype=float),
                noise_density=np.array(data["noise_density_v"], dtype=float),
                gains=gains, gates={name: tuple(float(x) for x in values) for name, values in data["gates"].items()},
                fit_errors=dict(data.get("fit_errors", {})),
                bq1_coupling_c=tuple(float(c) for c in data["bq1_coupling_c_f"]))
        except (KeyError, TypeError, ValueError) as exc:
            raise ModelError(f"saved parameters are incomplete or garbled: {exc}") from exc
        parameters.check()
        return parameters

    def check(self):
        numbers = [*self.bq1_coupling_c, self.temp, self.vdd, self.tap_g, self.tap_c, self.tap_on_g, self.tap_on_c,
                   *self.resistors.values(), *self.mim.values()]
        arrays = [self.bank_r, self.bank_c, self.bank_shunt_g, self.bank_shunt_c, self.noise_density, self.bank_freq,
                  self.input_freq, self.input_g, self.input_c]
        if not all(math.isfinite(x) for x in numbers) or not all(np.all(np.isfinite(a)) for a in arrays):
            raise ModelError("a parameter is not a finite number")
        if set(self.resistors) != set(RPPD_LENGTHS_UM) or min(self.resistors.values()) <= 0:
            raise ModelError("resistor values are missing or not positive")
        if self.bank_freq.ndim != 1 or self.bank_freq.size < 2 or np.any(np.diff(self.bank_freq) <= 0):
            raise ModelError("the bank needs two or more rising frequencies")
        if any(a.shape != (8, self.bank_freq.size) for a in arrays[:4]) or np.any(self.bank_c <= 0):
            raise ModelError("the bank needs a positive C at each of the eight codes and each frequency")
        if not (self.input_freq.ndim == 1 and self.input_freq.size >= 2
                and self.input_g.shape == self.input_c.shape == self.input_freq.shape):
            raise ModelError("op-amp input admittance table is short or mismatched")
        if self.noise_freq.shape != self.noise_density.shape or self.noise_freq.size < 2:
            raise ModelError("op-amp noise table is short or mismatched")
        if set(self.gates) != set(GATES) or any(len(v) != 4 or not all(math.isfinite(x) for x in v)
                                                  for v in self.gates.values()):
            raise ModelError("the gain step's gates are missing or not finite")
        if any(self.gates[name][0] <= 0 for name in GATES if name.endswith("_on")):
            raise ModelError("a gain-step gate conducts nothing when on")
        if len(self.gains) < 2 or any(set(g) != set(next(iter(self.gains.values()))) for g in self.gains.values()):
            raise ModelError("in-situ gains need the same op-amps at two codes or more")


def resistor_value(parameters, length, multiplier=1.0):
    return parameters.resistors[length] * multiplier


def parameters_from_tables(blocks, insitu, opamps, temp, vdd, bq1_coupling_c=(0.0, 0.0)):
    """Parameters from the block runs' tables (wrdata, frequency first, then real and imaginary pairs)."""
    bank = checked_table(blocks["bank"], 1 + 2 * 16, "bank")
    passives = checked_table(blocks["passives"], 1 + 2 * (len(RPPD_LENGTHS_UM) + len(MIM_UNITS)), "passives")
    noise = checked_table(blocks["opamp_noise"], 2, "op-amp noise")
    gate_table = checked_table(blocks["gates"], 1 + 4 * len(GATES), "gain-step gates")
    opened = checked_table(blocks["opamp_open"], 9, "op-amp open loop")

    # BANK
    # The series R of the through branch falls with frequency (the off plates' keepers and the switch channel),
    # so the bank is kept as a table over frequency rather than as one R and C.
    omega = 2 * np.pi * bank[:, 0]
    values = complex_columns(bank).T  # (16, frequencies)
    through, driven = values[0::2], values[1::2]
    impedance = 1 / through
    bank_r = impedance.real
    bank_c = -1 / (omega * impedance.imag)
    shunt = driven - through
    if np.any(bank_c <= 0) or np.any(np.diff(bank_c, axis=0) <= 0):
        raise ModelError("bank C does not rise with the code at every frequency")

    # PASSIVES
    admittances = complex_columns(passives[:1])[0]
    resistors = {length: float(1 / admittances[k].real) for k, length in enumerate(RPPD_LENGTHS_UM)}
    omega_passive = 2 * np.pi * passives[0, 0]
    mim = {name: float(admittances[len(RPPD_LENGTHS_UM) + k].imag / omega_passive)
           for k, name in enumerate(MIM_UNITS)}
    if min(resistors.values()) <= 0 or min(mim.values()) <= 0:
        raise ModelError("a resistor or MIM unit reads zero or negative")

    # OP-AMP BLOCK
    freq = opened[:, 0]
    open_gain, input_y, tap_y, tap_on_y = complex_columns(opened).T
    # The noise sweep's points fall a little apart from the AC sweep's, so the gain is interpolated onto them.
    if noise[0, 0] < freq[0] * 0.99 or noise[-1, 0] > freq[-1] * 1.01:
        raise ModelError("op-amp noise run reaches beyond its open-loop run")
    noise_gain = np.exp(np.interp(np.log(noise[:, 0]), np.log(freq), np.log(np.abs(open_gain))))
    density = noise[:, 1] / noise_gain
    band = (freq >= INPUT_FIT_BAND[0]) & (freq <= INPUT_FIT_BAND[1])
    if band.sum() < 3:
        raise ModelError("op-amp input admittance has too few points in its fit band")
    tap_g, tap_c = fit_shunt(freq[band], tap_y[band])
    tap_on_g, tap_on_c = fit_shunt(freq[band], tap_on_y[band])

    # GAIN-STEP GATES
    # Each transmission gate, its PMOS and NMOS together, was driven from its drain with its source held. The
    # source's current is the through admittance and the rest of the drain's is its side's, taken as the same at
    # the source (vds = 0).
    gate_freq = gate_table[:, 0]
    gate_values = complex_columns(gate_table).T
    gates = {}
    for k, name in enumerate(GATES):
        through, side = gate_values[2 * k], gate_values[2 * k + 1]
        gates[name] = (*fit_shunt(gate_freq, through), *fit_shunt(gate_freq, side))

    # IN-SITU GAINS
    gains, errors = {}, {}
    for code, table in insitu.items():
        table = checked_table(table, 1 + 2 * len(opamps), f"in-situ gains at code {code}")
        measured = complex_columns(table)
        gains[code] = {}
        for k, name in enumerate(opamps):
            try:
                fitted, error = fit_gain_stable(table[:, 0], measured[:, k])
            except ModelError as exc:
                raise ModelError(f"gain of {name} at code {code}: {exc}") from exc
            gains[code][name] = fitted
            errors[f"{name}_code{code}"] = error

    parameters = Parameters(
        temp=float(temp), vdd=float(vdd), resistors=resistors, mim=mim,
        bank_freq=bank[:, 0], bank_r=bank_r, bank_c=bank_c, bank_shunt_g=shunt.real, bank_shunt_c=shunt.imag / omega,
        input_freq=freq, input_g=input_y.real, input_c=input_y.imag / (2 * np.pi * freq), tap_g=tap_g, tap_c=tap_c, tap_on_g=tap_on_g, tap_on_c=tap_on_c,
        noise_freq=noise[:, 0], noise_density=density, gains=gains, gates=gates, fit_errors=errors,
        bq1_coupling_c=tuple(float(c) for c in bq1_coupling_c))
    parameters.check()
    return parameters


def fit_shunt(freq, admittance):
    """G and C of a shunt admittance, by least squares over the given points."""
    omega = 2 * np.pi * freq
    return float(np.mean(admittance.real)), float(np.dot(omega, admittance.imag) / np.dot(omega, omega))


# DRAWN BIQUAD 1
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(netlist, name):
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise ModelError(f"subcircuit {name} is not in the netlist")


def bq1_coupling(netlist):
    """C of a drawn BQ1 from each op-amp's output to its own input beyond the bank's own (Cwvgout), for C1 and C2.

    A schematic BQ1 instantiates lpf_capbank, whose couplings the bank's block run already holds, so it adds none.
    An extracted one is flat: its wire C between the output and the virtual ground replaces the bank's estimate.
    """
    biquad = subcircuit(netlist, "lpf_biquad1")
    if any(line.split()[-1:] == ["lpf_capbank"] for line in biquad if line.lower().startswith("x")):
        return 0.0, 0.0
    bank_own = [spice_number(line.split()[3]) for line in subcircuit(netlist, "lpf_capbank")
                if line.split()[:1] == ["Cwvgout"]]
    if len(bank_own) != 1:
        raise ModelError("the bank's Cwvgout is missing from the netlist")
    pairs = {}
    for line in biquad:
        words = line.split()
        if line[:1] in "Cc" and len(words) >= 4:
            pairs[frozenset(words[1:3])] = pairs.get(frozenset(words[1:3]), 0.0) + spice_number(words[3])
    found = []
    for sides in ((("anp", "xan"), ("ann", "xap")), (("outp", "xbn"), ("outn", "xbp"))):
        found.append(sum(pairs.get(frozenset(side), 0.0) for side in sides) / 2 - bank_own[0])
    return tuple(found)


# MISMATCH

def rppd_sigma(length_um, width_um=RPPD_WIDTH_UM):
    """Relative sigma of one rppd."""
    area = width_um * length_um
    return math.sqrt((RPPD_SMM_RSH / math.sqrt(area)) ** 2 + (RPPD_SMM_W / math.sqrt(length_um) / width_um) ** 2
                     + (RPPD_SMM_L / math.sqrt(width_um) / length_um) ** 2)


def cmim_sigma(width_um, length_um):
    return CMIM_SMM / math.sqrt(width_um * length_um)


@dataclass(frozen=True)
class Mismatch:
    resistors: np.ndarray  # multiplier of R1..R4, one row a biquad
    capacitors: np.ndarray  # multiplier of C1 and C2 at each code, shape (3, 2, 8)


NO_MISMATCH = Mismatch(np.ones((3, 4)), np.ones((3, 2, 8)))


def draw_mismatch(rng, parameters):
    """One die: every resistor and MIM of both halves drawn apart; the differential mode sees their mean."""
    resistors = np.ones((3, 4))
    for k, biquad in enumerate(BIQUADS):
        for j, name in enumerate(("r1", "r2", "r3", "r4")):
            resistors[k, j] = 1 + rppd_sigma(biquad[name]) * rng.standard_normal(2).mean()
    fixed_sigma = cmim_sigma(*MIM_UNITS["fixed"])
    unit_sigma = cmim_sigma(*MIM_UNITS["unit"])
    units_on = np.array([[(code >> bit) & 1 for bit in range(3) for _ in range(UNITS_PER_BIT[bit])]
                         for code in range(8)])  # (8, 7)
    reference = np.array([parameters.bank(code, BANK_FREQUENCY)[1] for code in range(8)])
    capacitors = np.ones((3, 2, 8))
    for k in range(3):
        for j in range(2):
            fixed = fixed_sigma * rng.standard_normal(2)  # both halves
            units = unit_sigma * rng.standard_normal((2, 7))
            change = (parameters.mim["fixed"] * fixed[:, None] + parameters.mim["unit"] * units @ units_on.T).mean(axis=0)
            capacitors[k, j] = 1 + change / reference
    return Mismatch(resistors, capacitors)


# CASCADE
# Differential half-circuit, one node a row: the source pin, then x, a, y, b for each biquad (x and y the
# inverting inputs of op-amps A and B, a and b their outputs), then the gain step's inner nodes and the
# dummies' tails. R3 crosses the pair, so it reaches y from -a.

PIN = 0


def node(biquad, name):
    return 1 + 4 * biquad + "xayb".index(name)


def check_step(step):
    if step not in STEPS:
        raise ModelError(f"gain step {step!r} is not 0 to {len(STEPS) - 1}")


class Filter:
    def __init__(self, parameters):
        parameters.check()
        self.parameters = parameters
        self.kelvin = parameters.temp + 273.15
        # Parameters read under the tester hold BQ1's op-amps alone, which is all that the tester's readings need.
        names = set(next(iter(parameters.gains.values())))
        self.stages = 3 if names >= set(OPAMPS) else 1 if names >= set(BQ1_OPAMPS) else 0
        if not self.stages:
            raise ModelError(f"the gains of BQ1's op-amps are missing: {sorted(names)}")
        self.nodes = 1 + 4 * self.stages + len(STEPS) + len(DUMMIES)

    def inner(self, branch):
        return 1 + 4 * self.stages + branch

    def tail(self, dummy):
        return 1 + 4 * self.stages + len(STEPS) + dummy - 1

    # NETWORK

    def _gain_step(self, step, mismatch):
        """BQ1's input network: every branch's rppd from the pin, its series gate to x and its shunt gate, and the
        dummies from x."""
        p = self.parameters
        x = node(0, "x")
        elements = []
        for k, branch in enumerate(GAIN_STEP):
            inner = self.inner(k)
            on, off = ("on", "off") if k == step else ("off", "on")
            multiplier = mismatch.resistors[0, 0] if k == 0 else 1.0  # the draws hold the 0 dB branch alone
            g, c, side_g, side_c = p.gates[f"series{k}_{on}"]
            elements += [(PIN, inner, conductance(resistor_value(p, branch["r"], multiplier)), True),
                         (inner, x, shunt(g, c), True), (inner, None, shunt(side_g, side_c), True),
                         (x, None, shunt(side_g, side_c), True)]
            # The shunt joins the branch's two inner nodes, so it reaches the half-circuit's ground at twice
            # its through admittance.
            g, c, side_g, side_c = p.gates[f"shunt{k}_{off}"]
            elements += [(inner, None, shunt(2 * g + side_g, 2 * c + side_c + BRANCH_WIRE_C[k]), True)]

        # A dummy's gate joins its two tails as a shunt does. An off dummy leaves x its rppd into the gate's C.
        for k, dummy in DUMMIES.items():
            g, c, side_g, side_c = p.gates[f"dummy{k}_{'on' if k == step else 'off'}"]
            tail = self.tail(k)
            elements += [(x, tail, conductance(resistor_value(p, dummy["r"])), True),
                         (tail, None, shunt(2 * g + side_g, 2 * c + side_c), True)]
        return elements

    def _elements(self, code, mismatch, input_tap=False, step=0):
        """(node i, node j or None, admittance function of freq, noisy) for every passive."""
        check_step(step)
        p = self.parameters
        tap = shunt(p.tap_on_g, p.tap_on_c + PIN_C) if input_tap else shunt(p.tap_g, p.tap_c + PIN_C)
        elements = [(PIN, None, conductance(SOURCE_R), False), (PIN, None, tap, False)]
        elements += self._gain_step(step, mismatch)
        for k, biquad in enumerate(BIQUADS[:self.stages]):
            x, a, y, b = (node(k, n) for n in "xayb")
            r = [resistor_value(p, biquad[n], mismatch.resistors[k, j]) for j, n in enumerate(("r1", "r2", "r3", "r4"))]
            if k:
                elements.append((node(k - 1, "b"), x, conductance(r[0]), True))
            elements += [(a, x, conductance(r[1]), True), (y, -a, conductance(r[2]), True),
                         (b, x, conductance(r[3]), True)]
            for cap, (out, vg) in enumerate(((a, x), (b, y))):
                elements.append((out, vg, bank_through(p, code, mismatch.capacitors[k, cap, code]), True))
                elements.append((vg, None, bank_shunt(p, code), False))
            for vg in (x, y):
                elements.append((vg, None, opamp_input(p), False))
            if k == 0:
                elements += [(a, x, shunt(0, p.bq1_coupling_c[0]), False), (b, y, shunt(0, p.bq1_coupling_c[1]), False)]
        return elements

    def _solve(self, freq, code, mismatch, rhs_of, input_tap=False, step=0):
        """Node voltages for each right-hand side, shape (freq, nodes, sides)."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        matrix = np.zeros((freq.size, self.nodes, self.nodes), dtype=complex)
        for i, j, admittance, _ in self._elements(code, mismatch, input_tap, step):
            y = admittance(freq)
            matrix[:, i, i] += y
            if j is not None:
                sign = -1 if j < 0 else 1
                matrix[:, abs(j), abs(j)] += y
                matrix[:, i, abs(j)] -= sign * y
                matrix[:, abs(j), i] -= sign * y
        gains = {}
        for k in range(self.stages):
            for amp, (inverting, out) in (("a", ("x", "a")), ("b", ("y", "b"))):
                gain = self.parameters.gain(f"{amp}{k + 1}", code, freq)
                row = node(k, out)
                matrix[:, row, :] = 0
                matrix[:, row, row] = 1
                matrix[:, row, node(k, inverting)] = gain
                gains[row] = gain
        rhs = rhs_of(freq, gains)
        return np.linalg.solve(matrix, rhs)

    def voltages(self, freq, code, mismatch=NO_MISMATCH, input_tap=False, step=0):
        """Half-circuit node voltages for a unit source behind the fixture's source resistor."""
        def rhs_of(freq, gains):
            rhs = np.zeros((freq.size, self.nodes, 1), dtype=complex)
            rhs[:, PIN, 0] = 1 / SOURCE_R
            return rhs
        return self._solve(freq, code, mismatch, rhs_of, input_tap, step)[:, :, 0]

    def transfer(self, freq, code, mismatch=NO_MISMATCH, step=0):
        if self.stages != 3:
            raise ModelError("the cascade's response needs the gains of all six op-amps")
        return self.voltages(freq, code, mismatch, step=step)[:, node(2, "b")]

    # FIGURES

    def sweep(self):
        return np.geomspace(5e6, 1e9, 400)

    def f3db(self, code, mismatch=NO_MISMATCH, step=0):
        freq = self.sweep()
        return measure.f3db(freq, np.abs(self.transfer(freq, code, mismatch, step)))

    def step_errors_db(self, code, mismatch=NO_MISMATCH, f=20e6, step_db=-4.0):
        freq = np.array([f / 2, f, 1.5 * f])
        steps = [np.abs(self.transfer(freq, code, mismatch, step)) for step in STEPS]
        return measure.step_errors_db(freq, steps, f, step_db)

    def figures(self, code, mismatch=NO_MISMATCH):
        freq = self.sweep()
        magnitude = np.abs(self.transfer(freq, code, mismatch))
        return {"f3db": measure.f3db(freq, magnitude), "rejection_db": measure.rejection_db(freq, magnitude),
                "ripple_db": measure.ripple_db(freq, magnitude), "noise_vrms": self.input_noise_vrms(code, mismatch)}

    def reading(self, code, mismatch=NO_MISMATCH):
        """The tester's readings: the filter input with its tap selected and BQ1's output with the input tap off,
        at F_LO and F_HI. The test path beyond the taps is taken as flat."""
        freq = np.array([trim.F_LO, trim.F_HI])
        pin = np.abs(self.voltages(freq, code, mismatch, input_tap=True)[:, PIN])
        bq1 = np.abs(self.voltages(freq, code, mismatch)[:, node(0, "b")])
        return trim.Readings(input_lo=float(pin[0]), input_hi=float(pin[1]),
                             bq1_lo=float(bq1[0]), bq1_hi=float(bq1[1]))

    # NOISE

    def output_noise(self, freq, code, mismatch=NO_MISMATCH, step=0):
        """Differential output noise density, V/rtHz: every noisy passive and gate and every op-amp."""
        noisy = [(i, j, admittance) for i, j, admittance, is_noisy in self._elements(code, mismatch, step=step)
                 if is_noisy]
        output = node(2, "b")

        def rhs_of(freq, gains):
            rhs = np.zeros((freq.size, self.nodes, len(noisy) + len(gains)), dtype=complex)
            for n, (i, j, _) in enumerate(noisy):
                rhs[:, i, n] += 1
                if j is not None:
                    rhs[:, abs(j), n] -= 1 if j > 0 else -1
            for n, (row, gain) in enumerate(gains.items()):
                rhs[:, row, len(noisy) + n] = gain  # a differential unit at the op-amp's input
            return rhs

        response = self._solve(freq, code, mismatch, rhs_of, step=step)[:, output, :]
        kt4 = 4 * BOLTZMANN * self.kelvin
        power = np.zeros(freq.size)
        for n, (_, _, admittance) in enumerate(noisy):
            # both halves of the pair, each 4kT Re(Y), each reaching the differential output by the half-circuit's Z
            power += 2 * kt4 * np.maximum(admittance(freq).real, 0) * np.abs(response[:, n]) ** 2
        density = self.opamp_density(freq)
        power += np.sum(np.abs(response[:, len(noisy):]) ** 2, axis=1) * density ** 2
        return np.sqrt(power)

    def opamp_density(self, freq):
        p = self.parameters
        return np.exp(np.interp(np.log(freq), np.log(p.noise_freq), np.log(p.noise_density)))

    def input_noise_vrms(self, code, mismatch=NO_MISMATCH, lo=10e6, hi=250e6, step=0):
        freq = np.geomspace(5e6, 300e6, 200)
        return measure.input_noise_vrms(freq, self.output_noise(freq, code, mismatch, step),
                                        np.abs(self.transfer(freq, code, mismatch, step)), lo, hi)


def conductance(r):
    return lambda f: 1 / r + 0 * f


def bank_through(parameters, code, scale):
    def admittance(f):
        r, c, _, _ = parameters.bank(code, f)
        return 1 / (r + 1 / (2j * np.pi * f * c * scale))
    return admittance


def opamp_input(parameters):
    def admittance(f):
        g, c = parameters.opamp_input(f)
        return g + 2j * np.pi * f * (c + WIRE_C)
    return admittance


def bank_shunt(parameters, code):
    def admittance(f):
        _, _, g, c = parameters.bank(code, f)
        return g + 2j * np.pi * f * c
    return admittance


def shunt(g, c):
    return lambda f: g + 2j * np.pi * f * c


# TRIM OVER MISMATCH

def trimmed_f3db(at_tester, at_corner, draws):
    """f-3dB at the corner of each draw, after the tester's trim of the same draw at 27 C and 1.2 V."""
    found = []
    for mismatch in draws:
        result = trim.trim(lambda code: at_tester.reading(code, mismatch), trim.TARGET_F0)
        found.append(at_corner.f3db(result.code, mismatch))
    return np.array(found)


def residual_sigma_pct(f3db_values, target=TARGET_F3DB):
    """Standard deviation of the f-3dB error after trim, in percent of the target."""
    values = np.asarray(f3db_values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModelError("the residual needs two or more positive f-3dB values")
    return float(np.std(100 * (values / target - 1), ddof=1))
