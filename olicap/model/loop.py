"""The SAR conversion with real capacitances: a split DAC on each side, merged capacitor
switching, a comparator with offset and noise, and kT/C noise on the sampled input."""

import dataclasses
import json
import math
import pathlib

import numpy as np

VREFP, VREFN, VCM = 1.4, 0.4, 0.9
BITS = 10
CODES = 1 << BITS

# switched capacitors in the order they move, one after each of the first nine decisions
MSB_WEIGHTS = (32, 16, 8, 4, 2, 1)
LSB_WEIGHTS = (4, 2, 1)
KEYS = ("msb", "lsb", "split", "lsb_parasitic", "top_parasitic")


class WeightsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Side:
    """One side's DAC, every capacitance in the same unit."""
    msb: tuple
    lsb: tuple
    split: float
    lsb_parasitic: float = 0.0
    top_parasitic: float = 0.0

    def __post_init__(self):
        if len(self.msb) != len(MSB_WEIGHTS) or len(self.lsb) != len(LSB_WEIGHTS):
            raise WeightsError(f"a side needs {len(MSB_WEIGHTS)} MSB and {len(LSB_WEIGHTS)} LSB capacitances, "
                               f"not {len(self.msb)} and {len(self.lsb)}")
        for name, value in (*(("msb", value) for value in self.msb), *(("lsb", value) for value in self.lsb),
                            ("split", self.split)):
            if not value > 0 or not math.isfinite(value):
                raise WeightsError(f"{name} capacitance {value} is not positive")
        for name in ("lsb_parasitic", "top_parasitic"):
            value = getattr(self, name)
            if not value >= 0 or not math.isfinite(value):
                raise WeightsError(f"{name} {value} is negative or not a number")

    def gains(self):
        """Change of the MSB top plate for one volt on each switched capacitor's bottom plate,
        from the charge on the two floating top plates (MSB top X, LSB top Y)."""
        msb, lsb = np.array(self.msb, float), np.array(self.lsb, float)
        nodes = np.array([[msb.sum() + self.top_parasitic + self.split, -self.split],
                          [-self.split, lsb.sum() + self.lsb_parasitic + self.split]])
        drives = np.zeros((2, len(msb) + len(lsb)))
        drives[0, :len(msb)] = msb
        drives[1, len(msb):] = lsb
        return np.linalg.solve(nodes, drives)[0]


def ideal_side(unit=1.0):
    return Side(tuple(weight * unit for weight in MSB_WEIGHTS), tuple(weight * unit for weight in LSB_WEIGHTS), unit)


@dataclasses.dataclass(frozen=True)
class Converter:
    p: Side
    n: Side
    offset: float = 0.0                 # comparator offset, V at its input
    comparator_noise: float = 0.0       # V rms for each decision
    ktc_noise: float = 0.0              # V rms of the sampled differential input

    def steps(self):
        """Differential residue step of each switched capacitor, for a move to VREFN on P and VREFP on N."""
        return (VCM - VREFN) * self.p.gains() + (VREFP - VCM) * self.n.gains()

    def steps_up(self):
        """The same for the opposite move, VREFP on P and VREFN on N."""
        return (VREFP - VCM) * self.p.gains() + (VCM - VREFN) * self.n.gains()

    def convert(self, vin, rng=None):
        """Codes of the differential inputs vin (V). Noise needs a numpy Generator."""
        vin = np.asarray(vin, float)
        noisy = self.comparator_noise > 0 or self.ktc_noise > 0
        if noisy and rng is None:
            raise ValueError("noise needs a seeded random generator")
        residue = vin + (self.ktc_noise * rng.standard_normal(vin.shape) if self.ktc_noise > 0 else 0.0)
        down, up = self.steps(), self.steps_up()
        code = np.zeros(vin.shape, dtype=np.int64)
        for bit in range(BITS):
            sensed = residue - self.offset
            if self.comparator_noise > 0:
                sensed = sensed + self.comparator_noise * rng.standard_normal(vin.shape)
            decision = sensed > 0
            code = (code << 1) | decision
            if bit < len(down):
                residue = np.where(decision, residue - down[bit], residue + up[bit])
        return code

    def span(self):
        """Largest input magnitude that any code can need, with some room."""
        return 1.5 * (float(self.steps().sum() + self.steps_up().sum()) / 2 + abs(self.offset))


def ideal(**options):
    return Converter(ideal_side(), ideal_side(), **options)


def _side(table, name):
    if not isinstance(table, dict):
        raise WeightsError(f"side {name!r} is not a table")
    missing, extra = set(KEYS) - set(table), set(table) - set(KEYS)
    if missing or extra:
        raise WeightsError(f"side {name!r}: missing {sorted(missing)}, unknown {sorted(extra)}")
    for key in ("msb", "lsb"):
        if not isinstance(table[key], list):
            raise WeightsError(f"side {name!r}: {key} is not a list")
    values = [*table["msb"], *table["lsb"], *(table[key] for key in KEYS[2:])]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
        raise WeightsError(f"side {name!r}: every capacitance must be a number")
    try:
        return Side(tuple(float(value) for value in table["msb"]), tuple(float(value) for value in table["lsb"]),
                    float(table["split"]), float(table["lsb_parasitic"]), float(table["top_parasitic"]))
    except WeightsError as error:
        raise WeightsError(f"side {name!r}: {error}") from None


def load_weights(path):
    """The two sides of a weights file: {"p": {...}, "n": {...}}, each with msb (six), lsb (three),
    split, lsb_parasitic and top_parasitic, all in one unit."""
    path = pathlib.Path(path)
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise WeightsError(f"{path}: can't be read ({error.strerror or error})") from None
    except ValueError as error:
        raise WeightsError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict) or set(table) != {"p", "n"}:
        raise WeightsError(f"{path}: needs exactly the keys 'p' and 'n'")
    try:
        return _side(table["p"], "p"), _side(table["n"], "n")
    except WeightsError as error:
        raise WeightsError(f"{path}: {error}") from None
