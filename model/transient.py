import math

import numpy as np
from scipy import optimize


class Filter:
    """Filter, Cp2 pole and divided phase, solved exactly between detector events in the filter's modes.

    The states are v1 on C1 behind R, vf on C2 and vp after the Cp2 pole, as offsets from the locked point, and the
    divided phase in cycles against the reference, which moves at Kvco x vp / N. With a lag (s), a fourth state
    follows vp through that first-order lag, as the ring's frequency follows vc, and moves the phase in its place."""

    def __init__(self, loop, lag=None):
        if lag is None:
            lag = loop.lag
        if lag < 0:
            raise ValueError(f"the ring's lag is {lag} s, not zero or more")
        rc1 = loop.r * loop.c1
        rc2 = loop.r * loop.c2
        pole = 2 * math.pi * loop.f_pole2
        rows = [[-1 / rc1, 1 / rc1, 0],
                [1 / rc2, -1 / rc2, 0],
                [0, pole, -pole]]
        if lag > 0:
            # A lag equal to the Cp2 pole's time constant makes a repeated mode, which the modal solution cannot
            # hold, so it is moved by a part in 10^4
            if abs(lag * pole - 1) < 1e-6:
                lag *= 1 + 1e-4
            rows = [row + [0] for row in rows] + [[0, 0, 1 / lag, -1 / lag]]
        matrix = np.array(rows)
        self.size = len(rows)
        self.rates, self.shapes = np.linalg.eig(matrix)
        self.inverse = np.linalg.inv(self.shapes)
        self.drive = self.inverse @ np.eye(self.size)[1] / loop.c2
        self.phase_gain = loop.kvco / loop.n * self.shapes[-1]

    def modes(self, voltages):
        return self.inverse @ np.asarray(voltages, dtype=complex)

    def advance(self, modes, phase, current, step):
        """Modes and divided phase a step later with the pump current held."""
        z = self.rates * step
        small = np.abs(z) < 1e-6
        safe = np.where(small, 1.0, z)
        first = step * np.where(small, 1 + z / 2 + z * z / 6, np.expm1(safe) / safe)
        second = step * step * np.where(small, 0.5 + z / 6 + z * z / 24, (np.expm1(safe) - safe) / (safe * safe))
        moved = np.exp(z) * modes + first * self.drive * current
        integral = first * modes + second * self.drive * current
        return moved, phase + float((self.phase_gain @ integral).real)


class Detector:
    """Tri-state phase detector: an edge sets its flip-flop unless it is already set or being cleared, and once both
    are set the pair is cleared a reset pulse later, with both pump currents on meanwhile. A pump current is a
    number or a function of time, for a pump whose current grows after its enable."""

    def __init__(self, up, down, reset_pulse):
        self.up_current = up if callable(up) else lambda time: up
        self.down_current = down if callable(down) else lambda time: down
        self.reset_pulse = reset_pulse
        self.up = self.down = False
        self.clear_at = math.inf

    def current(self, time=0.0):
        """Net current into vf from the time given on; a current that moves with time is held at its value there,
        since it moves over tens of reference cycles and the detector's state changes every cycle."""
        return (self.up_current(time) if self.up else 0.0) - (self.down_current(time) if self.down else 0.0)

    def edge(self, which, time):
        if self.clear_at < math.inf:
            return
        setattr(self, which, True)
        if self.up and self.down:
            self.clear_at = time + self.reset_pulse

    def clear(self):
        self.up = self.down = False
        self.clear_at = math.inf


def phase_error_trajectory(loop, phase_error, frequency_error, duration, up=None, down=None, reset_pulse=0.0,
                           lag=None, delay=None, offset=0.0):
    """Phase error of the fitted loop after a start with the divider phase_error (s) late and the output
    frequency_error (a fraction, positive fast) off, the filter's capacitors all holding the voltage of that error.

    lag (s) is the ring's first-order lag from vc to its frequency and delay (s) the time from the ring's edge to the
    divided edge that it makes, the loop's own where not given. up and down are the pump's currents, the loop's Icp
    where not given, each a number or a function of the time of this run. The reference edge at t = 0 is the first
    one that the cleared detector sees. Returns the times of the divided edges and, for each, its time less that of the
    nearest reference edge (positive where the divider lags), as the loop bench measures the transistor loop.
    offset (s) is the static offset of detector and pump, the divider's lag at which their charge nets zero: the
    detector sees each reference edge that much late, so the loop settles with the divider that much behind."""
    if delay is None:
        delay = loop.delay
    if delay < 0:
        raise ValueError(f"the divider's delay is {delay} s, not zero or more")
    period = 1 / loop.f_reference
    network = Filter(loop, lag)
    start = frequency_error * loop.n * loop.f_reference / loop.kvco
    drift = loop.kvco * start / loop.n
    # the ring's edge that makes the first divided edge comes the divider's delay ahead of it
    crossing = phase_error - delay
    if abs(offset) >= period / 4:
        raise ValueError(f"the static offset is {offset} s, not within a quarter of the reference period")
    time = min(0.0, crossing, offset) - period / 4
    modes = network.modes([start] * network.size)
    phase = -crossing / period + drift * time
    detector = Detector(loop.icp if up is None else up, loop.icp if down is None else down, reset_pulse)

    reference = 0
    crossed = 0
    pending = []
    times, errors = [], []
    while time < duration:
        current = detector.current(time)
        horizon = min(reference * period + offset, detector.clear_at, pending[0] if pending else math.inf, duration)
        ahead, ahead_phase = network.advance(modes, phase, current, horizon - time)
        if horizon / period + ahead_phase >= crossed:
            def short(step):
                return (time + step) / period + network.advance(modes, phase, current, step)[1] - crossed
            step = optimize.brentq(short, 0.0, horizon - time, xtol=1e-16, rtol=4 * np.finfo(float).eps)
            modes, phase = network.advance(modes, phase, current, step)
            time += step
            pending.append(time + delay)
            crossed += 1
            continue
        modes, phase, time = ahead, ahead_phase, horizon
        if pending and time >= pending[0]:
            edge = pending.pop(0)
            times.append(edge)
            errors.append(edge - round(edge / period) * period)
            detector.edge("down", edge)
        if time >= detector.clear_at:
            detector.clear()
        if time >= reference * period + offset:
            detector.edge("up", time)
            reference += 1
    return np.array(times), np.array(errors)


def settling_time(times, errors, threshold):
    """Time of the first divided edge from which every later phase error stays under the threshold."""
    if len(times) != len(errors) or not len(times):
        raise ValueError("settling needs a phase error for every edge")
    outside = np.nonzero(np.abs(errors) >= threshold)[0]
    if not outside.size:
        return 0.0
    if outside[-1] == len(errors) - 1:
        raise ValueError(f"the phase error is {abs(errors[-1]) * 1e12:.1f} ps at the end of the run, "
                         f"not under {threshold * 1e12:.0f} ps")
    return float(times[outside[-1] + 1])


def relock_time(loop, phase_error, frequency_error, threshold, up=None, down=None, reset_pulse=0.0,
                duration=4e-6, longest=32e-6, offset=0.0):
    """Settling of the absolute phase error under the threshold, from a run at least twice as long as the settling it
    shows."""
    while True:
        times, errors = phase_error_trajectory(loop, phase_error, frequency_error, duration, up, down, reset_pulse,
                                               offset=offset)
        try:
            settled = settling_time(times, errors, threshold)
        except ValueError:
            settled = math.inf
        if settled <= duration / 2:
            return settled
        if duration >= longest:
            raise ValueError(f"the phase error does not stay under {threshold * 1e12:.0f} ps within "
                             f"{longest * 1e6:.0f} us")
        duration *= 2
