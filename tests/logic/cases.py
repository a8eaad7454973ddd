import copy
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from medra import design, mash, profile
from medra.model import Curve, Parameters
from plant import Plant

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = Path(os.environ.get("MEDRA_PARAMETERS", ROOT / "tests" / "cases" / "parameters_tt.json"))
PERIOD_NS = 8

# registers
CTRL, NINT, FRAC_HI, FRAC_LO, SPREAD_STEP, BAND, ICP, GAIN_TARGET, STATUS, COUNT = range(10)
ENABLE, STANDBY, SPREAD, CALIBRATE, MANUAL_BAND, MANUAL_CODE = (1 << bit for bit in range(6))
LOCKED, LOST, DONE, FAILED, SEARCH_FAILED, REFUSED = (1 << bit for bit in range(6))

# sequencer states
OFF, START, SEARCH, GAIN, HOLD, ACQUIRE, LOCK, STANDBY_STATE, WAKE, FAILED_STATE = range(10)
STATE_NAMES = ["off", "start", "search", "gain", "hold", "acquire", "locked", "standby", "wake", "failed"]

PROFILE_CYCLES = design.PROFILE_CYCLES
LOCK_PPM = 100


def typical():
    return Parameters.load(PARAMETERS)


def scaled_bank(parameters, factor):
    """Every band's frequencies times a factor, as a bank that sits too high or too low."""
    changed = copy.deepcopy(parameters)
    changed.curves = [(vctrl, frequency * factor) for vctrl, frequency in changed.curves]
    return changed


def flattened(parameters, factor):
    """Every band's gain times a factor about its mid-window frequency."""
    changed = copy.deepcopy(parameters)
    curves = []
    for vctrl, frequency in changed.curves:
        middle = frequency[len(frequency) // 2]
        curves.append((vctrl, middle + factor * (frequency - middle)))
    changed.curves = curves
    return changed


# bus

async def write(dut, address, value):
    await FallingEdge(dut.ref_clk)
    dut.write.value = 1
    dut.address.value = address
    dut.write_data.value = value
    await FallingEdge(dut.ref_clk)
    dut.write.value = 0


async def read(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.address.value = address
    await Timer(1, "ns")
    return int(dut.read_data.value)


async def status(dut):
    value = await read(dut, STATUS)
    return value & 0xff, value >> 8 & 0xf


def describe(flags, state):
    return f"sequencer {STATE_NAMES[state] if state < len(STATE_NAMES) else state}, status {flags:#04x}"


async def set_ratio(dut, ratio, step=None):
    word = mash.word_from_ratio(ratio)
    await write(dut, NINT, word >> 24)
    await write(dut, FRAC_HI, word >> 16 & 0xff)
    await write(dut, FRAC_LO, word & 0xffff)
    await write(dut, SPREAD_STEP, profile.step(ratio) if step is None else step)
    await write(dut, GAIN_TARGET, design.gain_target())
    return word


# set-up

async def bring_up(dut, parameters, restart_delay=0.0):
    dut.write.value = 0
    dut.address.value = 0
    dut.write_data.value = 0
    dut.div_request.value = 0
    dut.rst_n.value = 0
    await Timer(3 * PERIOD_NS, "ns")
    dut.rst_n.value = 1
    await Timer(2 * PERIOD_NS, "ns")
    plant = Plant(dut, parameters, restart_delay)
    cocotb.start_soon(plant.watch())
    cocotb.start_soon(plant.run())
    return plant


async def wait_for_state(dut, states, limit_us, poll_us=2.0):
    elapsed = 0.0
    while elapsed <= limit_us:
        flags, state = await status(dut)
        if state in states:
            return flags, state, elapsed
        await Timer(poll_us, "us")
        elapsed += poll_us
    raise AssertionError(f"sequencer stayed out of states {states} for {limit_us} us ({describe(flags, state)})")


class Changes:
    """Times and values of a signal's changes."""

    def __init__(self, dut, name):
        self.name = name
        self.signal = getattr(dut, name)
        self.events = []
        self.task = cocotb.start_soon(self.watch())

    async def watch(self):
        while True:
            await self.signal.value_change
            self.events.append((cocotb.simtime.get_sim_time("ns"), int(self.signal.value)))

    def first(self, value):
        times = [time for time, seen in self.events if seen == value]
        assert times, f"{self.name} never went to {value}: {self.events}"
        return times[0]


class CountLog:
    """Every count the logic completes, with the band and tap it was made on."""

    def __init__(self, dut):
        self.dut = dut
        self.entries = []
        cocotb.start_soon(self.watch())

    async def watch(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.medra.counting.done)
            await FallingEdge(dut.ref_clk)
            self.entries.append((int(dut.b.value), int(dut.pre.value), int(dut.medra.counting.count.value)))


class ModulusLog:
    """Every modulus the logic gives the divider, read half a pulse after the divider edge that set it."""

    def __init__(self, dut):
        self.dut = dut
        self.cycles = 0
        self.lowest = None
        self.highest = None
        self.outside = []
        self.task = cocotb.start_soon(self.watch())

    async def watch(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.div_clk)
            modulus = int(dut.n.value)
            self.cycles += 1
            self.lowest = modulus if self.lowest is None else min(self.lowest, modulus)
            self.highest = modulus if self.highest is None else max(self.highest, modulus)
            if not 27 <= modulus <= 32:
                self.outside.append((cocotb.simtime.get_sim_time("ns"), int(dut.medra.triangle.phase.value), modulus))


async def wait_for_phase(dut, phase):
    """Until the profile reaches a phase, read between divider edges."""
    while True:
        await FallingEdge(dut.div_clk)
        if int(dut.medra.triangle.phase.value) == phase:
            return


async def profile_position(dut, plant):
    """Profile phase and the plant's count of divider edges, read between divider edges."""
    await FallingEdge(dut.div_clk)
    return int(dut.medra.triangle.phase.value), plant.divider_edges


def tuning_curve(parameters, band):
    vctrl, frequency = parameters.curves[band]
    return Curve(vctrl, frequency)


def model_count(parameters, band, tap, ratio, cycles):
    """Divider edges that the model's oscillator gives in a window, held at a tap."""
    frequency = float(tuning_curve(parameters, band)(parameters.taps[tap - 1]))
    return cycles * frequency / (design.search_ratio(ratio) * design.F_REF)


def nearest_band(parameters, ratio):
    target = design.search_ratio(ratio) * design.F_REF
    middle = [float(tuning_curve(parameters, band)(parameters.taps[1])) for band in range(16)]
    return min(range(16), key=lambda band: abs(middle[band] - target))


def check_band(parameters, ratio, entries, band):
    """The kept band follows the rule on the logic's own counts, and is the nearest to within a count."""
    searched = [(b, count) for b, pre, count in entries if count < 2 * design.SEARCH_CYCLES]
    assert len(searched) >= 2, f"no final pair in {searched}"
    (code, count_code), (neighbour, count_neighbour) = searched[-2:]
    target = design.SEARCH_CYCLES
    expected = neighbour if abs(count_neighbour - target) < abs(count_code - target) else code
    assert band == expected, f"band {band}, final pair {searched[-2:]}"

    exact = [model_count(parameters, b, 2, ratio, design.SEARCH_CYCLES) for b in range(16)]
    nearest = min(abs(count - target) for count in exact)
    assert abs(exact[band] - target) <= nearest + 1, f"band {band} is not the nearest: {exact}"


def model_code(parameters, band, ratio):
    counts = [int(model_count(parameters, band, tap, ratio, design.COUNT_CYCLES)) for tap in (1, 2, 3)]
    return design.pump_code(*counts, target=design.gain_target())


async def cold_start(dut, parameters, ratio, spread=False, manual=0, restart_delay=0.0):
    plant = await bring_up(dut, parameters, restart_delay)
    log = CountLog(dut)
    await set_ratio(dut, ratio)
    await write(dut, CTRL, ENABLE | (SPREAD if spread else 0) | manual)
    return plant, log


async def quick_start(dut, parameters, ratio, spread=False, restart_delay=0.0):
    """Start with the band and pump code that the model gives, skipping search and calibration."""
    plant = await bring_up(dut, parameters, restart_delay)
    await set_ratio(dut, ratio)
    band = nearest_band(parameters, ratio)
    code = model_code(parameters, band, ratio)
    await write(dut, BAND, band)
    await write(dut, ICP, code)
    await write(dut, CTRL, ENABLE | MANUAL_BAND | MANUAL_CODE | (SPREAD if spread else 0))
    flags, state, _ = await wait_for_state(dut, {LOCK, FAILED_STATE}, 60)
    assert state == LOCK, f"no lock from the model's codes (state {state}, status {flags:#x})"
    return plant


def check_calibration(parameters, ratio, log, band):
    """The pump code must follow the calibration rule on the logic's own counts at that band."""
    taps = {pre: count for b, pre, count in log.entries if b == band and pre in (1, 2, 3)}
    assert set(taps) == {1, 2, 3}, f"no count at every tap: {log.entries}"
    expected = design.pump_code(taps[1], taps[2], taps[3], target=design.gain_target())
    for tap, count in taps.items():
        model = model_count(parameters, band, tap, ratio, design.COUNT_CYCLES)
        assert abs(count - model) <= 2, f"count {count} at tap {tap} of band {band}, model {model:.1f}"
    return expected


def frequency_error_ppm(plant, ratio, windows=4):
    means = plant.mean_frequencies()
    target = ratio * design.F_REF
    return max(abs(frequency / target - 1) * 1e6 for _, frequency in means[-windows:])


# cases

@cocotb.test()
async def start_up_lock(dut):
    """Cold start at 29.6: search, gain calibration, lock within 100 ppm."""
    parameters = typical()
    ratio = 29.6
    plant, log = await cold_start(dut, parameters, ratio)
    flags, state, elapsed = await wait_for_state(dut, {LOCK, FAILED_STATE}, 1500, poll_us=20)
    assert state == LOCK, f"no lock: {describe(flags, state)}"
    assert flags & DONE and not flags & FAILED

    band = await read(dut, BAND)
    code = await read(dut, ICP)
    check_band(parameters, ratio, log.entries, band)
    assert code == check_calibration(parameters, ratio, log, band), f"code {code}"

    await Timer(10, "us")
    error = frequency_error_ppm(plant, ratio)
    dut._log.info(f"locked after {elapsed:.0f} us on band {band}, code {code}, error {error:.1f} ppm")
    assert error < LOCK_PPM


@cocotb.test()
async def nearest_band_at_spread_centre(dut):
    """A target just above a band's mid frequency: the search must keep that band, not the one above."""
    parameters = typical()
    middle = [float(tuning_curve(parameters, band)(parameters.taps[1])) for band in range(16)]
    lower = 8
    target = middle[lower] + 0.2 * (middle[lower - 1] - middle[lower])
    ratio = round(target / (design.F_REF * (1 - design.SPREAD_DEPTH / 2)), 4)
    assert nearest_band(parameters, ratio) == lower

    plant, log = await cold_start(dut, parameters, ratio, manual=MANUAL_CODE)
    await write(dut, ICP, model_code(parameters, lower, ratio))
    flags, state, _ = await wait_for_state(dut, {LOCK, FAILED_STATE}, 200)
    searched = [b for b, pre, _ in log.entries if pre == 2]
    band = await read(dut, BAND)
    dut._log.info(f"ratio {ratio}: bands counted {searched}, kept {band}")
    assert band == lower, f"band {band}, bands counted {searched}"
    assert state == LOCK


@cocotb.test()
async def counts_at_both_ends_of_the_bank(dut):
    """Gain calibration counts on band 0 and band 15, where the divider runs at 132 and 118 MHz."""
    parameters = typical()
    ratio = 29.6
    plant = await bring_up(dut, parameters)
    log = CountLog(dut)
    await set_ratio(dut, ratio)
    for band in (0, 15):
        await write(dut, BAND, band)
        await write(dut, CTRL, ENABLE | MANUAL_BAND | CALIBRATE)
        await wait_for_state(dut, {HOLD, ACQUIRE, LOCK, FAILED_STATE}, 1000, poll_us=20)
        check_calibration(parameters, ratio, log, band)
        await write(dut, CTRL, 0)
    dut._log.info(f"counts {log.entries}")


async def failed_search(dut, factor, ratio, end):
    parameters = scaled_bank(typical(), factor)
    plant, log = await cold_start(dut, parameters, ratio)
    flags, state, _ = await wait_for_state(dut, {FAILED_STATE, LOCK, GAIN}, 200)
    dut._log.info(f"counts {log.entries}")
    assert state == FAILED_STATE, f"not failed: {describe(flags, state)}"
    assert flags & FAILED and flags & SEARCH_FAILED and not flags & LOCKED

    visited = [(b, count) for b, pre, count in log.entries if b == end]
    assert visited, f"band {end} was never counted"
    for b, count in visited:
        model = model_count(parameters, b, 2, ratio, design.SEARCH_CYCLES)
        assert abs(count - model) <= 1.5, f"count {count} on band {b}, model {model:.1f}"

    await Timer(20, "us")
    flags, state = await status(dut)
    assert state == FAILED_STATE and not flags & LOCKED
    assert int(dut.en.value) == 0 and int(dut.rst.value) == 1


def beyond_bank(parameters, ratio, band, margin):
    """The factor on every band that leaves the search point of ratio `margin` beyond band's reach at the mid tap."""
    target = design.search_ratio(ratio) * parameters.f_ref
    vctrl, frequency = parameters.curves[band]
    reach = float(np.interp(parameters.taps[1], vctrl, frequency))
    return target / reach * (1 - margin if band == 0 else 1 + margin)


@cocotb.test()
async def search_beyond_top_band(dut):
    """Bank 3% below 30.08 at band 0, so the search fails at the top end."""
    await failed_search(dut, beyond_bank(typical(), 30.08, 0, 0.03), 30.08, 0)


@cocotb.test()
async def search_below_bottom_band(dut):
    """Bank 3% above 28.8 at band 15, so the search fails at the bottom end."""
    await failed_search(dut, beyond_bank(typical(), 28.8, 15, 0.03), 28.8, 15)


async def spread_case(dut, ratio):
    parameters = typical()
    plant, log = await cold_start(dut, parameters, ratio, spread=True)
    flags, state, _ = await wait_for_state(dut, {LOCK, FAILED_STATE}, 1500, poll_us=20)
    band = await read(dut, BAND)
    check_band(parameters, ratio, log.entries, band)
    assert state == LOCK, f"no lock on band {band}: {describe(flags, state)}"

    # lock held through more than a profile period, with the whole depth reached
    plant.clear()
    await Timer(1.25 * PROFILE_CYCLES * PERIOD_NS, "ns")
    flags, state = await status(dut)
    frequencies = [frequency for _, frequency in plant.mean_frequencies()]
    depth = (max(frequencies) - min(frequencies)) / max(frequencies) * 100
    top = max(frequencies) / (ratio * design.F_REF) - 1
    dut._log.info(f"ratio {ratio}: depth {depth:.3f} %, top {top * 1e6:.0f} ppm, status {flags:#x}")
    assert state == LOCK and not flags & LOST, f"lock lost in the profile (status {flags:#x})"
    assert 0.45 <= depth <= 0.55, f"depth {depth:.3f} %"
    assert abs(top) * 1e6 < 2 * LOCK_PPM


@cocotb.test()
async def spread_at_28p8(dut):
    await spread_case(dut, 28.8)


@cocotb.test()
async def spread_at_29p05(dut):
    await spread_case(dut, 29.05)


@cocotb.test()
async def spread_at_30p08(dut):
    await spread_case(dut, 30.08)


@cocotb.test()
async def standby_and_wake(dut):
    """After a real calibration with spread on, standby and wake keep BAND, ICP and the profile phase at restarts of 50 to 70 ns."""
    parameters = typical()
    ratio = 29.6
    plant, log = await cold_start(dut, parameters, ratio, spread=True)
    flags, state, _ = await wait_for_state(dut, {LOCK, FAILED_STATE}, 1500, poll_us=20)
    assert state == LOCK, f"no lock: {describe(flags, state)}"
    band, code = await read(dut, BAND), await read(dut, ICP)
    check_band(parameters, ratio, log.entries, band)
    assert code == check_calibration(parameters, ratio, log, band), f"code {code}"

    for restart in (50e-9, 55e-9, 60e-9, 65e-9, 70e-9):
        await Timer(3, "us")
        phase_before, edges_before = await profile_position(dut, plant)
        await write(dut, CTRL, ENABLE | SPREAD | STANDBY)
        await wait_for_state(dut, {STANDBY_STATE}, 10, poll_us=0.5)
        await Timer(1, "us")
        assert int(dut.en.value) == 0 and int(dut.rst.value) == 1

        # the phase moves once a divider edge and holds while the divider is stopped
        phase, edges = int(dut.medra.triangle.phase.value), plant.divider_edges
        assert (phase - phase_before) % PROFILE_CYCLES == (edges - edges_before) % PROFILE_CYCLES, \
            f"phase {phase_before} went to {phase} over {edges - edges_before} divider edges into standby"
        await Timer(5, "us")
        assert int(dut.medra.triangle.phase.value) == phase and plant.divider_edges == edges

        plant.restart_delay = restart - parameters.restart_time
        changes = {name: Changes(dut, name) for name in ("en", "rst", "pre")}
        await write(dut, CTRL, ENABLE | SPREAD)
        while int(dut.rst.value) == 1:
            await Timer(PERIOD_NS, "ns")
        precharge_at, en_at, release_at = changes["pre"].first(2), changes["en"].first(1), changes["rst"].first(0)
        assert changes["pre"].events == [(precharge_at, 2), (release_at, 0)], f"precharge {changes['pre'].events}"
        precharge = (en_at - precharge_at) / PERIOD_NS
        release = (release_at - en_at) / PERIOD_NS
        assert precharge == 640.5 and release == 7.5, f"precharge {precharge} and release {release} cycles"
        for change in changes.values():
            change.task.cancel()

        flags, state, elapsed = await wait_for_state(dut, {LOCK}, 40, poll_us=0.5)
        assert (await read(dut, BAND), await read(dut, ICP)) == (band, code)
        phase_after, edges_after = await profile_position(dut, plant)
        assert (phase_after - phase_before) % PROFILE_CYCLES == (edges_after - edges_before) % PROFILE_CYCLES, \
            f"phase {phase_before} before standby, {phase_after} after wake, {edges_after - edges_before} divider edges apart"
        dut._log.info(f"restart {restart * 1e9:.0f} ns: first divider edge {plant.first_error * 1e9:+.2f} ns from "
                      f"the reference edge, lock declared within {elapsed + 0.5:.1f} us of release, phase "
                      f"{phase_before} before standby and {phase_after} after wake")

        # an oscillator that starts by the release gives the first divider edge on the reference edge
        if restart * 1e9 <= release * PERIOD_NS + 0.01:
            assert abs(plant.first_error) < 2e-9, f"first divider edge {plant.first_error * 1e9:+.2f} ns off"
    flags, _ = await status(dut)
    assert not flags & LOST


@cocotb.test()
async def gain_out_of_range(dut):
    """Oscillator gain a third of typical: the code falls outside 0..15, so calibration fails and no lock is claimed."""
    parameters = flattened(typical(), 0.3)
    ratio = 29.6
    plant, log = await cold_start(dut, parameters, ratio)
    flags, state, _ = await wait_for_state(dut, {FAILED_STATE, LOCK}, 1500, poll_us=20)
    dut._log.info(f"counts {log.entries}")
    assert state == FAILED_STATE, f"not failed: {describe(flags, state)}"
    assert flags & FAILED and not flags & SEARCH_FAILED and not flags & LOCKED
    band = await read(dut, BAND)
    taps = {pre: count for b, pre, count in log.entries if b == band and pre in (1, 2, 3)}
    assert design.pump_code(taps[1], taps[2], taps[3], target=design.gain_target()) is None
    await Timer(20, "us")
    flags, state = await status(dut)
    assert state == FAILED_STATE and not flags & LOCKED


@cocotb.test()
async def slipping_loop(dut):
    """Loop opened with the oscillator 0.3% fast: lock is lost and never declared again."""
    parameters = typical()
    ratio = 29.6
    plant = await quick_start(dut, parameters, ratio)
    plant.hold_off_lock(1.003 * ratio * design.F_REF)

    locked_again = False
    lost_after = None
    for tick in range(60):
        await Timer(1, "us")
        flags, _ = await status(dut)
        if flags & LOST and lost_after is None:
            lost_after = tick + 1
            await write(dut, STATUS, LOST)
        elif lost_after is not None and flags & LOCKED:
            locked_again = True
    dut._log.info(f"lock lost within {lost_after} us")
    assert lost_after is not None and lost_after <= 5
    assert not locked_again


@cocotb.test()
async def single_slip(dut):
    """One swallowed divider edge in lock is flagged, kept in STATUS, and lock is declared again."""
    parameters = typical()
    ratio = 29.6
    plant = await quick_start(dut, parameters, ratio)
    await Timer(2, "us")
    plant.slip()
    await Timer(1, "us")
    flags, _ = await status(dut)
    assert flags & LOST, f"slip missed (status {flags:#x})"

    flags, state, elapsed = await wait_for_state(dut, {LOCK}, 40, poll_us=1)
    assert flags & LOST, "lock lost must stay set"
    await write(dut, STATUS, LOST)
    flags, _ = await status(dut)
    assert not flags & LOST and flags & LOCKED
    dut._log.info(f"lock declared again {elapsed:.0f} us after the slip was seen")


@cocotb.test()
async def refused_writes(dut):
    """Out-of-range ratio and depth writes are refused; the loop keeps its setting and its lock."""
    parameters = typical()
    ratio = 29.6
    plant = await quick_start(dut, parameters, ratio, spread=True)
    good = mash.word_from_ratio(ratio)
    step = profile.step(ratio)

    async def setting():
        nint, high, low, spread_step = [await read(dut, address) for address in (NINT, FRAC_HI, FRAC_LO, SPREAD_STEP)]
        return nint << 24 | high << 16 | low, spread_step

    attempts = [
        ("ratio 31.0, above the highest integer part", [(NINT, 31), (FRAC_HI, 0), (FRAC_LO, 0)]),
        ("ratio 28.1 whose spread reaches below 28", [(NINT, 28), (FRAC_HI, 0x19), (FRAC_LO, 0x999a)]),
        ("depth beyond the profile's reach", [(SPREAD_STEP, 20000)]),
    ]
    for name, writes in attempts:
        for address, value in writes:
            await write(dut, address, value)
        flags, _ = await status(dut)
        assert flags & REFUSED, f"{name}: not refused"
        assert await setting() == (good, step), f"{name}: setting changed"
        await write(dut, STATUS, REFUSED)
        flags, _ = await status(dut)
        assert not flags & REFUSED

    await Timer(5, "us")
    flags, state = await status(dut)
    assert state == LOCK and not flags & LOST, f"lock lost after refused writes (status {flags:#x})"

    # a good setting still goes in
    await set_ratio(dut, 29.65)
    flags, _ = await status(dut)
    assert not flags & REFUSED
    assert (await setting())[0] == mash.word_from_ratio(29.65)


@cocotb.test()
async def step_then_ratio_with_spread(dut):
    """Step 16000 at 30.08, then step 1180 and ratio 28.8 at phase 1000: every modulus stays within 27 to 32."""
    parameters = typical()
    plant = await quick_start(dut, parameters, 30.08, spread=True)
    moduli = ModulusLog(dut)
    wide = mash.word_from_ratio(30.08)
    await write(dut, SPREAD_STEP, 16000)
    flags, _ = await status(dut)
    assert not flags & REFUSED, "step 16000 at 30.08 refused"

    await Timer(1, "us")
    await wait_for_phase(dut, 0)
    await wait_for_phase(dut, 1000)
    word = int(dut.medra.triangle.word.value)
    assert word == wide - profile.offset(999, 16000), f"step 16000 not running at phase 1000 (word {word})"

    narrow = mash.word_from_ratio(28.8)
    await write(dut, SPREAD_STEP, 1180)
    await write(dut, NINT, narrow >> 24)
    await write(dut, FRAC_HI, narrow >> 16 & 0xff)
    await write(dut, FRAC_LO, narrow & 0xffff)
    flags, _ = await status(dut)
    assert not flags & REFUSED, "step 1180 or ratio 28.8 refused"

    # the new setting must reach the profile by the next period
    await wait_for_phase(dut, 0)
    await wait_for_phase(dut, 2048)
    word = int(dut.medra.triangle.word.value)
    moduli.task.cancel()
    dut._log.info(f"moduli {moduli.lowest} to {moduli.highest} over {moduli.cycles} divider cycles, "
                  f"{len(moduli.outside)} outside 27 to 32")
    assert not moduli.outside, (f"{len(moduli.outside)} moduli outside 27 to 32, the first (ns, phase, n) "
                                f"{moduli.outside[:3]}, the last {moduli.outside[-1]}")
    assert word == narrow - profile.offset(2047, 1180), f"28.8 with step 1180 not running at phase 2048 (word {word})"


async def search_afresh(dut, disturb):
    """Cold start with the pump code given; the search is disturbed 20 us in and must then run whole on its own counts."""
    parameters = typical()
    ratio = 29.6
    plant, log = await cold_start(dut, parameters, ratio, manual=MANUAL_CODE)
    await write(dut, ICP, model_code(parameters, nearest_band(parameters, ratio), ratio))
    states = Changes(dut.medra, "state")
    await wait_for_state(dut, {SEARCH}, 20, poll_us=0.5)
    await Timer(20, "us")
    first = len(log.entries)
    await disturb()

    flags, state, _ = await wait_for_state(dut, {LOCK, FAILED_STATE}, 200)
    states.task.cancel()
    entries = log.entries[first:]
    dut._log.info(f"counts after the disturbance {entries}")
    failed = [time for time, value in states.events if value == FAILED_STATE]
    assert not failed, f"sequencer failed at {failed[0]} ns: {describe(flags, state)}, counts {entries}"
    assert state == LOCK and flags & DONE and not flags & SEARCH_FAILED, describe(flags, state)
    assert len(entries) == 6, f"{len(entries)} counts after the disturbance: {entries}"
    for b, pre, count in entries:
        model = model_count(parameters, b, 2, ratio, design.SEARCH_CYCLES)
        assert pre == 2 and abs(count - model) <= 1.5, f"count {count} on band {b} at tap {pre}, model {model:.1f}"
    check_band(parameters, ratio, entries, await read(dut, BAND))


@cocotb.test()
async def calibrate_during_search(dut):
    """A calibrate write 20 us into the band search starts the search afresh, with no false failure."""
    async def disturb():
        await write(dut, CTRL, ENABLE | MANUAL_CODE | CALIBRATE)
    await search_afresh(dut, disturb)


@cocotb.test()
async def enable_toggled_during_search(dut):
    """Enable cleared for 1 us, 20 us into the band search: the search starts afresh, with no false failure."""
    async def disturb():
        await write(dut, CTRL, MANUAL_CODE)
        await Timer(1, "us")
        await write(dut, CTRL, ENABLE | MANUAL_CODE)
    await search_afresh(dut, disturb)


async def gain_cut_short(dut, disturb, after_us, manual):
    """Gain step disturbed after_us in, with ICP then written 3: what follows is the new run's own.
    With both manual bits nothing may count or load ICP up to the time the old step would have ended."""
    parameters = typical()
    ratio = 29.6
    plant = await bring_up(dut, parameters)
    log = CountLog(dut)
    await set_ratio(dut, ratio)
    await write(dut, BAND, nearest_band(parameters, ratio))
    await write(dut, CTRL, ENABLE | MANUAL_BAND)
    await wait_for_state(dut, {GAIN}, 20, poll_us=0.5)
    gain_at = cocotb.simtime.get_sim_time("ns")
    await Timer(after_us, "us")
    await write(dut, ICP, 3)
    codes = Changes(dut.medra, "code")
    first = len(log.entries)
    await disturb(manual)

    flags, state, _ = await wait_for_state(dut, {LOCK, FAILED_STATE}, 200)
    assert state == LOCK and flags & DONE, describe(flags, state)
    entries = log.entries[first:]
    if manual & MANUAL_BAND:
        # the old step's three windows of 32768 cycles, each after 1024 of settling
        ended = gain_at + 3 * (1024 + 32768 + 64) * PERIOD_NS
        await Timer(ended - cocotb.simtime.get_sim_time("ns") + 10000, "ns")
        entries = log.entries[first:]
    else:
        assert len(entries) == 6, f"{len(entries)} counts after the disturbance: {entries}"
        for b, pre, count in entries:
            model = model_count(parameters, b, 2, ratio, design.SEARCH_CYCLES)
            assert pre == 2 and abs(count - model) <= 1.5, f"count {count} on band {b} at tap {pre}, model {model:.1f}"
        check_band(parameters, ratio, entries, await read(dut, BAND))

    codes.task.cancel()
    code = await read(dut, ICP)
    flags, state = await status(dut)
    dut._log.info(f"ICP {code}, changes {codes.events}, counts after the disturbance {entries}")
    assert code == 3 and not codes.events, f"ICP written 3 went to {codes.events}, counts {entries}"
    if manual & MANUAL_BAND:
        assert not entries, f"counts after the disturbance with both manual bits: {entries}"
    assert state == LOCK, describe(flags, state)


@cocotb.test()
async def calibrate_during_gain(dut):
    """A calibrate write with manual_code 40 us into the gain step: the search takes its own counts and ICP stays as written."""
    async def disturb(manual):
        await write(dut, CTRL, ENABLE | CALIBRATE | manual)
    await gain_cut_short(dut, disturb, 40, MANUAL_CODE)


@cocotb.test()
async def enable_toggled_during_gain(dut):
    """Enable cleared for 1 us, 760 us into the gain step, then both manual bits: ICP stays as written."""
    async def disturb(manual):
        await write(dut, CTRL, manual)
        await Timer(1, "us")
        await write(dut, CTRL, ENABLE | manual)
    await gain_cut_short(dut, disturb, 760, MANUAL_BAND | MANUAL_CODE)
