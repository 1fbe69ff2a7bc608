import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

# 20 ns at a 50 % duty cycle meets the CLK high, CLK low and cycle limits of the slowest corner at
# 1.35 V, and inputs that change at CLK falling have half a cycle of setup and of hold
PERIOD_NS = 20
HALF_NS = PERIOD_NS // 2
WORDS = 16

# release offsets such as 0.01 ns are not whole steps of the 1 ps precision after float arithmetic
Timer.round_mode = "round"


class Reference:
    def __init__(self):
        self.words = [None] * WORDS
        self.q = None

    def access(self, cs, we, address, data):
        if not cs:
            return
        if we:
            self.words[address] = data
        else:
            self.q = self.words[address]


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.reference = Reference()
        self.checks = 0
        self.failures = 0
        self.cycle = 0
        self.violations = int(dut.violations.value)

    def drive(self, cs, we=0, address=0, data=0):
        self.dut.CS.value = cs
        self.dut.WE.value = we
        self.dut.A.value = address
        self.dut.D.value = data

    def check_q(self, what):
        expected = self.reference.q
        if expected is None:
            return
        self.checks += 1
        q = self.dut.Q.value
        if not q.is_resolvable or q.to_unsigned() != expected:
            self.failures += 1
            self.dut._log.error("%s, cycle %d, %s: Q = %s, expected %04x",
                                self.name, self.cycle, what, q, expected)

    def check(self, passed, text, *arguments):
        self.checks += 1
        if not passed:
            self.failures += 1
            self.dut._log.error("%s: " + text, self.name, *arguments)

    async def cycle_with(self, cs, we=0, address=0, data=0, honoured=True):
        # inputs change at CLK falling and Q is checked at the next CLK falling
        self.drive(cs, we, address, data)
        await RisingEdge(self.dut.CLK)
        self.cycle += 1
        if honoured:
            self.reference.access(cs, we, address, data)
        await FallingEdge(self.dut.CLK)
        kind = "idle" if not cs else ("write" if we else "read")
        self.check_q(f"{kind} {address}")

    async def start(self):
        self.dut.RST_N.value = 0
        self.drive(0)
        Clock(self.dut.CLK, PERIOD_NS, unit="ns").start(start_high=False)
        for _ in range(3):
            await RisingEdge(self.dut.CLK)
        await FallingEdge(self.dut.CLK)
        self.dut.RST_N.value = 1
        for _ in range(3):
            await self.cycle_with(0)

    async def fill(self, rng):
        for address in range(WORDS):
            await self.cycle_with(1, 1, address, rng.getrandbits(16))

    async def read_all(self):
        for address in range(WORDS):
            await self.cycle_with(1, 0, address)

    def finish(self, violations_expected=0):
        broken = int(self.dut.violations.value) - self.violations
        self.check(broken == violations_expected, "the model reported %d broken limits, expected %d",
                   broken, violations_expected)
        record = {"test": self.name, "checks": self.checks, "failures": self.failures}
        path = os.environ.get("CTRL_BENCH_RECORDS")
        if path:
            with open(path, "a") as records:
                records.write(json.dumps(record) + "\n")
        self.dut._log.info("%s: %d checks, %d failures", self.name, self.checks, self.failures)
        assert self.checks > 0, "no check was made"
        assert self.failures == 0, f"{self.failures} failed checks"


@cocotb.test()
async def random_access(dut):
    bench = Bench(dut, "random_access")
    rng = random.Random(1)
    await bench.start()
    await bench.fill(rng)

    last_address = 0
    for _ in range(600):
        roll = rng.random()
        address = last_address if rng.random() < 0.3 else rng.randrange(WORDS)
        if roll < 0.15:
            await bench.cycle_with(0, rng.getrandbits(1), address, rng.getrandbits(16))
        elif roll < 0.55:
            await bench.cycle_with(1, 1, address, rng.getrandbits(16))
        else:
            await bench.cycle_with(1, 0, address)
        last_address = address

    await bench.read_all()
    bench.finish()


@cocotb.test()
async def same_address(dut):
    bench = Bench(dut, "same_address")
    rng = random.Random(2)
    await bench.start()
    await bench.fill(rng)

    patterns = [0x0000, 0xFFFF, 0xA5A5, 0x5A5A, 0x0001, 0x8000, 0x7FFF, 0xFFFE]
    for address in (0, 5, 10, 15):
        for data in patterns:
            await bench.cycle_with(1, 1, address, data)
            await bench.cycle_with(1, 1, address, data ^ 0xFFFF)
            await bench.cycle_with(1, 0, address)
            await bench.cycle_with(1, 0, address)
            await bench.cycle_with(0, 1, address, data)
            await bench.cycle_with(1, 0, address)

    await bench.read_all()
    bench.finish()


@cocotb.test()
async def write_then_read(dut):
    bench = Bench(dut, "write_then_read")
    rng = random.Random(3)
    await bench.start()
    await bench.fill(rng)

    for address in list(range(WORDS)) * 4:
        await bench.cycle_with(1, 1, address, rng.getrandbits(16))
        await bench.cycle_with(1, 0, address)
        other = (address + 1 + rng.randrange(WORDS - 1)) % WORDS
        await bench.cycle_with(1, 1, other, rng.getrandbits(16))
        await bench.cycle_with(1, 0, address)
        await bench.cycle_with(1, 0, other)

    await bench.read_all()
    bench.finish()


@cocotb.test()
async def idle_cycles(dut):
    bench = Bench(dut, "idle_cycles")
    rng = random.Random(4)
    await bench.start()
    await bench.fill(rng)

    # CS low with every other input moving: nothing is written and Q holds
    for address in range(WORDS):
        await bench.cycle_with(1, 0, address)
        for _ in range(3):
            await bench.cycle_with(0, rng.getrandbits(1), rng.randrange(WORDS), rng.getrandbits(16))

    await bench.read_all()
    bench.finish()


@cocotb.test()
async def reset_release(dut):
    bench = Bench(dut, "reset_release")
    rng = random.Random(5)
    await bench.start()
    await bench.fill(rng)

    # RST_N released at these offsets from CLK rising, with CS high every cycle
    # Every offset is outside the recovery and removal window at tt, 1.8 V (0.19 ns to 0.32 ns
    # after the edge); the cases inside it are the model's own checks.
    for offset_ns in (-5.0, -1.0, -0.2, -0.01, 0.0, 0.01, 0.15, 1.0, 5.0):
        shown = rng.randrange(WORDS)
        await bench.cycle_with(1, 0, shown)

        # asserted at CLK falling; the accesses under reset must change nothing
        dut.RST_N.value = 0
        for _ in range(2):
            await bench.cycle_with(1, 1, rng.randrange(WORDS), rng.getrandbits(16), honoured=False)
            await bench.cycle_with(1, 0, rng.randrange(WORDS), honoured=False)

        # edge 0 is the edge nearest the release, two edges after the last access under reset
        bench.drive(1, 1, rng.randrange(WORDS), rng.getrandbits(16))
        await RisingEdge(dut.CLK)
        bench.cycle += 1
        steps = sorted([(HALF_NS, "sample"), (PERIOD_NS + offset_ns, "release"),
                        (PERIOD_NS + HALF_NS, "edge 0")])
        now = 0.0
        for time_ns, step in steps:
            if time_ns > now:
                await Timer(time_ns - now, unit="ns")
            now = time_ns
            if step == "release":
                dut.RST_N.value = 1
            elif step == "sample":
                bench.check_q("under reset")
                bench.drive(1, 1, rng.randrange(WORDS), rng.getrandbits(16))
            else:
                bench.cycle += 1
                bench.check_q("edge 0")

        # the synchroniser lets the access at edge 2 through for an early release and
        # the one at edge 3 for a late one
        await bench.cycle_with(1, 1, rng.randrange(WORDS), rng.getrandbits(16), honoured=False)
        if offset_ns < 0:
            await bench.cycle_with(1, 1, rng.randrange(WORDS), rng.getrandbits(16))
        elif offset_ns > 0:
            await bench.cycle_with(1, 1, rng.randrange(WORDS), rng.getrandbits(16), honoured=False)
        else:
            # a release on the edge may take either cycle, so edge 2 reads the word already on Q
            await bench.cycle_with(1, 0, shown)
        for _ in range(4):
            if rng.random() < 0.5:
                await bench.cycle_with(1, 1, rng.randrange(WORDS), rng.getrandbits(16))
            else:
                await bench.cycle_with(1, 0, rng.randrange(WORDS))
        await bench.read_all()

    bench.finish()
