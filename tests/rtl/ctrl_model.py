import json
import os

import cocotb
from cocotb.triggers import Timer

from cuspa.model import SLOT, Loop, Parameters

RUN_LIMIT = 32
CHARGE_TOLERANCE = 1.5
SHOWN_FAILURES = 20

# the 8 uA range has a packet and a C_F eight times larger, so the loop decides as the 1 uA range at an eighth of
# the current
RANGE_SCALE = 8


class Scoreboard:
    """Expected outputs of the controller at each rising edge, from the frame rules and the pins as driven."""

    def __init__(self, reset_slots, log):
        self.reset_slots = reset_slots
        self.log = log
        self.failures = 0
        self.checks = 0
        self.frames = []
        self.drops = []
        self.restart()

    def restart(self):
        self.settle = 0
        self.in_reset = True
        self.samples = []
        self.range_samples = []
        self.range_hi = 0
        self.run = 0
        self.previous_over = False
        self.count = 0
        self.over_range = False
        self.last_dac_en = False
        self.last_int_rst = True
        self.last_range_hi = 0
        self.last_pd = False
        self.open_frame(0, 0.0)

    def open_frame(self, length, held):
        self.length = length
        self.frame_range = self.range_hi
        self.position = 0
        self.tally = 0
        self.flagged = False
        self.longest = 0
        self.charge = 0.0
        self.start_held = held

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures += 1
            if self.failures <= SHOWN_FAILURES:
                self.log.error("check failed: %s", message)

    @staticmethod
    def synchronized(samples):
        # the latest value sampled alike at two consecutive edges, the later of them three or more edges back;
        # the synchronizer holds 0 from reset
        usable = samples[:-3]
        for first, second in zip(reversed(usable[:-1]), reversed(usable)):
            if first == second:
                return first
        return 0

    def taken_length(self):
        return self.synchronized(self.samples)

    def edge(self, edge, seen, reset_since, reset_low, frame_len, range_pin, held, current):
        """One rising edge: update the expectation, then compare what the controller drives after it.

        reset_since is true when rst_n has been low since the last edge, and reset_low when it is low at this
        one. held is the model's charge at the edge and current the photocurrent that the loop sees in the slot
        that starts there, already scaled to the range.
        """
        want_valid = False
        want_dac_en = False
        if reset_since or reset_low:
            self.restart()
        if not reset_low:
            self.samples.append(frame_len)
            self.range_samples.append(range_pin)
            change = self.synchronized(self.range_samples) != self.range_hi
            want_dac_en = self.last_pd and not self.last_int_rst and not change
            finished = self.last_dac_en

            # slot that just ended
            self.run = self.run + 1 if finished else 0
            start = False
            if self.in_reset:
                # range_hi is taken on the first reset slot, and a change later in the reset starts it again
                self.previous_over = False
                if self.settle == 0:
                    self.range_hi = self.synchronized(self.range_samples)
                    self.settle = 1
                elif change:
                    self.settle = 0
                elif self.settle == self.reset_slots:
                    self.in_reset = False
                    start = True
                else:
                    self.settle += 1
            else:
                start = self.length == 0
                if self.length:
                    self.tally += finished
                    self.position += 1
                    self.flagged = self.flagged or self.run >= RUN_LIMIT
                    self.longest = max(self.longest, self.run)
                    if self.position == self.length:
                        self.close_frame(edge, held)
                        want_valid = True
                        start = True

                # a new range drops the frame in progress and runs the reset again
                if change:
                    if self.length and self.position < self.length:
                        self.drops.append({"edge": edge, "length": self.length, "position": self.position})
                    self.in_reset = True
                    self.settle = 0
                    self.open_frame(0, held)
                    start = False

            if start:
                self.open_frame(self.taken_length(), held)

        if not self.in_reset and self.length:
            self.charge += (current + Parameters().zero_current) * SLOT

        self.check(seen["int_rst"] == int(self.in_reset), f"int_rst after edge {edge}")
        self.check(seen["range_hi"] == self.range_hi, f"range_hi after edge {edge}")
        if seen["range_hi"] != self.last_range_hi:
            self.check(self.last_int_rst and seen["int_rst"] == 1, f"range_hi moves outside reset at edge {edge}")
        if not self.in_reset and self.length:
            self.check(seen["range_hi"] == self.frame_range, f"the frame in progress changes range at edge {edge}")
        self.check(seen["dac_en"] == int(want_dac_en), f"dac_en after edge {edge}")
        self.check(seen["count_valid"] == int(want_valid), f"count_valid after edge {edge}")
        self.check(seen["count"] == self.count, f"count after edge {edge} is {seen['count']}, not {self.count}")
        self.check(seen["over_range"] == int(self.over_range), f"over_range after edge {edge}")

        self.last_dac_en = bool(seen["dac_en"])
        self.last_int_rst = bool(seen["int_rst"])
        self.last_range_hi = seen["range_hi"]

    def close_frame(self, edge, held):
        over = self.tally == self.length or self.flagged
        self.count = self.tally
        self.over_range = over or self.previous_over
        self.previous_over = over

        # count plus the residue change against the charge delivered
        parameters = Parameters()
        reading = self.tally + (held - self.start_held) / parameters.packet
        ideal = self.charge / parameters.packet
        self.check(abs(reading - ideal) <= CHARGE_TOLERANCE,
                   f"frame ending at edge {edge}: count {self.tally} plus residue reads {reading:.3f}, "
                   f"the charge gives {ideal:.3f}")
        self.frames.append({"edge": edge, "length": self.length, "range": self.frame_range, "count": self.tally,
                            "over": self.over_range, "longest": self.longest, "reading": round(reading, 3),
                            "ideal": round(ideal, 3)})

    def pd(self, decision):
        self.last_pd = decision


def read(handle):
    value = handle.value
    return int(value) if value.is_resolvable else None


class Bench:
    """Drives clk, rst_n, frame_len and pd slot by slot; the loop model makes every decision."""

    def __init__(self, dut, seed):
        self.dut = dut
        self.reset_slots = int(dut.RESET_SLOTS.value)
        self.loop = Loop(Parameters(), width=1, seed=seed)
        self.scoreboard = Scoreboard(self.reset_slots, dut._log)
        self.edge = 0
        self.frame_len = 0
        self.next_frame_len = None
        self.range = 0
        self.range_changes = {}
        self.reset_low = False
        dut.clk.value = 0
        dut.pd.value = 0
        dut.range.value = 0

    async def start(self, frame_len, range_pin=0):
        self.frame_len = frame_len
        self.dut.frame_len.value = frame_len
        self.range = range_pin
        self.dut.range.value = range_pin
        self.dut.rst_n.value = 0
        self.reset_low = True
        await Timer(1500, "ns")
        self.dut.rst_n.value = 1
        await Timer(500, "ns")

    async def reset_pulse(self, delay_ns, low_ns):
        await Timer(delay_ns, "ns")
        self.dut.rst_n.value = 0
        self.reset_low = True
        await Timer(low_ns, "ns")
        self.dut.rst_n.value = 1

    def pulse_reset(self, delay_ns, low_ns):
        cocotb.start_soon(self.reset_pulse(delay_ns, low_ns))

    def set_frame_len(self, value):
        self.next_frame_len = value

    def set_range(self, value, slot=0, at_ns=300):
        """range goes to value at_ns into the slot that starts slot edges after the next one."""
        self.range_changes.setdefault(self.edge + 1 + slot, []).append((at_ns, value))

    async def drive_range(self, changes):
        now = 0
        for at_ns, value in sorted(changes):
            await Timer(at_ns - now, "ns")
            now = at_ns
            self.range = value
            self.dut.range.value = value

    async def run(self, slots, current):
        dut = self.dut
        for _ in range(slots):
            dut.clk.value = 1
            self.edge += 1
            reset_since = self.reset_low
            reset_low = read(dut.rst_n) != 1
            self.reset_low = False
            range_pin = self.range
            if self.edge in self.range_changes:
                cocotb.start_soon(self.drive_range(self.range_changes.pop(self.edge)))
            await Timer(20, "ns")

            seen = {name: read(getattr(dut, name)) for name in ("dac_en", "int_rst", "range_hi", "count",
                                                               "count_valid", "over_range")}
            if None in seen.values():
                self.scoreboard.check(False, f"unknown output after edge {self.edge}: {seen}")
                seen = {name: -1 if value is None else value for name, value in seen.items()}
            held = float(self.loop.held[0])
            scaled = current / RANGE_SCALE if seen["range_hi"] == 1 else current
            self.scoreboard.edge(self.edge, seen, reset_since, reset_low, self.frame_len, range_pin, held, scaled)
            decision = bool(self.loop.slot(seen["dac_en"] == 1, scaled, reset=seen["int_rst"] != 0)[0])

            await Timer(280, "ns")
            if self.next_frame_len is not None:
                self.frame_len = self.next_frame_len
                dut.frame_len.value = self.frame_len
                self.next_frame_len = None

            # the phase detector clears pd at the falling edge and holds its decision by 950 ns
            await Timer(200, "ns")
            dut.clk.value = 0
            dut.pd.value = 0
            await Timer(400, "ns")
            dut.pd.value = int(decision)
            self.scoreboard.pd(decision)
            await Timer(100, "ns")

    def finish(self, name):
        board = self.scoreboard
        dut = self.dut
        dut._log.info("%s: %d frames, %d dropped, %d checks, %d failed", name, len(board.frames), len(board.drops),
                      board.checks, board.failures)
        for frame in board.frames:
            dut._log.info("frame ending at edge %(edge)d: length %(length)d, range_hi %(range)d, count %(count)d, "
                          "over_range %(over)d, longest run %(longest)d, count plus residue %(reading).3f, "
                          "ideal %(ideal).3f", frame)
        for drop in board.drops:
            dut._log.info("frame of %(length)d dropped at edge %(edge)d after %(position)d slots", drop)
        path = os.environ.get("CUSPA_RTL_RESULTS")
        if path:
            with open(path, "a") as results:
                results.write(json.dumps({"test": name, "failures": board.failures, "checks": board.checks,
                                          "frames": board.frames, "drops": board.drops}) + "\n")
        assert board.failures == 0, f"{board.failures} checks failed"


def require(bench, condition, message):
    bench.scoreboard.check(condition, message)


def frames_between(bench, first_edge, last_edge):
    return [frame for frame in bench.scoreboard.frames if first_edge <= frame["edge"] <= last_edge]


# every test starts from rst_n, and ends one edge after its last frame so that the frame is closed
@cocotb.test(timeout_time=20, timeout_unit="ms")
async def steady_inputs(dut):
    bench = Bench(dut, seed=1)
    await bench.start(287)
    await bench.run(bench.reset_slots, 0.0)
    for current in (0.0, 20e-9, 500e-9, 1e-6):
        await bench.run(3 * 287, current)
    await bench.run(1, 1e-6)
    frames = bench.scoreboard.frames
    require(bench, len(frames) == 12, f"{len(frames)} frames ended, not 12")
    require(bench, frames[-1]["count"] >= 220, f"a frame of 287 slots at 1 uA counted {frames[-1]['count']}")
    require(bench, not any(frame["over"] for frame in frames), "over_range at 1 uA or below")
    bench.finish("steady_inputs")


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def length_changes(dut):
    bench = Bench(dut, seed=2)
    await bench.start(203)
    await bench.run(bench.reset_slots + 450, 500e-9)
    bench.set_frame_len(151)
    await bench.run(400, 730e-9)
    bench.set_frame_len(0)
    idle_from = bench.edge + 160
    await bench.run(400, 730e-9)
    idle_to = bench.edge
    bench.set_frame_len(247)
    await bench.run(600, 310e-9)
    lengths = [frame["length"] for frame in bench.scoreboard.frames]
    require(bench, not frames_between(bench, idle_from, idle_to), "count_valid while frame_len is 0")
    require(bench, lengths == [203, 203, 203, 151, 151, 247, 247], f"frame lengths {lengths}")
    bench.finish("length_changes")


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def over_range(dut):
    bench = Bench(dut, seed=3)
    await bench.start(100)
    await bench.run(bench.reset_slots, 500e-9)
    for frames, current in ((2, 500e-9), (2, 1.5e-6), (2, 0.0), (6, 1.24e-6), (3, 200e-9)):
        await bench.run(100 * frames, current)
    await bench.run(1, 200e-9)
    frames = bench.scoreboard.frames
    require(bench, len(frames) == 15, f"{len(frames)} frames ended, not 15")
    if len(frames) == 15:
        require(bench, not frames[0]["over"] and not frames[1]["over"], "over_range at 500 nA")
        require(bench, frames[3]["count"] == 100 and frames[3]["over"], "the second frame at 1.5 uA is not full")
        require(bench, frames[4]["over"], "over_range does not cover the frame after a full one")
        require(bench, any(frame["over"] and frame["count"] < 100 for frame in frames[6:12]),
                "no frame at 1.24 uA was flagged by a run of packets alone")
        require(bench, not frames[-1]["over"], "over_range still set at 200 nA")
    bench.finish("over_range")


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def reset_mid_frame(dut):
    bench = Bench(dut, seed=4)
    await bench.start(200)
    await bench.run(bench.reset_slots + 1 + 300, 500e-9)

    # rst_n falls 337 ns into the next slot and rises 737 ns into the third
    bench.pulse_reset(337, 2400)
    released = bench.edge + 4
    await bench.run(bench.reset_slots + 700, 500e-9)
    ends = [frame["edge"] for frame in bench.scoreboard.frames]
    reset_slots = bench.reset_slots
    require(bench, ends == [reset_slots + 201] + [released + reset_slots + 200 * k for k in (1, 2, 3)],
            f"frames end at edges {ends}")
    bench.finish("reset_mid_frame")


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def run_limit(dut):
    bench = Bench(dut, seed=5)
    await bench.start(100)
    await bench.run(bench.reset_slots + 1, 0.0)
    await bench.run(200, 500e-9)

    # a burst of 20 slots in each frame, whose charge then drains in a run of packets
    for step in range(14):
        await bench.run(10, 20e-9)
        await bench.run(20, 1.6e-6 + step * 50e-9)
        await bench.run(70, 20e-9)
    await bench.run(1, 20e-9)
    longest = [frame["longest"] for frame in bench.scoreboard.frames]
    require(bench, RUN_LIMIT - 1 in longest and RUN_LIMIT in longest,
            f"no frame holds a longest run of {RUN_LIMIT - 1} and one of {RUN_LIMIT}: {longest}")
    bench.finish("run_limit")


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def range_switch(dut):
    bench = Bench(dut, seed=6)
    await bench.start(100)

    # 4 uA is over range in the 1 uA range and mid-scale in the 8 uA range, 12 uA over range in both
    await bench.run(bench.reset_slots + 1 + 300, 4e-6)
    bench.set_range(1, slot=40)
    await bench.run(46 + bench.reset_slots + 300, 4e-6)
    await bench.run(300, 12e-6)
    bench.set_range(0, slot=70)
    await bench.run(76 + bench.reset_slots + 300, 500e-9)
    await bench.run(1, 500e-9)

    frames = bench.scoreboard.frames
    ranges = [frame["range"] for frame in frames]
    require(bench, ranges == [0] * 3 + [1] * 6 + [0] * 3, f"frame ranges {ranges}")
    require(bench, len(bench.scoreboard.drops) == 2, f"{len(bench.scoreboard.drops)} frames dropped, not 2")
    if ranges == [0] * 3 + [1] * 6 + [0] * 3:
        require(bench, all(frame["over"] for frame in frames[:3]), "4 uA is not over range in the 1 uA range")
        require(bench, not any(frame["over"] for frame in frames[3:6]), "4 uA is over range in the 8 uA range")
        require(bench, all(35 <= frame["count"] <= 45 for frame in frames[4:6]),
                f"4 uA in the 8 uA range counts {[frame['count'] for frame in frames[4:6]]}, not about 40")
        require(bench, frames[7]["count"] == 100 and frames[7]["over"] and frames[8]["over"],
                "12 uA is not over range in the 8 uA range")
        require(bench, not any(frame["over"] for frame in frames[9:]), "over_range after the change back")
        require(bench, all(35 <= frame["count"] <= 45 for frame in frames[10:]),
                f"500 nA in the 1 uA range counts {[frame['count'] for frame in frames[10:]]}, not about 40")
    bench.finish("range_switch")


@cocotb.test(timeout_time=80, timeout_unit="ms")
async def range_phases(dut):
    bench = Bench(dut, seed=7)
    frame = 12
    # near full scale in the 1 uA range, and a few counts a frame in the 8 uA range
    current = 1.1e-6
    reset_slots = bench.reset_slots

    # range high from power-up
    await bench.start(frame, range_pin=1)
    await bench.run(3, current)
    level = 1

    # a change acted on at every slot of the frame, in both directions, with the pin moving across the slot:
    # a change in slot n drops the frame at edge n + 5 and starts frame 0 at n + 6 + RESET_SLOTS
    first = reset_slots + 6
    for index in range(2 * frame):
        phase = index % frame
        drop = first + 2 * frame + phase
        await bench.run(drop - 6 - bench.edge, current)
        level = 1 - level
        bench.set_range(level, at_ns=(20, 300, 500, 980)[index % 4])
        first = drop + reset_slots + 1
    await bench.run(first + 2 * frame - bench.edge, current)

    # a pulse that reaches one sample, then a change and a change back in the reset
    bench.set_range(1 - level, at_ns=980)
    bench.set_range(level, slot=1, at_ns=20)
    await bench.run(20, current)
    bench.set_range(1 - level)
    bench.set_range(level, slot=5 + reset_slots // 2)
    await bench.run(2 * reset_slots + 3 * frame, current)

    drops = len(bench.scoreboard.drops)
    require(bench, drops == 2 * (frame - 1) + 1, f"{drops} frames dropped, not {2 * (frame - 1) + 1}")
    bench.finish("range_phases")
