import math

from cocotb.simtime import get_sim_time, time_precision
from cocotb.triggers import Event, First, Timer

from medra.model import Loop, tuning


class Plant:
    """Oscillator, divider, detector, pump and filter of the model around the logic.

    The divider counts the logic's n with the one-cycle retiming of the transistor divider: a
    modulus set after output edge k counts the period from edge k + 1. The detector is held while
    rst is high or a precharge tap is on, so no pump current meets the ladder. The oscillator
    counts from a restart time after en.
    """

    def __init__(self, dut, parameters, restart_delay=0.0):
        self.dut = dut
        self.parameters = parameters
        self.curves = tuning(parameters)
        self.period = parameters.period
        self.step = 10.0 ** time_precision
        self.restart_delay = restart_delay
        self.loop = Loop(parameters, 8, 8, parameters.taps[1], curves=self.curves)
        self.loop.hold(parameters.taps[1])
        self.enabled_at = None
        self.controls = None
        self.changed = Event()
        self.pump_blocked = False
        self.frozen_at = None
        self.slips = 0
        self.request = 0
        self.reference_times = []
        self.reference_phases = []
        self.divider_edges = 0
        self.first_error = None

    # time

    def now(self):
        return get_sim_time("step") * self.step

    async def wait_until(self, time):
        steps = round(time / self.step) - get_sim_time("step")
        if steps > 0:
            await Timer(steps, "step")

    def catch_up(self, time):
        if time > self.loop.time:
            self.loop.advance(time - self.loop.time)

    # controls from the logic

    async def watch(self):
        dut = self.dut
        while True:
            await First(dut.en.value_change, dut.rst.value_change, dut.pre.value_change,
                        dut.b.value_change, dut.icp.value_change)
            self.changed.set()

    def apply_controls(self, time):
        dut = self.dut
        self.changed.clear()
        en, rst, pre = int(dut.en.value), int(dut.rst.value), int(dut.pre.value)
        previous = self.controls
        self.controls = (en, rst, pre)
        loop = self.loop

        if en and (previous is None or not previous[0]):
            self.enabled_at = time
        if not en:
            self.enabled_at = None
        loop.oscillator_enabled = bool(en)

        loop.band = int(dut.b.value)
        loop.code = int(dut.icp.value)
        if self.frozen_at is not None:
            loop.hold(self.frozen_at)
        elif pre and (previous is None or previous[2] != pre or loop.precharge is None):
            loop.hold(self.parameters.taps[pre - 1])
        elif not pre and loop.precharge is not None:
            loop.hold(None)

        live = bool(en and not rst and not pre)
        if not live:
            loop.reset_detector()
        loop.pump_enabled = live and not self.pump_blocked
        return en, rst, pre

    # faults that the bench can impose

    def slip(self):
        """Swallow one divider output edge."""
        self.slips += 1

    def hold_off_lock(self, frequency):
        """Open the loop and hold the oscillator at a frequency on its present band."""
        self.pump_blocked = True
        self.frozen_at = self.curves[self.loop.band].lock_point(frequency)
        self.loop.pump_enabled = False
        self.loop.hold(self.frozen_at)

    # the plant's own process

    async def run(self):
        self.dut.div_request.value = self.request
        while True:
            time = self.now()
            self.catch_up(time)
            en, rst, _ = self.apply_controls(time)
            if en and not rst:
                await self.divide(time)
            else:
                await self.changed.wait()

    async def divide(self, release):
        """Divider running, from its release until the logic stops it."""
        dut = self.dut
        loop = self.loop
        delay = self.parameters.divider_delay
        pre = self.controls[2]

        # the count starts with the oscillator, which runs a restart time after en, and the first output
        # edge comes the divider's measured first delay after that
        start = max(release, self.enabled_at + self.parameters.restart_time + self.restart_delay)
        next_reference = release + (self.period if int(dut.ref_clk.value) else self.period / 2)
        if self.parameters.first_delay is None:
            self.catch_up(start)
            boundary = math.floor(loop.phase) + int(dut.n.value)
            output = None
        else:
            self.catch_up(start + self.parameters.first_delay - delay)
            boundary = loop.phase
            output = loop.time + delay
        self.first_error = None if output is None else output - next_reference

        # the modulus for the next count is read at the output edge, since the logic sets it only
        # after the output edge before
        while True:
            if not pre:
                upcoming = next_reference if output is None else min(next_reference, output)
            else:
                # held at a tap, the detector has nothing to do with the reference
                upcoming = math.inf if output is None else output
            if output is None and loop.advance_to_phase(boundary, upcoming):
                output = loop.time + delay
                continue
            self.catch_up(upcoming)

            if output is not None and output <= next_reference:
                await self.wait_until(output)
                modulus = int(dut.n.value)
                boundary += modulus
                if self.slips:
                    self.slips -= 1
                    boundary += modulus
                self.request ^= 1
                dut.div_request.value = self.request
                if loop.pump_enabled:
                    loop.divider_edge()
                self.divider_edges += 1
                output = None
                if self.changed.is_set():
                    en, rst, held = self.apply_controls(self.now())
                    if not en or rst:
                        return
                    if pre and not held:
                        next_reference = next_reference + self.period * math.ceil((loop.time - next_reference) / self.period)
                    pre = held
                continue

            if loop.pump_enabled:
                loop.reference_edge()
            if not pre:
                self.reference_times.append(loop.time)
                self.reference_phases.append(loop.phase)
            next_reference += self.period

    # records

    def clear(self):
        self.reference_times.clear()
        self.reference_phases.clear()

    def mean_frequencies(self, cycles=32):
        """Oscillator frequency over consecutive windows of reference cycles in the closed loop."""
        times, phases = self.reference_times, self.reference_phases
        return [(times[k + cycles], (phases[k + cycles] - phases[k]) / (times[k + cycles] - times[k]))
                for k in range(0, len(times) - cycles, cycles)]
