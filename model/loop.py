"""Phase-domain loop of the Ankiro PLL: filter, open and closed loop, bandwidth and phase margin."""

import dataclasses
import math

import numpy as np
from scipy import optimize

F_REFERENCE = 50e6


@dataclasses.dataclass
class Loop:
    kvco: float            # Hz/V seen from vf, at the output frequency N * f_ref
    icp: float             # A
    n: int
    r: float = 20e3        # Ohm
    c1: float = 32e-12     # F
    c2: float = 0.9e-12    # F
    f_pole2: float = 25e6  # Hz, Cp2 with the divider resistance at vc
    f_reference: float = F_REFERENCE
    lag: float = 0.0       # s, first-order lag from vc to the ring's frequency
    delay: float = 0.0     # s, from a ring edge to the divided edge that it makes

    def __post_init__(self):
        if self.lag < 0 or self.delay < 0:
            raise ValueError(f"the ring's lag {self.lag} s and the divider's delay {self.delay} s must not be negative")

    def filter_impedance(self, s):
        c_total = self.c1 + self.c2
        series = self.r * self.c1 * self.c2 / c_total
        return (1 + s * self.r * self.c1) / (s * c_total * (1 + s * series))

    def open_loop(self, f):
        """Loop gain from reference phase around to itself, with the half-period sampling delay, the ring's lag and
        the divider's delay."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        pump = self.icp / (2 * np.pi)
        oscillator = 2 * np.pi * self.kvco / (s * (1 + s * self.lag))
        pole2 = 1 / (1 + s / (2 * np.pi * self.f_pole2))
        sampling = np.exp(-s / (2 * self.f_reference))
        divider = np.exp(-s * self.delay)
        return pump * self.filter_impedance(s) * pole2 * oscillator * sampling * divider / self.n

    def closed_loop(self, f):
        """Output phase over N against reference phase."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def crossover(self):
        return optimize.brentq(lambda f: abs(self.open_loop(f)) - 1, 1e3, 0.4 * self.f_reference)

    def phase_margin(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover())))

    def bandwidth(self):
        """-3 dB frequency of the closed loop, searched above its peak."""
        if self.phase_margin() <= 0:
            raise ValueError("the loop is unstable, so it has no bandwidth")
        grid = np.logspace(4, math.log10(0.45 * self.f_reference), 2000)
        magnitude = np.abs(self.closed_loop(grid))
        start = int(np.argmax(magnitude))
        below = np.nonzero(magnitude[start:] < 1 / math.sqrt(2))[0]
        if not below.size:
            raise ValueError("the closed loop stays above -3 dB up to the Nyquist frequency")
        upper = grid[start + below[0]]
        lower = grid[start + below[0] - 1]
        return optimize.brentq(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2), lower, upper)

    def peaking_db(self):
        grid = np.logspace(4, math.log10(0.45 * self.f_reference), 2000)
        return 20 * math.log10(np.max(np.abs(self.closed_loop(grid))))

    def scaled(self, factor):
        """The same loop with its gain moved by a factor (trim error, drift)."""
        return dataclasses.replace(self, icp=self.icp * factor)


def pump_current_for(loop, bandwidth):
    """Pump current that puts the closed-loop bandwidth at the given frequency."""
    return optimize.brentq(lambda icp: dataclasses.replace(loop, icp=icp).bandwidth() - bandwidth, 2e-6, 500e-6)
