import json
import math
import os
import pathlib
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from model.plant import Plant

ROOT = pathlib.Path(__file__).resolve().parents[2]
PLANT = pathlib.Path(os.environ.get("LOGIC_PLANT", ROOT / "tests" / "cases" / "plant_tt.json"))
FIGURES = os.environ.get("LOGIC_FIGURES")
PERIOD_NS = 20
PINS = ("bias_en", "ring_en", "pump_en", "clr", "div_rst", "fix4", "sel", "band", "icp", "nsel")
RESET_PINS = {"bias_en": 0, "ring_en": 0, "pump_en": 0, "clr": 1, "div_rst": 1, "fix4": 0, "sel": 0, "band": 0,
              "icp": 0, "nsel": 4}

# REGISTER MAP
CONTROL, N_REGISTER, BAND_OVERRIDE, ICP_OVERRIDE, STATUS, BAND, ICP, BAND_COUNT = range(8)
LOW_COUNT, LOW_COUNT_HIGH, HIGH_COUNT, HIGH_COUNT_HIGH, STATE = range(8, 13)
START, STANDBY, OVERRIDE_BAND, OVERRIDE_ICP = 1, 2, 4, 8
LOCK, LOST, NO_BAND, CAL_FAIL, BAD_N, BUSY, IN_STANDBY = (1 << bit for bit in range(7))
STATE_SEARCH_COUNT, STATE_CLOSED, STATE_NO_BAND = 3, 10, 13

PARAMS = json.loads(PLANT.read_text())
SEARCH_CYCLES = 32
BIAS_CYCLES = 50
SEARCH_SETTLE_CYCLES = 60
RELEASE_OFFSET_V = 0.010        # C1 against vf when the loop closes (review row L3)
PHASE_LOCK_S = 50e-12           # phase error that counts as locked
PHASE_WATCH_US = 2.0            # phase error watched after the lock flag


def record(name, value):
    """Figures for the bench script, one 'name = value' line each."""
    cocotb.log.info("figure %s: %.3f", name, value)
    if FIGURES:
        with open(FIGURES, "a") as stream:
            stream.write(f"{name} = {value:.3f}\n")


def now_ns():
    return get_sim_time("ns")


class Bench:
    """ankiro_ctrl with the plant closing its loops: the plant reads the pins on every rising reference edge and
    drives meas_clk and div_clk until the next one."""

    def __init__(self, dut, div_delay_ns=0.0, **plant_options):
        self.dut = dut
        self.plant = Plant(PARAMS, **plant_options)
        self.div_delay_ns = div_delay_ns
        self.jitter_ns = 0.0
        self.random = random.Random(1)
        self.changes = []
        self.filter = []            # (ns, vf, v1) at every rising reference edge
        self.pins = None
        self.tasks = []
        self.released = None

    async def begin(self):
        dut = self.dut
        await Timer(1, unit="ns")
        dut.reset_n.value = 0
        dut.meas_clk.value = 0
        dut.div_clk.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        self.clock = Clock(dut.ref_clk, PERIOD_NS, unit="ns")
        self.clock.start(start_high=False)
        await ClockCycles(dut.ref_clk, 3)
        self.tasks.append(cocotb.start_soon(self.run_plant()))
        await FallingEdge(dut.ref_clk)
        dut.reset_n.value = 1
        self.released = now_ns()

    async def end(self):
        for task in self.tasks:
            task.cancel()
        self.clock.stop()
        await Timer(2 * PERIOD_NS, unit="ns")

    def read_pins(self):
        return {name: int(getattr(self.dut, name).value) for name in PINS}

    async def run_plant(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            start = get_sim_time("fs")
            pins = self.read_pins()
            if self.pins is not None:
                for name in PINS:
                    if pins[name] != self.pins[name]:
                        self.changes.append((start * 1e-6, name, self.pins[name], pins[name]))
            self.pins = pins
            self.filter.append((start * 1e-6, self.plant.vf, self.plant.v1))
            events = self.plant.step(start * 1e-15, pins)
            present = start
            for time, name, level in events:
                when = max(round(time * 1e15), present + 1)
                if name == "div_clk":
                    cocotb.start_soon(self.delayed_edge(when - start, level))
                    continue
                await Timer(when - present, unit="fs")
                present = when
                dut.meas_clk.value = level

    async def delayed_edge(self, offset_fs, level):
        delay = self.div_delay_ns + self.random.gauss(0, self.jitter_ns) if self.jitter_ns else self.div_delay_ns
        await Timer(max(offset_fs + round(delay * 1e6), 1), unit="fs")
        self.dut.div_clk.value = level

    # REGISTER PORT

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_address.value = address
        await ReadOnly()
        return int(dut.reg_read_data.value)

    async def wait_status(self, mask, timeout_us, every=5, clear=False):
        """Time in ns at which a status bit is seen set (or clear), or None after the time-out."""
        deadline = now_ns() + timeout_us * 1e3
        while now_ns() < deadline:
            await ClockCycles(self.dut.ref_clk, every)
            status = await self.read(STATUS)
            if bool(status & mask) != clear:
                return now_ns()
        return None

    async def wait_state(self, state, timeout_us):
        deadline = now_ns() + timeout_us * 1e3
        while now_ns() < deadline:
            await ClockCycles(self.dut.ref_clk, 5)
            if await self.read(STATE) == state:
                return now_ns()
        return None

    async def count(self, low, high):
        return await self.read(low) + 256 * await self.read(high)

    async def cold_start(self, n):
        """The sequence runs from reset by itself. N is written in the bias wait, where it does not restart it.
        Returns the time at which reset was released."""
        if n != 16:
            await self.write(N_REGISTER, n)
        return self.released

    # PLANT VIEW

    def nearest_bands(self, n):
        """Bands whose count at V_mid is within two counts of the best, since each count the logic takes is
        quantised to one."""
        target = 8 * n
        errors = {band: abs(self.plant.count(band, PARAMS["v_mid_v"], SEARCH_CYCLES) - target) for band in range(16)}
        best = min(errors.values())
        return {band for band, error in errors.items() if error <= best + 2.0}

    def expected_code(self, band, n):
        cycles = PARAMS["kvco_window_cycles"]
        delta = self.plant.count(band, PARAMS["v_hi_v"], cycles) - self.plant.count(band, PARAMS["v_lo_v"], cycles)
        return round(PARAMS["trim_gain"] * n / delta) - 8

    def output_frequency(self):
        return self.plant.frequency(self.pins["band"])

    def first_rise(self, name, after_ns=0.0):
        for time, pin, old, new in self.changes:
            if pin == name and time >= after_ns and new > old:
                return time
        return None

    def first_fall(self, name, after_ns=0.0):
        for time, pin, old, new in self.changes:
            if pin == name and time >= after_ns and new < old:
                return time
        return None

    def filter_at(self, time_ns):
        """vf and v1 on the reference edge at time_ns, as the pins set on that edge found them."""
        for time, vf, v1 in self.filter:
            if abs(time - time_ns) < 1e-3:
                return vf, v1
        raise AssertionError(f"no reference edge at {time_ns} ns")

    def search_tolerance_v(self):
        """Half a count of the first search trial (band 8 over 32 cycles), in volts of vf at V_mid."""
        window = SEARCH_CYCLES * PERIOD_NS * 1e-9
        return 0.5 / (self.plant.kvco(8, PARAMS["v_mid_v"]) / PARAMS["prescaler"] * window)

    def search_start(self, after_ns=0.0):
        """vf less V_mid on the edge that sets the first search trial, band 8."""
        for time, pin, old, new in self.changes:
            if pin == "band" and time >= after_ns and new == 8:
                vf, _ = self.filter_at(time)
                return time, vf - PARAMS["v_mid_v"]
        return None, None


async def check_lock(bench, n, started, label):
    """Common checks of a loop that should lock: lock time, band, code, frequency and control voltage."""
    locked = await bench.wait_status(LOCK, timeout_us=40)
    assert locked is not None, f"{label}: no lock within 40 us"
    lock_us = (locked - started) / 1e3
    band = await bench.read(BAND)
    icp = await bench.read(ICP)
    expected_bands = bench.nearest_bands(n)
    expected_code = bench.expected_code(band, n)
    frequency = bench.output_frequency()
    vf = bench.plant.vf
    # A binary bank makes the upper steps larger than the mean, so the bound is half the kept band's own step to a
    # neighbour at V_mid, in volts through the band's local gain
    v_mid = PARAMS["v_mid_v"]
    steps = [abs(bench.plant.frequency(other, v_mid) - bench.plant.frequency(band, v_mid))
             for other in (band - 1, band + 1) if 0 <= other <= 15]
    half_step = max(steps) / bench.plant.kvco(band, v_mid) / 2
    cocotb.log.info("%s: lock after %.2f us in band %d (expected %s), icp %d (expected %d), %.3f MHz, vf %.4f V",
                    label, lock_us, band, sorted(expected_bands), icp, expected_code, frequency / 1e6, vf)
    assert band in expected_bands, f"{label}: band {band}, the nearest count at V_mid is in {sorted(expected_bands)}"
    assert abs(icp - expected_code) <= 2, f"{label}: icp {icp} against {expected_code} from the plant's gain"
    assert abs(frequency / (n * PARAMS["f_reference_hz"]) - 1) < 100e-6, f"{label}: {frequency / 1e6:.3f} MHz"
    assert abs(vf - PARAMS["v_mid_v"]) <= half_step + 0.02, \
        f"{label}: vf {vf:.4f} V is more than half a band step from V_mid"
    return lock_us


# CASES

async def cold_lock(dut, n):
    """From the release of reset with no start write; at N = 12 the write of N falls in the bias wait."""
    bench = Bench(dut)
    await bench.begin()
    started = await bench.cold_start(n)
    flag_us = await check_lock(bench, n, started, f"N = {n}")

    # Lock ends where the flag is set and the phase error has stayed under 50 ps from then on
    await Timer(PHASE_WATCH_US, unit="us")
    phase_s, last_s = bench.plant.phase_lock(bench.first_fall("clr") * 1e-9, PHASE_LOCK_S)
    last_ps = last_s * 1e12
    assert phase_s is not None, f"N = {n}: phase error still {last_ps:.1f} ps {PHASE_WATCH_US} us after the lock flag"
    phase_ns = phase_s * 1e9
    lock_us = max(flag_us, (phase_ns - started) / 1e3)
    cocotb.log.info("N = %d: lock flag %.2f us, phase error under %.0f ps from %.2f us, %.1f ps at most over the last "
                    "1 us", n, flag_us, PHASE_LOCK_S * 1e12, (phase_ns - started) / 1e3, last_ps)

    # The sequence starts on its own, with calforce forcing V_mid from the first bias edge, and runs once
    bias_on = bench.first_rise("bias_en")
    assert bias_on is not None and bias_on - started < 3 * PERIOD_NS, "the sequence did not start after reset"
    assert bench.first_rise("sel") == bias_on, "V_mid not forced from the first bias edge"
    assert bench.first_fall("bias_en", after_ns=bias_on) is None and bench.first_fall("ring_en") is None, \
        "the sequence restarted"

    # L5: the ring is enabled only after the bias has been on for 1 us
    ring_on = bench.first_rise("ring_en")
    assert ring_on is not None
    assert ring_on - bias_on >= 1000 - 1e-3, f"ring_en {ring_on - bias_on:.0f} ns after bias_en"

    # The first search count starts only once vf has settled at V_mid from 0 V
    searched, error = bench.search_start()
    assert searched is not None, "no search trial of band 8"
    assert searched - bias_on >= (BIAS_CYCLES + SEARCH_SETTLE_CYCLES) * PERIOD_NS, \
        f"first trial {searched - bias_on:.0f} ns after bias_en"
    tolerance = bench.search_tolerance_v()
    cocotb.log.info("N = %d: vf %.2f mV from V_mid at the first trial (half a count is %.2f mV)", n, error * 1e3,
                    tolerance * 1e3)
    assert abs(error) <= tolerance, f"vf {error * 1e3:.2f} mV from V_mid at the first search trial"

    # Loop closure: clr and div_rst released and pump_en raised on one edge, calforce released, C1 settled (L3)
    release = bench.first_fall("clr")
    assert release == bench.first_fall("div_rst") == bench.first_rise("pump_en"), "loop closed over several edges"
    assert bench.pins["sel"] == 0 and bench.pins["fix4"] == 0
    vf, v1 = bench.filter_at(release)
    cocotb.log.info("N = %d: C1 %.2f mV from vf at loop closure", n, (v1 - vf) * 1e3)
    assert abs(v1 - vf) <= RELEASE_OFFSET_V, f"C1 {(v1 - vf) * 1e3:.2f} mV from vf at loop closure"
    record(f"lock_time_n{n}_us", lock_us)
    record(f"lock_flag_n{n}_us", flag_us)
    record(f"phase_lock_n{n}_us", (phase_ns - started) / 1e3)
    record(f"phase_error_end_n{n}_ps", last_ps)
    record(f"search_start_error_n{n}_mv", error * 1e3)
    record(f"closure_c1_offset_n{n}_mv", (v1 - vf) * 1e3)


@cocotb.test()
async def cold_lock_n12(dut):
    await cold_lock(dut, 12)


@cocotb.test()
async def cold_lock_n16(dut):
    await cold_lock(dut, 16)


# The model bench takes cold lock at every N and asks for these cases in its environment. The logic bench keeps its
# own list of cases, which holds N = 12 and 16 alone.
if os.environ.get("LOGIC_COLD_LOCK_EVERY_N"):
    @cocotb.test()
    async def cold_lock_n13(dut):
        await cold_lock(dut, 13)

    @cocotb.test()
    async def cold_lock_n14(dut):
        await cold_lock(dut, 14)

    @cocotb.test()
    async def cold_lock_n15(dut):
        await cold_lock(dut, 15)


@cocotb.test()
async def nearer_neighbour(dut):
    """The target sits one count below band 11, so the binary search ends on band 10 and must move up."""
    probe = Plant(PARAMS)
    scale = (8 * 16 + 1) / probe.count(11, PARAMS["v_mid_v"], SEARCH_CYCLES)
    bench = Bench(dut, frequency_scale=scale)
    assert bench.nearest_bands(16) == {11}
    await bench.begin()
    started = await bench.cold_start(16)
    await check_lock(bench, 16, started, "band edge")
    assert await bench.read(BAND) == 11


@cocotb.test()
async def no_band(dut):
    """Every band is slow: band 15 at V_mid is 18 % below 800 MHz."""
    bench = Bench(dut, frequency_scale=0.6)
    await bench.begin()
    await bench.cold_start(16)
    assert await bench.wait_status(NO_BAND, timeout_us=10) is not None, "no_band not set"
    await ClockCycles(dut.ref_clk, 100)
    status = await bench.read(STATUS)
    assert status & NO_BAND and not status & LOCK
    assert await bench.read(BAND) == 15
    assert await bench.read(STATE) == STATE_NO_BAND
    pins = bench.pins
    assert pins["pump_en"] == 0 and pins["clr"] == 1 and pins["div_rst"] == 1 and pins["sel"] == 0, \
        f"loop not left open: {pins}"
    assert bench.first_rise("pump_en") is None


@cocotb.test()
async def count_difference_15(dut):
    """At N = 12 the kept band's gain is scaled to a count difference of 15, so the trim sets a code at the top of
    the DAC's range. Each count is set to a fraction of 0.95, but the logic may still read 14 to 16, because vf is
    still short of each tap while it counts, so the code must follow the counts read: 63 with a quotient of exactly
    71 for 14, 58 for 15 and 54 for 16, cal_fail clear in each."""
    probe = Plant(PARAMS)
    band = min(range(16), key=lambda other: abs(probe.frequency(other, PARAMS["v_mid_v"]) - 600e6))
    cycles = PARAMS["kvco_window_cycles"]
    middle, low, high = (probe.count(band, PARAMS[tap], cycles) for tap in ("v_mid_v", "v_lo_v", "v_hi_v"))

    # Scaled about V_mid, the low count is scale x middle less a fixed share of the 15 counts
    below = 15 * (middle - low) / (high - low)
    target = round(600e6 / probe.frequency(band, PARAMS["v_mid_v"]) * middle - below - 0.95) + 0.95
    scale = (target + below) / middle
    bench = Bench(dut, frequency_scale=scale, gain_scale=15 / ((high - low) * scale))
    assert bench.nearest_bands(12) == {band}
    counts = [bench.plant.count(band, PARAMS[tap], cycles) for tap in ("v_lo_v", "v_hi_v")]
    assert abs(counts[1] - counts[0] - 15) < 1e-6 and all(abs(count % 1 - 0.95) < 1e-6 for count in counts), counts
    await bench.begin()
    started = await bench.cold_start(12)
    locked = await bench.wait_status(LOCK, timeout_us=40)
    assert locked is not None, "no lock within 40 us"
    status = await bench.read(STATUS)
    icp = await bench.read(ICP)
    read = await bench.count(HIGH_COUNT, HIGH_COUNT_HIGH) - await bench.count(LOW_COUNT, LOW_COUNT_HIGH)
    frequency = bench.output_frequency()
    cocotb.log.info("count difference %d read (%.2f in the plant), icp %d, status %#x, lock after %.2f us at %.3f MHz",
                    read, counts[1] - counts[0], icp, status, (locked - started) / 1e3, frequency / 1e6)
    assert read in (14, 15, 16), f"count difference {read} read against 15.0 in the plant"
    assert await bench.read(BAND) == band
    quotient = (PARAMS["trim_gain"] * 12 + read // 2) // read
    assert quotient <= 71 and icp == quotient - 8, f"icp {icp} from a quotient of {quotient}"
    assert not status & CAL_FAIL, f"cal_fail with the code inside its range: status {status:#x}"
    assert abs(frequency / 600e6 - 1) < 100e-6, f"{frequency / 1e6:.3f} MHz"
    record("count_difference_15_read", read)
    record("count_difference_15_icp", icp)


@cocotb.test()
async def calibration_fails(dut):
    """A tenth of the gain asks for more current than the DAC has, six times the gain for less than none."""
    for gain, code in ((0.15, 63), (6.0, 0)):
        bench = Bench(dut, gain_scale=gain)
        await bench.begin()
        await bench.cold_start(16)
        done = await bench.wait_state(STATE_CLOSED, timeout_us=30)
        assert done is not None, f"gain x{gain}: calibration did not finish"
        status = await bench.read(STATUS)
        icp = await bench.read(ICP)
        low = await bench.count(LOW_COUNT, LOW_COUNT_HIGH)
        high = await bench.count(HIGH_COUNT, HIGH_COUNT_HIGH)
        cocotb.log.info("gain x%.2f: counts %d and %d, icp %d, status %#x", gain, low, high, icp, status)
        assert status & CAL_FAIL, f"gain x{gain}: cal_fail not set"
        assert icp == code, f"gain x{gain}: icp {icp}, expected saturation at {code}"
        await bench.end()


@cocotb.test()
async def lost_after_n_write(dut):
    """Band 9 held by the override tops out at 797 MHz; N goes from 15 to 16 and the loop rails."""
    probe = Plant(PARAMS)
    scale = 797e6 / probe.frequency(9, PARAMS["window_ceiling_v"])
    bench = Bench(dut, frequency_scale=scale)
    await bench.begin()
    await bench.write(BAND_OVERRIDE, 9)
    await bench.write(N_REGISTER, 15)
    await bench.write(CONTROL, START | OVERRIDE_BAND)
    assert await bench.wait_status(LOCK, timeout_us=40) is not None, "no lock at N = 15 in band 9"

    # The new N restarts calibration with the band still held, then the override is dropped for later searches
    written = now_ns()
    await bench.write(N_REGISTER, 16)
    await ClockCycles(dut.ref_clk, 100)
    await bench.write(CONTROL, 0)
    assert await bench.read(BAND) == 9
    railed = await bench.wait_status(LOCK, timeout_us=30)
    assert railed is not None, "the railed loop never showed lock, so loss of lock cannot be seen"
    vf = bench.plant.vf
    frequency = bench.output_frequency()
    lost = await bench.wait_status(LOST, timeout_us=40, every=2)
    assert lost is not None, "lost not set on the railed loop"
    cocotb.log.info("lock shown %.2f us after the write of N with vf %.4f V at %.3f MHz, lost after %.2f us",
                    (railed - written) / 1e3, vf, frequency / 1e6, (lost - written) / 1e3)
    assert vf >= PARAMS["window_ceiling_v"] - 0.01 and frequency < 799.5e6, "the loop did not rail"

    # The search runs again and finds a band that holds 800 MHz
    searched = bench.first_rise("fix4", after_ns=lost - 200)
    assert searched is not None, "no band search after lost"
    assert await bench.wait_status(LOCK, timeout_us=30) is not None, "no relock after lost"
    band = await bench.read(BAND)
    cocotb.log.info("relocked in band %d at %.3f MHz", band, bench.output_frequency() / 1e6)
    assert band in bench.nearest_bands(16), f"relocked in band {band}"
    assert await bench.read(STATUS) & LOST, "lost is sticky until cleared"
    await bench.write(STATUS, LOST)
    assert not await bench.read(STATUS) & LOST
    record("lost_after_n_write_us", (lost - written) / 1e3)


@cocotb.test()
async def standby_and_relock(dut):
    """20 us of standby with the filter leaking the 8 nA that the droop budget allows."""
    bench = Bench(dut, leakage_a=8e-9)
    await bench.begin()
    started = await bench.cold_start(16)
    await check_lock(bench, 16, started, "before standby")
    band = await bench.read(BAND)
    icp = await bench.read(ICP)

    entered = now_ns()
    await bench.write(CONTROL, STANDBY)
    await ClockCycles(dut.ref_clk, 3)
    pins = bench.pins
    assert pins["ring_en"] == 0 and pins["pump_en"] == 0 and pins["clr"] == 1 and pins["div_rst"] == 1, pins
    assert pins["sel"] == 0 and pins["fix4"] == 0 and pins["bias_en"] == 1, pins
    assert await bench.read(STATUS) & IN_STANDBY
    vf_held = bench.plant.vf
    await Timer(20, unit="us")
    assert (pins := bench.pins)["band"] == band and pins["icp"] == icp, "codes not held in standby"
    droop = vf_held - bench.plant.vf
    expected_droop = 8e-9 * 20e-6 / (PARAMS["c1_f"] + PARAMS["c2_f"])
    assert abs(droop - expected_droop) < 0.1 * expected_droop, f"droop {droop * 1e3:.2f} mV"

    exited = now_ns()
    await bench.write(CONTROL, 0)
    relocked = await bench.wait_status(LOCK, timeout_us=10, every=1)
    assert relocked is not None, "no relock after standby"

    # The ring starts first, then clr and div_rst fall and pump_en rises on one reference edge
    ring_on = bench.first_rise("ring_en", after_ns=entered)
    release = bench.first_fall("clr", after_ns=exited)
    assert ring_on is not None and release is not None
    assert release > ring_on, "divider released before the ring started"
    assert bench.first_fall("div_rst", after_ns=exited) == release, "clr and div_rst released on different edges"
    assert bench.first_rise("pump_en", after_ns=exited) == release, "pump switches not closed on the release edge"

    # The first comparison pairs the next reference edge with the first divided edge
    first = next((pair for pair in bench.plant.comparisons if pair[0] * 1e9 > release - 1), None)
    assert first is not None
    reference, divided = (t * 1e9 for t in first)
    error_ns = divided - reference
    cocotb.log.info("standby: droop %.2f mV, first comparison %.3f ns after release at %.3f ns, error %.3f ns",
                    droop * 1e3, reference - release, release, error_ns)
    assert abs(reference - release - PERIOD_NS) < 1e-3, "first comparison is not on the edge after the release"
    assert abs(error_ns) < 2.0, f"first comparison {error_ns:.3f} ns off"
    assert await bench.read(BAND) == band and await bench.read(ICP) == icp
    record("lock_flag_after_standby_us", (relocked - exited) / 1e3)
    record("standby_first_error_ns", error_ns)


@cocotb.test()
async def reset_during_search(dut):
    bench = Bench(dut)
    await bench.begin()
    await bench.write(N_REGISTER, 14)
    assert await bench.wait_state(STATE_SEARCH_COUNT, timeout_us=5) is not None
    await ClockCycles(dut.ref_clk, 40)

    await FallingEdge(dut.ref_clk)
    dut.reset_n.value = 0
    await Timer(1, unit="ns")
    pins = bench.read_pins()
    assert pins == RESET_PINS, f"pins during reset: {pins}"
    await ClockCycles(dut.ref_clk, 3)
    assert bench.read_pins() == RESET_PINS

    # The release goes through two flops, then the sequence starts again by itself with N back at 16
    await FallingEdge(dut.ref_clk)
    dut.reset_n.value = 1
    released = now_ns()
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert bench.read_pins() == RESET_PINS, "pins moved on the first edge after the release"
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert bench.read_pins() == RESET_PINS, "pins moved on the second edge after the release"
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    pins = bench.read_pins()
    assert pins == {**RESET_PINS, "bias_en": 1, "sel": 3}, f"sequence not started on the third edge: {pins}"
    assert await bench.read(N_REGISTER) == 16
    assert await bench.read(STATUS) == BUSY

    await bench.write(N_REGISTER, 14)
    await check_lock(bench, 14, released, "after reset")


@cocotb.test()
async def start_write_restarts(dut):
    """A write of start on a locked loop reruns the sequence from the bias wait, with the bias left on."""
    bench = Bench(dut)
    await bench.begin()
    started = await bench.cold_start(16)
    await check_lock(bench, 16, started, "before the start write")
    await bench.write(CONTROL, START)
    written = now_ns()
    await ClockCycles(dut.ref_clk, 2)
    pins = bench.pins
    assert pins["bias_en"] == 1 and pins["ring_en"] == 0 and pins["pump_en"] == 0 and pins["sel"] == 3, pins
    locked = await bench.wait_status(LOCK, timeout_us=30)
    assert locked is not None, "no lock after the start write"
    ring_on = bench.first_rise("ring_en", after_ns=written)
    assert ring_on is not None and ring_on - written >= BIAS_CYCLES * PERIOD_NS - PERIOD_NS, \
        f"ring_en {ring_on - written:.0f} ns after the start write"
    assert bench.first_fall("bias_en", after_ns=written) is None, "bias dropped on the start write"


@cocotb.test()
async def search_after_restart(dut):
    """A write of N on a loop railed at the window top: the search waits until vf has come down to V_mid."""
    bench = Bench(dut)
    await bench.begin()
    started = await bench.cold_start(16)
    await check_lock(bench, 16, started, "before the restart")

    assert bench.pins["band"] != 8, "band 8 kept, so the first trial cannot be told by its band"
    ceiling = PARAMS["window_ceiling_v"]
    await FallingEdge(dut.ref_clk)
    bench.plant.x[:] = [ceiling, ceiling, ceiling / PARAMS["attenuation"]]
    await bench.write(N_REGISTER, 15)
    written = now_ns()
    searched, error = bench.search_start(after_ns=written)
    while searched is None and now_ns() - written < 5e3:
        await ClockCycles(dut.ref_clk, 10)
        searched, error = bench.search_start(after_ns=written)
    assert searched is not None, "no search trial after the write of N"
    tolerance = bench.search_tolerance_v()
    cocotb.log.info("restart from %.3f V: first trial %.0f ns after the write, vf %.2f mV from V_mid (half a count "
                    "is %.2f mV)", ceiling, searched - written, error * 1e3, tolerance * 1e3)
    assert searched - written >= SEARCH_SETTLE_CYCLES * PERIOD_NS, "the search did not wait for vf"
    assert abs(error) <= tolerance, f"vf {error * 1e3:.2f} mV from V_mid at the first search trial"
    await check_lock(bench, 15, written, "after the restart")
    record("restart_search_error_mv", error * 1e3)


@cocotb.test()
async def release_from_nearest_tap(dut):
    """Curves scaled so that band 11 locks at N = 16 at 0.8 and 0.3 of a tap step above and below V_mid. The counts
    run towards the lock point's side and the loop is released from the nearer of the end tap and V_mid."""
    probe = Plant(PARAMS)
    v_mid = PARAMS["v_mid_v"]
    step = (PARAMS["v_hi_v"] - PARAMS["v_lo_v"]) / 2
    # sel values after the search: the two counts, then the overdrive tap and V_mid where the loop returns there
    expected = {0.8: [1, 2, 0], 0.3: [1, 2, 1, 3, 0], -0.3: [2, 1, 2, 3, 0], -0.8: [2, 1, 0]}
    for offset, taps in expected.items():
        scale = 16 * PARAMS["f_reference_hz"] / probe.frequency(11, v_mid + offset * step)
        bench = Bench(dut, frequency_scale=scale)
        assert bench.nearest_bands(16) == {11}
        await bench.begin()
        started = await bench.cold_start(16)
        lock_us = await check_lock(bench, 16, started, f"lock point {offset:+.1f} step")
        searched, _ = bench.search_start()
        release = bench.first_fall("clr")
        sequence = [new for time, pin, old, new in bench.changes if pin == "sel" and searched < time <= release]
        vf, v1 = bench.filter_at(release)
        cocotb.log.info("lock point %+.1f step: sel %s after the search, C1 %.2f mV from vf at closure, lock %.2f us",
                        offset, sequence, (v1 - vf) * 1e3, lock_us)
        assert sequence == taps, f"lock point {offset:+.1f} step: sel {sequence}, expected {taps}"
        assert abs(v1 - vf) <= RELEASE_OFFSET_V, f"C1 {(v1 - vf) * 1e3:.2f} mV from vf at closure"
        await bench.end()


@cocotb.test()
async def n_out_of_range(dut):
    bench = Bench(dut)
    await bench.begin()
    started = await bench.cold_start(16)
    await check_lock(bench, 16, started, "N = 16")
    before = len(bench.changes)
    for value in (17, 11, 0, 31, 255):
        await bench.write(N_REGISTER, value)
        assert await bench.read(N_REGISTER) == 16, f"N = {value} accepted"
        assert await bench.read(STATUS) & BAD_N, f"N = {value} not flagged"
    await ClockCycles(dut.ref_clk, 10)
    assert len(bench.changes) == before, f"a refused N moved the pins: {bench.changes[before:]}"
    assert await bench.read(STATUS) & LOCK

    await bench.write(STATUS, BAD_N)
    assert not await bench.read(STATUS) & BAD_N
    await bench.write(N_REGISTER, 15)
    assert await bench.read(N_REGISTER) == 15
    await ClockCycles(dut.ref_clk, 3)
    assert bench.pins["nsel"] == 3 and bench.pins["clr"] == 1 and bench.pins["fix4"] == 1, "N = 15 did not restart"


@cocotb.test()
async def div_delay_sweep(dut):
    """div_clk edges moved from 3 ns before to 3 ns after the rising reference edge with 30 ps of jitter, and last
    onto the falling edge where the count is captured; lost must stay clear.

    The pin lags the plant by a whole reference period plus the offset, so that the sweep moves edges steadily
    and never carries one across a capture instant, which would be a real phase slip of one count.
    """
    offsets = (-3, -2, -1, -0.5, -0.2, -0.05, 0, 0.05, 0.2, 0.5, 1, 2, 3, 10)
    bench = Bench(dut, div_delay_ns=PERIOD_NS + offsets[0])
    await bench.begin()
    started = await bench.cold_start(16)
    await check_lock(bench, 16, started, "sweep start")
    bench.jitter_ns = 0.03
    for offset in offsets:
        bench.div_delay_ns = PERIOD_NS + offset
        await ClockCycles(dut.ref_clk, 6 * 32)
        status = await bench.read(STATUS)
        cocotb.log.info("div_clk %+.2f ns from the reference edge: status %#x", offset, status)
        assert status & LOCK and not status & LOST, f"div_clk at {offset:+.2f} ns: status {status:#x}"
