import random

import cocotb
from cocotb.triggers import Timer

from test_sram16x16 import HALF_NS, WORDS, Bench

# the checks are read from the model, so every case breaks exactly one limit of whichever
# parameter file it is given
SHOWN, HIT, OTHER = 3, 5, 9


def limit(dut, name):
    return float(getattr(dut, name).value)


def message(dut):
    return dut.violation_text.value.to_bytes(byteorder="big").lstrip(b"\0").decode()


class ClockedBench(Bench):
    """CLK driven by hand, each cycle a low phase, with the inputs changed at its start, and a high phase."""

    async def pulse(self, low_ns=HALF_NS, high_ns=HALF_NS, change=None):
        # change is (pin, value, time after CLK rising); negative times fall in the low phase
        events = [(-low_ns, "start"), (0.0, "rise"), (high_ns, "fall")]
        if change is not None:
            events.append((change[2], "change"))
        events.sort(key=lambda event: (event[0], event[1] != "change"))
        now = events[0][0]
        for time_ns, step in events:
            if time_ns > now:
                await Timer(time_ns - now, unit="ns")
                now = time_ns
            if step == "rise":
                self.dut.CLK.value = 1
            elif step == "fall":
                self.dut.CLK.value = 0
            elif step == "change":
                getattr(self.dut, change[0]).value = change[1]

    async def access(self, cs, we=0, address=0, data=0, low_ns=HALF_NS, high_ns=HALF_NS, change=None):
        self.drive(cs, we, address, data)
        await self.pulse(low_ns, high_ns, change)
        self.cycle += 1
        self.reference.access(cs, we, address, data)

    async def start(self):
        self.dut.CLK.value = 0
        self.dut.RST_N.value = 0
        self.drive(0)
        for _ in range(3):
            await self.pulse()
        self.dut.RST_N.value = 1
        for _ in range(3):
            await self.access(0)

    async def prepare(self, rng):
        await self.start()
        for address in range(WORDS):
            await self.access(1, 1, address, rng.getrandbits(16))
        await self.access(1, 0, SHOWN)
        await Timer(HALF_NS, unit="ns")
        self.check_q(f"read {SHOWN}")

    def expect(self, figure, before):
        text = message(self.dut)
        self.check(int(self.dut.violations.value) - before == 1, "%d limits reported, expected one",
                   int(self.dut.violations.value) - before)
        self.check(text.startswith(f"sram16x16_model: {figure} violated at "), "reported %r, expected %s",
                   text, figure)
        self.check(not self.dut.Q.value.is_resolvable, "Q = %s, expected unknown", self.dut.Q.value)

    async def expect_word_lost(self, address):
        # another word still reads back, the hit one reads unknown
        await self.access(1, 0, OTHER)
        await Timer(HALF_NS, unit="ns")
        self.check_q(f"read {OTHER}")
        await self.access(1, 0, address)
        await Timer(HALF_NS, unit="ns")
        self.check(not self.dut.Q.value.is_resolvable, "word %d reads %s, expected unknown", address,
                   self.dut.Q.value)


def window_time(dut, setup_name, hold_name, side):
    """A time after CLK rising a quarter into the window, from the setup end or from the hold end."""
    setup_ns, hold_ns = limit(dut, setup_name), limit(dut, hold_name)
    width = setup_ns + hold_ns
    return -setup_ns + width / 4 if side == "setup" else hold_ns - width / 4


async def clock_case(dut, name, seed, figure, run):
    bench = ClockedBench(dut, name)
    await bench.prepare(random.Random(seed))
    before = int(dut.violations.value)
    lost = await run(bench)
    await Timer(HALF_NS, unit="ns")
    bench.expect(figure, before)
    if lost is not None:
        await bench.expect_word_lost(lost)
    bench.finish(violations_expected=1)


async def pin_case(dut, name, seed, pin, side, write):
    figure = side
    if pin == "RST_N":
        figure = {"setup": "recovery", "hold": "removal"}[side]
    lower = pin.lower()
    setup_name = "t_recovery_rst_n_ns" if pin == "RST_N" else f"t_setup_{lower}_ns"
    hold_name = "t_removal_rst_n_ns" if pin == "RST_N" else f"t_hold_{lower}_ns"
    after_ns = window_time(dut, setup_name, hold_name, side)

    async def run(bench):
        if pin == "RST_N":
            dut.RST_N.value = 0
            await bench.access(0)
            await bench.access(0)
            await bench.access(0, change=("RST_N", 1, after_ns))
            for _ in range(3):
                await bench.access(0)
            return None
        old = {"A": OTHER, "CS": 0, "WE": 1 - write, "D": 0x0F0F}[pin]
        new = {"A": HIT, "CS": 1, "WE": write, "D": 0xF0F0}[pin]
        start = {"cs": 1, "we": write, "address": HIT, "data": 0xF0F0}
        start[{"A": "address", "CS": "cs", "WE": "we", "D": "data"}[pin]] = old
        bench.drive(start["cs"], start["we"], start["address"], start["data"])
        await bench.pulse(change=(pin, new, after_ns))
        return HIT if write else None

    await clock_case(dut, name, seed, f"{figure} of {pin}", run)


@cocotb.test()
async def clock_high_read(dut):
    async def run(bench):
        await bench.access(1, 0, HIT, high_ns=limit(dut, "t_high_read_min_ns") / 2)
    await clock_case(dut, "clock_high_read", 11, "minimum CLK high of a read", run)


@cocotb.test()
async def clock_high_write(dut):
    async def run(bench):
        await bench.access(1, 1, HIT, 0x1234, high_ns=limit(dut, "t_high_write_min_ns") / 2)
        return HIT
    await clock_case(dut, "clock_high_write", 12, "minimum CLK high of a write", run)


@cocotb.test()
async def clock_low(dut):
    async def run(bench):
        await bench.access(1, 0, HIT)
        await bench.access(1, 0, HIT, low_ns=limit(dut, "t_clock_low_ns") / 2)
    await clock_case(dut, "clock_low", 13, "minimum CLK low", run)


@cocotb.test()
async def cycle_after_read(dut):
    async def run(bench):
        high_ns = limit(dut, "t_high_read_min_ns") * 1.1
        low_ns = limit(dut, "t_cycle_read_min_ns") * 0.8 - high_ns
        assert low_ns > limit(dut, "t_clock_low_ns") * 1.1, "no CLK low fits a cycle this short"
        await bench.access(1, 0, HIT, high_ns=high_ns)
        await bench.access(1, 0, HIT, low_ns=low_ns, high_ns=high_ns)
    await clock_case(dut, "cycle_after_read", 14, "minimum cycle after a read", run)


# A and CS on a read, WE turning a read into a write, D on a write, RST_N with CS low
@cocotb.test()
async def setup_a(dut):
    await pin_case(dut, "setup_a", 20, "A", "setup", 0)


@cocotb.test()
async def hold_a(dut):
    await pin_case(dut, "hold_a", 20, "A", "hold", 0)


@cocotb.test()
async def setup_cs(dut):
    await pin_case(dut, "setup_cs", 21, "CS", "setup", 0)


@cocotb.test()
async def hold_cs(dut):
    await pin_case(dut, "hold_cs", 21, "CS", "hold", 0)


@cocotb.test()
async def setup_we(dut):
    await pin_case(dut, "setup_we", 22, "WE", "setup", 1)


@cocotb.test()
async def hold_we(dut):
    await pin_case(dut, "hold_we", 22, "WE", "hold", 1)


@cocotb.test()
async def setup_d(dut):
    await pin_case(dut, "setup_d", 23, "D", "setup", 1)


@cocotb.test()
async def hold_d(dut):
    await pin_case(dut, "hold_d", 23, "D", "hold", 1)


@cocotb.test()
async def recovery_rst_n(dut):
    await pin_case(dut, "recovery_rst_n", 24, "RST_N", "setup", 0)


@cocotb.test()
async def removal_rst_n(dut):
    await pin_case(dut, "removal_rst_n", 24, "RST_N", "hold", 0)


@cocotb.test()
async def slowest_point(dut):
    # the random mix of the main bench, at a slow corner's own limits
    bench = Bench(dut, "slowest_point")
    rng = random.Random(6)
    await bench.start()
    await bench.fill(rng)
    for _ in range(200):
        address = rng.randrange(WORDS)
        if rng.random() < 0.5:
            await bench.cycle_with(1, 1, address, rng.getrandbits(16))
        else:
            await bench.cycle_with(1, 0, address)
    await bench.read_all()
    bench.finish()
