import json
import math

import numpy as np
from scipy.linalg import expm

TAPS = {0b01: "v_lo_v", 0b10: "v_hi_v", 0b11: "v_mid_v"}


class Plant:
    """Ring, calforce, filter, attenuator, pump, phase detector and dividers around ankiro_ctrl.

    step() advances one reference period from a rising reference edge, with the control pins as the logic set them
    on that edge, and returns the div_clk and meas_clk edges that the period makes. A div_clk fall may lie up to the
    divider's delay past the period's end.
    """

    def __init__(self, params, frequency_scale=1.0, gain_scale=1.0, leakage_a=None, substeps=16):
        self.params = params
        self.period = 1 / params["f_reference_hz"]
        self.prescaler = params["prescaler"]
        self.floor = params["window_floor_v"]
        self.ceiling = params["window_ceiling_v"]
        self.v_mid = params["v_mid_v"]
        self.attenuation = params["attenuation"]
        self.leakage = params["leakage_a"] if leakage_a is None else leakage_a
        self.substep = self.period / substeps
        self.divider_delay = params["divider_delay_s"]
        self.restart_error = {int(n): tuple(errors) for n, errors in params["restart_error_s"].items()}
        # The detector sees each divided edge the static offset of detector and pump early, so the loop settles with
        # the divider that much behind the reference, as the transistors do
        self.static_offset = {int(n): offset for n, offset in params.get("static_offset_s", {}).items()}
        if any(abs(offset) >= self.divider_delay for offset in self.static_offset.values()):
            raise ValueError("a static offset as long as the divider's delay cannot be carried by the plant")
        self.offset = 0.0

        # Per-band parabolas through the table, scaled about V_mid for the process and gain cases
        self.curves = []
        for band in range(16):
            table = params["curves"][str(band)]
            fit = np.polyfit(table["vf_v"], table["frequency_hz"], 2)
            at_mid = np.polyval(fit, self.v_mid)
            a, b, c = gain_scale * fit
            c += (1 - gain_scale) * at_mid
            self.curves.append((frequency_scale * a, frequency_scale * b, frequency_scale * c))

        # FILTER, ATTENUATOR AND CALFORCE AS LINEAR SYSTEMS
        # state x = (v1, vf, vc): v1 on C1 behind R, vf on C2, vc on Cp2 after the attenuator. calforce drives vf
        # alone, from its tap through its output resistance, so C1 follows through R.
        r, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
        pole = 2 * math.pi * params["pole_hz"]
        self.r = r
        self.calforce_ohm = params["calforce_output_ohm"]
        self.calforce_limit = params["calforce_current_a"]
        self.calforce_start = params["calforce_start_s"]
        free = np.array([[-1 / (r * c1), 1 / (r * c1), 0],
                         [1 / (r * c2), -1 / (r * c2), 0],
                         [0, pole / self.attenuation, -pole]])
        forced = free.copy()
        forced[1, 1] -= 1 / (self.calforce_ohm * c2)
        self.systems = {"free": (free, np.array([0, 1 / c2, 0])),
                        "forced": (forced, np.array([0, 1 / (self.calforce_ohm * c2), 0]))}
        self.propagators = {}

        self.reset()

    @classmethod
    def from_json(cls, path, **options):
        with open(path) as stream:
            return cls(json.load(stream), **options)

    def reset(self):
        """Power-up: filter discharged, ring stopped, divider held, detector cleared."""
        self.x = np.zeros(3)
        self.time = 0.0
        self.phase = 0.0            # ring cycles
        self.ring_from = None       # time from which the ring runs
        self.divider_held = True
        self.next_rise = self.next_fall = math.inf   # ring phases of the divider's next edges
        self.pending = []           # times at which divided edges reach the detector
        self.div_level = 0
        self.meas_on = False
        self.next_meas = math.inf
        self.meas_level = 0
        self.up = self.dn = False
        self.up_since = self.dn_since = None
        self.pins = None
        self.bias_from = None       # time at which bias_en rose
        self.comparisons = []       # (reference edge, divided edge) of every phase comparison
        self.releases = []          # reference edges on which the divider and detector were released

    # RING

    @property
    def vf(self):
        return float(self.x[1])

    @property
    def v1(self):
        return float(self.x[0])

    def control(self):
        """vf as the ring sees it, back through the attenuator, inside the window the pump can hold."""
        return min(max(self.attenuation * float(self.x[2]), self.floor), self.ceiling)

    def frequency(self, band, vf=None):
        v = self.control() if vf is None else vf
        a, b, c = self.curves[band]
        return (a * v + b) * v + c

    def kvco(self, band, vf):
        a, b, _ = self.curves[band]
        return 2 * a * vf + b

    def count(self, band, vf, cycles):
        """meas_clk periods in a window of reference cycles, ring held at one band and vf."""
        return self.frequency(band, vf) / self.prescaler * cycles * self.period

    # FILTER

    def propagator(self, mode, h):
        key = (mode, round(h * 1e15))
        if key not in self.propagators:
            if len(self.propagators) > 1000:
                self.propagators.clear()
            matrix, drive = self.systems[mode]
            augmented = np.zeros((4, 4))
            augmented[:3, :3] = matrix
            augmented[:3, 3] = drive
            exact = expm(augmented * h)
            self.propagators[key] = (exact[:3, :3], exact[:3, 3])
        return self.propagators[key]

    def pump_current(self):
        pins = self.pins
        if pins["pump_en"] and self.up != self.dn:
            icp = (self.params["icp_fixed_units"] + pins["icp"]) * self.params["icp_unit_a"]
            return icp if self.up else -icp
        return 0.0

    def forcing(self):
        """The tap that calforce drives, or None. It drives only once the bias has been on for its start time."""
        pins = self.pins
        tap = TAPS.get(pins["sel"])
        if tap is None or self.bias_from is None or self.time < self.bias_from + self.calforce_start - 1e-15:
            return None
        return self.params[tap]

    def advance_filter(self, h):
        pins = self.pins
        tap = self.forcing()
        if tap is not None:
            # The buffer settles vf within a few ns, so whether its tail current limits it is decided from C1
            settled = (tap - self.x[0]) / (self.r + self.calforce_ohm)
            if abs(settled) <= self.calforce_limit:
                transition, drive = self.propagator("forced", h)
                self.x = transition @ self.x + drive * tap
                return
            transition, drive = self.propagator("free", h)
            self.x = transition @ self.x + drive * math.copysign(self.calforce_limit, settled)
            return
        transition, drive = self.propagator("free", h)
        self.x = transition @ self.x + drive * (self.pump_current() - self.leakage)
        if pins["pump_en"]:
            self.x[:2] = np.clip(self.x[:2], self.floor, self.ceiling)

    # PHASE DETECTOR

    def reference_edge(self, t):
        if self.dn:
            self.comparisons.append((t, self.dn_since))
            self.dn = False
        elif not self.up:
            self.up = True
            self.up_since = t

    def divided_edge(self, t):
        """A divided edge as the detector sees it at t; the comparison takes the edge itself."""
        edge = t + self.offset
        if self.up:
            self.comparisons.append((self.up_since, edge))
            self.up = False
        elif not self.dn:
            self.dn = True
            self.dn_since = edge

    def phase_lock(self, after, limit, recent=1e-6):
        """Time from which the phase error of every comparison completed since `after` stays under `limit`, or None
        where the last one misses, and the largest error over the last `recent` seconds. Times in s."""
        errors = [(max(reference, divided), divided - reference) for reference, divided in self.comparisons
                  if reference > after]
        if len(errors) < 2:
            raise ValueError(f"{len(errors)} phase comparisons after {after:.4g} s, too few to judge lock")
        end = errors[-1][0]
        largest = max(abs(error) for time, error in errors if time > end - recent)
        missed = [k for k, (_, error) in enumerate(errors) if abs(error) >= limit]
        if not missed:
            return errors[0][0], largest
        if missed[-1] == len(errors) - 1:
            return None, largest
        return errors[missed[-1] + 1][0], largest

    # ONE REFERENCE PERIOD

    def apply(self, t0, pins):
        before = self.pins or {key: 0 for key in pins}
        self.pins = pins
        self.time = t0
        events = []
        if not pins["bias_en"]:
            self.bias_from = None
        elif self.bias_from is None:
            self.bias_from = t0
        running = pins["bias_en"] and pins["ring_en"]
        if running and self.ring_from is None:
            self.ring_from = t0 + self.params["ring_start_s"]
        elif not running:
            self.ring_from = None

        # The detector sees this edge only if clr was already low before it
        if not before["clr"]:
            self.reference_edge(t0)
        if pins["clr"]:
            self.up = self.dn = False

        n = 12 + pins["nsel"]
        self.offset = self.static_offset.get(n, 0.0)
        # The swallow counter is held at count 2 with its output high, and falls half a division before its first rise
        if pins["div_rst"] or not running:
            self.divider_held = True
            self.next_rise = self.next_fall = math.inf
            self.pending.clear()
            if not self.div_level:
                events.append((t0 + 0.1e-9, "div_clk", 1))
                self.div_level = 1
        elif self.divider_held:
            self.divider_held = False
            self.releases.append(t0)
            self.next_rise = self.phase + n + (self.release_error(n) - self.divider_delay) * self.frequency(pins["band"])
            self.next_fall = self.next_rise - n / 2

        if pins["fix4"] and running:
            if not self.meas_on:
                self.meas_on = True
                self.next_meas = (math.floor(self.phase / 2) + 1) * 2
        else:
            self.meas_on = False
            self.next_meas = math.inf
            if self.meas_level:
                events.append((t0 + 0.1e-9, "meas_clk", 0))
                self.meas_level = 0
        return events, n

    def release_error(self, n):
        """Phase error at the first divided edge after a release. It falls across its measured span as the release
        comes later in the ring's cycle, as in the restart decks."""
        least, greatest = self.restart_error[n]
        return greatest - (self.phase % 1.0) * (greatest - least)

    def step(self, t0, pins):
        """Advance from the reference edge at t0 to the next one; returns sorted (time, pin, level) events."""
        events, n = self.apply(t0, pins)
        band = pins["band"]
        end = t0 + self.period
        t = t0
        while t < end - 1e-18:
            h = min(self.substep, end - t)
            if self.pending and self.pending[0] < t + h:
                h = max(self.pending[0] - t, 0.0)
            start_phase = self.phase
            f_start = self.frequency(band)
            saved = self.x.copy()
            self.advance_filter(h)
            f_end = self.frequency(band)

            # ring phase over the part of the substep in which the ring runs
            if self.ring_from is not None and self.ring_from < t + h:
                run_from = max(t, self.ring_from)
                rate = (f_start + f_end) / 2
                end_phase = start_phase + rate * (t + h - run_from)

                # The divider's output reaches the detector its delay after the ring's edge, so the edge is queued
                if self.next_rise <= end_phase:
                    t_edge = run_from + (self.next_rise - start_phase) / rate
                    self.x = saved
                    self.advance_filter(t_edge - t)
                    self.collect(events, start_phase, self.next_rise, run_from, rate)
                    self.phase = self.next_rise
                    self.pending.append(t_edge + self.divider_delay - self.offset)
                    self.next_fall = self.next_rise + n / 2
                    self.next_rise += n
                    self.time = t = t_edge
                    continue
                self.collect(events, start_phase, end_phase, run_from, rate)
                self.phase = end_phase
            self.time = t = t + h

            # a divided edge at the detector changes the pump current, so the substep ends on it
            if self.pending and self.pending[0] <= t + 1e-18:
                edge = self.pending.pop(0)
                events.append((edge, "div_clk", 1))
                self.div_level = 1
                self.divided_edge(edge)
        events.sort()
        return events

    def collect(self, events, start_phase, end_phase, run_from, rate):
        """meas_clk toggles and div_clk falls between two ring phases."""
        while self.next_fall <= end_phase:
            events.append((run_from + (self.next_fall - start_phase) / rate + self.divider_delay, "div_clk", 0))
            self.div_level = 0
            self.next_fall = math.inf
        while self.next_meas <= end_phase:
            self.meas_level ^= 1
            events.append((run_from + (self.next_meas - start_phase) / rate, "meas_clk", self.meas_level))
            self.next_meas += self.prescaler / 2
