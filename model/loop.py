# Smira linear loop

import cmath
import math
from dataclasses import dataclass

import numpy as np

CAPACITOR_RATIO = 24.0

# I_cp x K_vco / N that the loop filter is designed for, A Hz/V
DESIGN_GAIN = 1330e-6 * 1e6

# Trim law of the pump: code k gives TRIM_UNIT x TRIM_STEP^k
TRIM_UNIT = 15e-6
TRIM_STEP = 1.097
TRIM_CODES = range(21)
ZERO_SPACING = 5.0


@dataclass
class Loop:
    icp: float
    kvco: float
    ndiv: int
    r1: float
    c1: float
    c2: float
    fref: float = 100e6
    delay: float = 0.0
    sampling: bool = True

    def __post_init__(self):
        for name in ("icp", "kvco", "ndiv", "r1", "c1", "fref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        for name in ("c2", "delay"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be zero or positive, got {value!r}")

    def total_delay(self):
        """Loop delay in seconds, half a reference period for the sampling PFD."""
        return self.delay + (0.5 / self.fref if self.sampling else 0.0)

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        total = self.c1 + self.c2
        series = self.r1 * self.c1 * self.c2 / total
        return (1 + s * self.r1 * self.c1) / (s * total * (1 + s * series))

    def open_loop(self, frequency):
        """Open-loop gain with kvco in Hz/V, so the 2 pi of pump and oscillator cancel."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        gain = self.icp * self.kvco * self.impedance(frequency) / (self.ndiv * s)
        return gain * np.exp(-s * self.total_delay())

    def closed_loop(self, frequency):
        """Phase transfer from reference to output, divided by N."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def crossover(self):
        """Frequency where the open-loop gain magnitude is 1."""
        return _solve(lambda f: abs(self.open_loop(f)) - 1.0)

    def phase_margin(self):
        """Phase margin in degrees at the crossover."""
        angle = math.degrees(cmath.phase(complex(self.open_loop(self.crossover()))))
        if angle > 0:
            angle -= 360.0
        return 180.0 + angle

    def bandwidth(self):
        """Closed-loop -3 dB frequency of the phase transfer, above any peaking."""
        return _solve(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2))


def design(kvco, icp, ndiv, fc, ratio=CAPACITOR_RATIO):
    """R1, C1 and C2 that put the crossover at fc, zero at fc/5 and pole at 5 fc."""
    for name, value in (("kvco", kvco), ("icp", icp), ("ndiv", ndiv), ("fc", fc),
                        ("ratio", ratio)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    omega = 2 * math.pi * fc
    total = ZERO_SPACING * icp * kvco / (ndiv * omega ** 2)
    c1 = total * ratio / (ratio + 1)
    c2 = total / (ratio + 1)
    r1 = ZERO_SPACING / (omega * c1)
    return r1, c1, c2


def _solve(function, low=1e3, high=1e10):
    """Highest root of function on a log grid, refined by bisection."""
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    values = np.array([function(f) for f in grid])
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if len(change) == 0:
        raise ValueError(f"no crossing between {low:g} and {high:g} Hz")
    low, high = grid[change[-1]], grid[change[-1] + 1]
    sign_low = np.sign(function(low))
    for _ in range(60):
        middle = math.sqrt(low * high)
        if np.sign(function(middle)) == sign_low:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Smira loop filter design")
    parser.add_argument("--kvco", type=float, default=800e6, help="Hz/V")
    parser.add_argument("--icp", type=float, default=49e-6)
    parser.add_argument("--ndiv", type=int, default=22)
    parser.add_argument("--fc", type=float, default=1.35e6)
    args = parser.parse_args()

    r1, c1, c2 = design(args.kvco, args.icp, args.ndiv, args.fc)
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.3f}")
    for ndiv in (20, 22, 24):
        loop = Loop(args.icp, args.kvco, ndiv, r1, c1, c2)
        print(f"N = {ndiv}: crossover {loop.crossover() / 1e6:.3f} MHz, "
              f"phase margin {loop.phase_margin():.1f} deg, bandwidth {loop.bandwidth() / 1e6:.3f} MHz")


if __name__ == "__main__":
    main()
