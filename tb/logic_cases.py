# ============================================================================
# logic_cases.py : cocotb cases closing the loops around the link model
# ============================================================================
"""One simulation runs one case, named with its settings in LOGIC_CASE (JSON)."""

import json
import os
import random

import cocotb
from cocotb.triggers import RisingEdge

import bench_checks as checks
import stimulus

SETTINGS = json.loads(os.environ.get("LOGIC_CASE", "{}"))
BITS = 16
MASK34 = checks.MASK34
# Clock-path instants come from simulations to a fraction of a ps; a code
# error is compared with its limit to a thousandth of a code.
LIMIT = 2.001

# register map
A_CTRL = 0x000
A_LOOP = 0x008
A_TIMEOUT_SEARCH = 0x010
A_OVERRIDE = 0x01C
A_FLAGS = 0x020
A_BIT_CODES = 0x040
A_BIT_STATUS = 0x080
CTRL_RUN = 0x0D
STATE_NAMES = ["reset", "acquisition", "search", "centring", "marker", "frame", "tracking", "?"]
TIMEOUTS = {1: 1024, 2: 2048, 3: 1536, 4: 512}
CTRL_CLEAR_ERRORS = 0x10


# ----------------------------------------------------------------------------
# Bench: one coroutine steps the 16 links every word
# ----------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, links):
        self.dut = dut
        self.top = dut.dut
        self.links = links
        self.phases = checks.PhaseCache()
        self.word = 0
        self.release = None
        self.done_word = None
        self.codes = {side: [[] for _ in range(BITS)] for side in "dlr"}
        self.controls = [[] for _ in range(BITS)]
        self.keep_controls = False
        self.votes = [[] for _ in range(BITS)]
        self.read_words = []
        self.done = []
        self.fail = []
        self.states = []

    async def run(self):
        dut = self.dut
        tick = RisingEdge(dut.tick)
        while True:
            await tick
            rot_d = dut.rot_d.value.to_unsigned()
            rot_l = dut.rot_l.value.to_unsigned()
            rot_r = dut.rot_r.value.to_unsigned()
            marker = bool(dut.train_marker.value)
            stimulus.command_update(self.links, self.word, marker)
            stage_d = stage_e = stage_l = stage_r = 0
            for b in range(BITS):
                shift = 34 * b
                cd = (rot_d >> shift) & MASK34
                cl = (rot_l >> shift) & MASK34
                cr = (rot_r >> shift) & MASK34
                samples = stimulus.step(self.links[b], cd, cl, cr, marker)
                data = samples.d_half[0] | (samples.d_half[1] << 8)
                stage_d |= data << (16 * b)
                stage_e |= samples.e << (4 * b)
                stage_l |= samples.l << b
                stage_r |= samples.r << b
                self.codes["d"][b].append(self.phases.code(cd))
                self.codes["l"][b].append(self.phases.code(cl))
                self.codes["r"][b].append(self.phases.code(cr))
                self.votes[b].append(checks.word_vote(data >> 8 & 0x1F, samples.e)[0])
                if self.keep_controls:
                    self.controls[b].append((cd, cl, cr))
            dut.stage_d.value = stage_d
            dut.stage_e.value = stage_e
            dut.stage_l.value = stage_l
            dut.stage_r.value = stage_r
            state = self.top.u_sequencer.state.value.to_unsigned()
            if not self.states or self.states[-1][1] != state:
                flags = self.top.u_sequencer.flags.value.to_unsigned()
                self.states.append((self.word, state, flags))
            done = bool(dut.train_done.value)
            self.done.append(done)
            self.fail.append(bool(dut.train_fail.value))
            if done and self.done_word is None:
                self.done_word = self.word
            if bool(dut.rd_valid.value):
                self.read_words.append((self.word, dut.rd_data.value.to_unsigned()))
            self.word += 1

    async def words(self, count):
        tick = RisingEdge(self.dut.tick)
        for _ in range(count):
            await tick

    async def reset(self, settle=8):
        self.dut.rst_n.value = 0
        await self.words(settle)
        self.dut.rst_n.value = 1
        self.release = self.word

    async def apb_write(self, address, data):
        dut = self.dut
        await self.words(1)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = address, data
        await self.words(1)
        dut.penable.value = 1
        await self.words(1)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def apb_read(self, address):
        dut = self.dut
        await self.words(1)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 0
        dut.paddr.value = address
        await self.words(1)
        dut.penable.value = 1
        await self.words(1)
        value = dut.prdata.value.to_unsigned()
        error = bool(dut.pslverr.value)
        dut.psel.value, dut.penable.value = 0, 0
        if error:
            raise RuntimeError(f"APB read of {address:#05x} ended with pslverr")
        return value

    async def until_trained(self, limit):
        while self.done_word is None and self.word - self.release < limit:
            await self.words(1)
        if self.done_word is None:
            return None
        return self.done_word - self.release

    async def bit_registers(self, bit):
        codes = await self.apb_read(A_BIT_CODES + 4 * bit)
        status = await self.apb_read(A_BIT_STATUS + 4 * bit)
        def signed6(v):
            return v - 64 if v & 32 else v
        return {
            "code": codes & 0x7F,
            "left": signed6((codes >> 8) & 0x3F),
            "right": signed6((codes >> 16) & 0x3F),
            "width": (codes >> 24) & 0x3F,
            "flag": (status >> 5) & 1,
            "locked": (status >> 6) & 1,
            "errors": (status >> 16) & 0xFF,
        }

    def vote_offset(self, bit):
        return self.top.g_bit[bit].u_bit.u_etl.offset.value.to_signed()


# ----------------------------------------------------------------------------
# Case plumbing
# ----------------------------------------------------------------------------
class Result:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.figures = {}
        self.notes = []
        self.codes = {}

    def check(self, condition, text):
        if not condition:
            self.failures.append(text)

    def write(self, bench=None):
        if bench is not None and bench.release is not None:
            self.notes.append("states " + ", ".join(
                f"{STATE_NAMES[s]} at {w - bench.release} flags {f:#06x}" for w, s, f in bench.states))
        dump = SETTINGS.get("dump")
        if dump and bench is not None:
            with open(dump, "w") as handle:
                json.dump({"release": bench.release, "codes": bench.codes, "votes": bench.votes,
                           "states": bench.states}, handle)
        path = SETTINGS.get("result")
        record = {"case": self.name, "failures": self.failures,
                  "figures": self.figures, "notes": self.notes, "codes": self.codes}
        if path:
            with open(path, "w") as handle:
                json.dump(record, handle, indent=1)
        for note in self.notes:
            cocotb.log.info(note)
        for failure in self.failures:
            cocotb.log.error(failure)


def centre_targets(links, targets):
    """Skews that put each bit's eye centre on its target code (mod 32)."""
    skews = []
    for link, target in zip(links, targets):
        base = -link.centre_error_codes([0] * 256)
        skews.append(((target - base) % 32) / 32.0)
    return skews


def prbs_check(bench, result, first_word, last_word=None, bits=None):
    """rd_data of the listed bits (all by default) against their PRBS7 words, one index for all."""
    bits = list(range(BITS)) if bits is None else bits
    reads = [(w, v) for w, v in bench.read_words
             if w >= first_word and (last_word is None or w < last_word)]
    result.figures["words_compared"] = result.figures.get("words_compared", 0) + len(reads)
    result.check(len(reads) >= 64, f"only {len(reads)} rd_valid words to check")
    if not reads:
        return
    streams = {b: [(v >> (16 * b)) & 0xFFFF for _, v in reads] for b in bits}
    first = bits[0]
    index = next((start for start in range(127)
                  if streams[first][0] == checks.prbs7_words(first + 1, start + 1)[start]), None)
    result.check(index is not None, f"bit {first} does not read a PRBS7 word")
    if index is None:
        return
    bad = 0
    for b in bits:
        expected = checks.prbs7_words(b + 1, index + len(reads))[index:]
        wrong = [n for n, (got, want) in enumerate(zip(streams[b], expected)) if got != want]
        if wrong:
            result.notes.append(f"bit {b}: {len(wrong)} wrong words, first at read {wrong[0]}: "
                                f"{streams[b][wrong[0]]:04x} against {expected[wrong[0]]:04x}")
        bad += len(wrong)
    result.figures["read_word_errors"] = result.figures.get("read_word_errors", 0) + bad
    result.check(bad == 0, f"{bad} read words differ from the words sent")


async def train(bench, result, setup=(), limit=4096, failing=False):
    await bench.reset()
    for address, data in setup:
        await bench.apb_write(address, data)
    words = await bench.until_trained(limit)
    result.check(words is not None, f"training did not end within {limit} words")
    if words is not None and not failing:
        await bench.words(2)
        result.check(not bench.fail[-1], "training ended with train_fail: "
                     + ", ".join(f"{STATE_NAMES[s]} flags {f:#06x}" for _, s, f in bench.states[-1:]))
    return words


def centre_errors(bench, links, span):
    return [links[b].centre_error_codes(bench.codes["d"][b][-span:]) for b in range(BITS)]


def start_bench(dut, links):
    bench = Bench(dut, links)
    cocotb.start_soon(bench.run())
    return bench


def seed():
    return int(SETTINGS.get("seed", 1))


def spread(count, low, high):
    return [round(low + (high - low) * i / (count - 1)) for i in range(count)]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
@cocotb.test()
async def lock(dut):
    """Skews over 0.5 UI, centres near codes 127, 0 and 32; bit 0 is the lane's victim at its own skew."""
    result = Result("lock")
    links = stimulus.links(SETTINGS, seed())
    targets = [0] + spread(11, -8, 7) + [30, 31, 33, 34]
    skews = [0.0] + centre_targets(links, targets)[1:]
    links = stimulus.links(SETTINGS, seed(), skews=skews)
    bench = start_bench(dut, links)
    start_32 = 0xF000 << 16 | 32
    # Training may run past the limit, so that a slow lock still gives its
    # word count. lock_words is kept only where every bit locked and aligned.
    words = await train(bench, result, setup=[(A_OVERRIDE, start_32)], limit=2 * 4096)
    if words is not None:
        flags = await bench.apb_read(A_FLAGS)
        locked = flags >> 16 == 0xFFFF
        result.check(locked, f"at train_done locked bits {flags >> 16:#06x}, flags {flags & 0xFFFF:#06x}")
        result.check(words <= 4096, f"lock took {words} words")
        if locked:
            result.figures["lock_words"] = words
        await bench.words(256)
        flags = await bench.apb_read(A_FLAGS)
        result.check(flags >> 16 == 0xFFFF, f"locked bits {flags >> 16:#06x}, flags {flags & 0xFFFF:#06x}")
        prbs_check(bench, result, bench.done_word)
        result.notes.append("lock codes " + " ".join(str(bench.codes["d"][b][-1]) for b in range(BITS)))
        errors = centre_errors(bench, links, 256)
        result.figures["centre_error_codes"] = max(abs(e) for e in errors)
        victim = bench.codes["d"][0][-256:]
        result.codes["d"] = victim
        result.figures["code_d"] = stimulus.circular_mean(victim)
        registers = await bench.bit_registers(0)
        result.figures["offset_l"] = registers["left"]
        result.figures["offset_r"] = registers["right"]
    result.write(bench)


# links whose eye centres sit 8 codes either side of the start
def spread_links(jitter):
    links = stimulus.links(SETTINGS, seed(), jitter=jitter)
    targets = spread(16, -8, 7)
    return stimulus.links(SETTINGS, seed(), jitter=jitter, skews=centre_targets(links, targets))


@cocotb.test()
async def asymmetric_jitter(dut):
    """Edges delayed by 0.2 UI x u^4; D must sit on the eye centre, not the median edge."""
    result = Result("asymmetric_jitter")
    links = spread_links("asymmetric")
    bench = start_bench(dut, links)
    words = await train(bench, result)
    if words is not None:
        result.figures["lock_words"] = words
        await bench.words(768)
        errors = centre_errors(bench, links, 256)
        worst = max(errors, key=abs)
        result.figures["centre_error_codes"] = abs(worst)
        result.check(abs(worst) <= LIMIT, f"centre error {worst} codes")
        far = 0
        for b in range(BITS):
            codes = bench.codes["d"][b][bench.done_word:]
            far = max(far, max(abs(links[b].centre_error_codes([c])) for c in codes))
        result.figures["worst_word_codes"] = far
        result.check(far <= LIMIT, f"a word sits {far} codes off the centre")
        result.figures["code_d"] = stimulus.circular_mean(bench.codes["d"][0][-256:])
        registers = await bench.bit_registers(0)
        result.figures["offset_l"] = registers["left"]
        result.figures["offset_r"] = registers["right"]
        result.notes.append("centre errors " + " ".join(f"{e:+.0f}" for e in errors))
    result.write(bench)


@cocotb.test()
async def asymmetric_wide(dut):
    """Edges delayed by 0.3 UI x u^4, 1.5 times the asymmetric jitter: every bit locks without a flag."""
    result = Result("asymmetric_wide")
    links = spread_links("asymmetric_wide")
    bench = start_bench(dut, links)
    words = await train(bench, result)
    if words is not None:
        result.figures["lock_words"] = words
        flags = await bench.apb_read(A_FLAGS)
        result.check(flags == 0xFFFF << 16, f"locked bits {flags >> 16:#06x}, flags {flags & 0xFFFF:#06x}")
        await bench.words(768)
        flags = await bench.apb_read(A_FLAGS)
        result.figures["flags"] = flags & 0xFFFF
        result.check(flags == 0xFFFF << 16, f"after 768 words locked bits {flags >> 16:#06x}, "
                     f"flags {flags & 0xFFFF:#06x}")
        prbs_check(bench, result, bench.done_word + 64)
        errors = centre_errors(bench, links, 256)
        result.figures["centre_error_codes"] = round(max(abs(e) for e in errors), 3)
        offsets = [bench.vote_offset(b) for b in range(BITS)]
        result.notes.append("centre errors " + " ".join(f"{e:+.1f}" for e in errors))
        result.notes.append("vote offsets b (1/16 vote) " + " ".join(str(v) for v in offsets))
    result.write(bench)


@cocotb.test()
async def two_valued_jitter(dut):
    """7/8 of the edges on time, 1/8 late by 78 ps: the vote is flat between them."""
    result = Result("two_valued_jitter")
    links = stimulus.links(SETTINGS, seed(), jitter="two_valued")
    bench = start_bench(dut, links)
    words = await train(bench, result)
    if words is not None:
        await bench.words(2000)
        errors = centre_errors(bench, links, 256)
        worst = max(errors, key=abs)
        swing = max(checks.peak_to_peak(bench.codes["d"][b][-2000:]) for b in range(BITS))
        result.figures["centre_error_codes"] = abs(worst)
        result.figures["swing_codes"] = swing
        result.check(abs(worst) <= LIMIT, f"centre error {worst} codes")
        result.check(swing <= 2, f"swing {swing} codes peak to peak over 2,000 words")
    result.write(bench)


@cocotb.test()
async def constant_data(dut):
    """A trained bit with b not 0, then 4,000 constant words, then PRBS7 again."""
    result = Result("constant_data")
    start = stimulus.CONSTANT_START
    links = stimulus.links(SETTINGS, seed(), jitter="asymmetric", constant=(start, 4000))
    bench = start_bench(dut, links)
    words = await train(bench, result, limit=start - 300)
    if words is not None:
        await bench.words(start - bench.word - 8)
        offsets = [bench.vote_offset(b) for b in range(BITS)]
        result.notes.append("vote offsets b (1/16 vote) " + " ".join(str(v) for v in offsets))
        result.check(all(v != 0 for v in offsets), "a bit enters the constant data with b = 0")
        first = bench.word + 16
        await bench.words(4000)
        last = bench.word - 8
        moved = 0
        for side in "dlr":
            for b in range(BITS):
                codes = bench.codes[side][b][first:last]
                moved += len(set(codes)) > 1
        result.figures["moved_codes"] = moved
        result.check(moved == 0, f"{moved} of 48 codes moved during constant data")
        await bench.words(400)
        await bench.apb_write(A_CTRL, CTRL_RUN | CTRL_CLEAR_ERRORS)
        checked = bench.word + 4
        await bench.words(512)
        prbs_check(bench, result, checked)
        errors = [(await bench.bit_registers(b))["errors"] for b in range(BITS)]
        result.figures["prbs_errors"] = sum(errors)
        result.check(sum(errors) == 0, f"PRBS7 checkers count {sum(errors)} error words after the data returns")
    result.write(bench)


@cocotb.test()
async def sparse_sides(dut):
    """Read data 1100 in both phases against D0: each side scored on its own edges."""
    result = Result("sparse_sides")
    start = stimulus.SPARSE_START
    links = stimulus.links(SETTINGS, seed(), sparse=(start, 2000))
    bench = start_bench(dut, links)
    words = await train(bench, result, limit=start - 300)
    if words is not None:
        await bench.words(start - bench.word + 16)
        offsets = [[] for _ in range(BITS)]
        data = [[] for _ in range(BITS)]
        # the link sends a few words ahead, so the last words are left out
        while bench.word < start + 2000 - 16:
            staged = bench.dut.stage_d.value.to_unsigned()
            for b in range(BITS):
                tracker = bench.top.g_bit[b].u_bit.u_etl
                offsets[b].append((tracker.left.value.to_unsigned(), tracker.right.value.to_unsigned()))
                data[b].append((staged >> (16 * b)) & 0xFFFF)
            await bench.words(1)
        errors = centre_errors(bench, links, 256)
        worst = max(errors, key=abs)
        result.figures["centre_error_codes"] = abs(worst)
        result.check(abs(worst) <= LIMIT, f"centre error {worst} codes on 1100 data")

        # The side whose neighbour bit never differs from D0's bit must hold,
        # while the other side has a transition in every word.
        held = 0
        for b in range(BITS):
            to_left, to_right = checks.side_transitions(data[b])
            left = {pair[0] for pair in offsets[b]}
            right = {pair[1] for pair in offsets[b]}
            result.notes.append(f"bit {b}: transitions L {to_left}, R {to_right}; "
                                f"L offsets {sorted(left)}, R offsets {sorted(right)}")
            if (to_left == 0) == (to_right == 0):
                result.failures.append(f"bit {b}: the data gives transitions L {to_left} and R {to_right}, "
                                       "not one side without")
                continue
            quiet, offsets_quiet = ("L", left) if to_left == 0 else ("R", right)
            if len(offsets_quiet) == 1:
                held += 1
            else:
                result.failures.append(f"bit {b}: {quiet} has no transitions of its own and moved over "
                                       f"{sorted(offsets_quiet)}")
        result.figures["sides_held"] = held
        result.check(held == BITS, f"only {held} bits hold the side without transitions")
    result.write(bench)


@cocotb.test()
async def clean_eye(dut):
    """PRBS7 without jitter, 2,000 words after lock; the loop delay is the loop_delay test's."""
    result = Result("clean_eye")
    links = stimulus.links(SETTINGS, seed())
    bench = start_bench(dut, links)
    words = await train(bench, result)
    if words is not None:
        await bench.words(2000)
        swing = max(checks.peak_to_peak(bench.codes["d"][b][-2000:]) for b in range(BITS))
        result.figures["swing_codes"] = swing
        result.check(swing <= 2, f"swing {swing} codes peak to peak")
    result.write(bench)


@cocotb.test()
async def wrap(dut):
    """Bits locked at D in 0..15 and 112..127."""
    result = Result("wrap")
    targets = spread(8, 1, 14) + spread(8, 113, 126)
    links = stimulus.links(SETTINGS, seed())
    links = stimulus.links(SETTINGS, seed(), skews=centre_targets(links, targets))
    bench = start_bench(dut, links)
    start_120 = 0xFF00 << 16 | 120
    words = await train(bench, result, setup=[(A_OVERRIDE, start_120)])
    if words is not None:
        await bench.words(512)
        crossing = 0
        widths = []
        for b in range(BITS):
            # registers and controls compared once neither has moved for 8 words
            for _ in range(6):
                first = await bench.bit_registers(b)
                await bench.words(8)
                registers = await bench.bit_registers(b)
                recent = [tuple(bench.codes[side][b][-n] for side in "dlr") for n in range(1, 12)]
                if registers == first and len(set(recent)) == 1:
                    break
            code, left, right = registers["code"], registers["left"], registers["right"]
            code_d, code_l, code_r = recent[0]
            result.check(code <= 15 or code >= 112, f"bit {b} locked at D = {code}")
            result.check(code_d == code, f"bit {b}: D code {code_d} in the controls, {code} in the register")
            result.check(code_l == (code + left) % 128, f"bit {b}: L code {code_l}, D {code} and L offset {left}")
            result.check(code_r == (code + right) % 128, f"bit {b}: R code {code_r}, D {code} and R offset {right}")
            # width and midpoint of the rotators themselves, across the wrap
            to_left = checks.wrap_difference(code_l, code_d)
            to_right = checks.wrap_difference(code_r, code_d)
            result.check(to_left < 0 < to_right, f"bit {b}: L at {to_left:+d} and R at {to_right:+d} codes from D")
            result.check(abs(to_left + to_right) <= 2, f"bit {b}: midpoint of L and R {(to_left + to_right) / 2:+.1f} codes from D")
            result.check(registers["width"] == to_right - to_left,
                         f"bit {b}: width register {registers['width']}, rotators {to_right - to_left} codes apart")
            crossing += code_l > code_d or code_r < code_d
            spans = [checks.wrap_difference(r, l) for l, r in zip(bench.codes["l"][b][-256:], bench.codes["r"][b][-256:])]
            widths.append(sum(spans) / len(spans))
        median = sorted(widths)[BITS // 2]
        result.notes.append("mean widths from the controls " + " ".join(f"{w:.1f}" for w in widths))
        result.check(all(abs(w - median) <= 2 for w in widths), "a mean eye width is over 2 codes off the median")
        result.figures["wrap_crossings"] = crossing
        result.check(crossing >= 2, f"only {crossing} bits have L or R across 127 to 0")
        errors = centre_errors(bench, links, 256)
        result.check(max(abs(e) for e in errors) <= LIMIT, f"centre errors {errors}")
    result.write(bench)


@cocotb.test()
async def word_alignment(dut):
    """D dithering across codes 32 and 0, random divider phases, bits aligned at different words."""
    result = Result("word_alignment")
    targets = [0, 0, 0, 0, 32, 32, 32, 32] + spread(8, -6, 6)
    links = stimulus.links(SETTINGS, seed())
    links = stimulus.links(SETTINGS, seed(), skews=centre_targets(links, targets))
    bench = start_bench(dut, links)
    found = {}
    cocotb.start_soon(watch_markers(bench, found))
    start_32 = 0x00F0 << 16 | 32
    words = await train(bench, result, setup=[(A_OVERRIDE, start_32)])
    if words is not None:
        await bench.words(2000)
        prbs_check(bench, result, bench.done_word)
        words_found = sorted(set(found.values()))
        result.notes.append("marker found at words " + " ".join(str(found.get(b, "-")) for b in range(BITS)))
        result.check(len(found) == BITS, f"only {len(found)} bits reported the marker")
        result.check(len(words_found) > 1, "every bit found its marker in the same word")
        crossed = {0: 0, 32: 0}
        for b in range(8):
            codes = set(bench.codes["d"][b][bench.done_word:])
            boundary = 0 if b < 4 else 32
            crossed[boundary] += any(wrap_below(c, boundary) for c in codes) and any(not wrap_below(c, boundary) for c in codes)
        result.figures["bits_dithering_across"] = crossed[0] + crossed[32]
        result.notes.append(f"after alignment {crossed[0]} of 4 bits dithered across code 0 and {crossed[32]} of 4 across 32")
        result.check(crossed[0] >= 1 and crossed[32] >= 1, "no bit dithered across code 0 or 32 after alignment")
        result.notes.append("divider phases " + " ".join(str(p) for p in SETTINGS.get("divider", [])))
    result.write(bench)


async def watch_markers(bench, found):
    """Word at which each bit's marker_found reaches the group."""
    flags = bench.top.marker_found
    tick = RisingEdge(bench.dut.tick)
    while len(found) < BITS and (bench.done_word is None or bench.word < bench.done_word + 64):
        await tick
        value = flags.value.to_unsigned()
        for b in range(BITS):
            if (value >> b) & 1 and b not in found:
                found[b] = bench.word - (bench.release or 0)


def wrap_below(code, boundary):
    return checks.wrap_difference(code, boundary) < 0


@cocotb.test()
async def sign_sequence(dut):
    """D forced 35 -> 28 -> 35 and 2 -> 125 -> 2, then stepped by the DTL across 64 and 96 both ways."""
    result = Result("sign_sequence")
    links = stimulus.links(SETTINGS, seed())
    links = stimulus.links(SETTINGS, seed(), skews=centre_targets(links, spread(BITS, -3, 3)))
    bench = start_bench(dut, links)
    await bench.reset()
    await bench.apb_write(A_CTRL, CTRL_RUN & ~1)
    legs = [(35, None), (28, -1), (35, 1), (2, None), (125, -1), (2, 1)]
    faults = 0
    for target, direction in legs:
        bench.keep_controls = True
        bench.controls = [[] for _ in range(BITS)]
        await bench.apb_write(A_OVERRIDE, 0xFFFF << 16 | 1 << 8 | target)
        await bench.words(48 if direction is None else 24)
        bench.keep_controls = False
        for b in range(BITS):
            final = bench.codes["d"][b][-1]
            result.check(final == target, f"bit {b} settled at {final} for {target}")
            if direction is None:
                continue
            for side in range(3):
                run = [words[side] for words in bench.controls[b]]
                for fault in checks.sequence_faults(run, direction):
                    faults += 1
                    if faults <= 20:
                        result.failures.append(f"bit {b} {'DLR'[side]} to {target}: {fault}")

    # The eye centres lie within 3 codes of a quadrant boundary. From a start
    # code 6 below and 6 above each boundary, acquisition steps D through
    # the decoder's up and down inputs into the centre and dithers there.
    crossings = {64: [0, 0], 96: [0, 0]}
    steps_taken = 0
    await bench.apb_write(A_OVERRIDE, 0xFFFF << 16 | 58)
    await bench.words(80)
    for start_code in (58, 70, 90, 102):
        await bench.apb_write(A_OVERRIDE, 0xFFFF << 16 | start_code)
        await bench.apb_write(A_CTRL, CTRL_RUN | 2)
        # through the sequencer's reset, where D walks to the start code
        for wanted in (0, 1):
            for _ in range(200):
                if bench.top.u_sequencer.state.value.to_unsigned() == wanted:
                    break
                await bench.words(1)
        bench.keep_controls = True
        bench.controls = [[] for _ in range(BITS)]
        await bench.words(256)
        bench.keep_controls = False
        state = bench.top.u_sequencer.state.value.to_unsigned()
        result.check(state in (1, 2), f"from {start_code} the DTL leg ended in state {STATE_NAMES[state]}")
        for b in range(BITS):
            run = [words[0] for words in bench.controls[b]]
            result.check(checks.wrap_difference(bench.codes["d"][b][-256], start_code) == 0,
                         f"bit {b} started the DTL leg at {bench.codes['d'][b][-256]}, not {start_code}")
            leg_faults, steps = checks.step_faults(run)
            steps_taken += len(steps)
            for fault in leg_faults:
                faults += 1
                if faults <= 20:
                    result.failures.append(f"bit {b} D from {start_code} under the DTL: {fault}")
            for boundary, count in crossings.items():
                up, down = checks.boundary_steps(steps, boundary)
                count[0] += up
                count[1] += down
    result.notes.append("DTL steps between boundary - 1 and boundary, up and down: "
                        + ", ".join(f"{k}: {u}, {d}" for k, (u, d) in crossings.items()))
    result.figures["dtl_steps"] = steps_taken
    for boundary, (up, down) in crossings.items():
        result.check(up > 0 and down > 0, f"the DTL stepped {up} times up into {boundary} and {down} times down out of it")
    result.figures["sequence_faults"] = faults
    result.check(faults == 0, f"{faults} faults in the control sequences")
    result.write(bench)


@cocotb.test()
async def closed_eye(dut):
    """The eye of bit 5 is closed: it must time out and be flagged, and training fails."""
    result = Result("closed_eye")
    victim = 5
    links = stimulus.links(SETTINGS, seed(), closed=victim)
    bench = start_bench(dut, links)
    words = await train(bench, result, limit=4096 + 4096, failing=True)
    if words is not None:
        result.check(bench.fail[-1], "train_fail is not asserted")
        flags = await bench.apb_read(A_FLAGS)
        result.check(flags & 0xFFFF == 1 << victim, f"flags {flags & 0xFFFF:#06x}")
        registers = await bench.bit_registers(victim)
        result.check(registers["flag"] == 1, "the closed bit's status flag is clear")
        result.figures["closed_flags"] = flags & 0xFFFF
        ends = [n for n, (_, _, f) in enumerate(bench.states) if (f >> victim) & 1]
        result.check(bool(ends) and ends[0] > 0, "the flag was not set at the end of a state")
        if ends and ends[0] > 0:
            before = bench.states[ends[0] - 1]
            lasted = bench.states[ends[0]][0] - before[0]
            limit = TIMEOUTS.get(before[1])
            result.notes.append(f"flagged after {lasted} words of {STATE_NAMES[before[1]]}")
            result.figures["state_words_before_flag"] = lasted
            result.check(limit is not None and abs(lasted - limit) <= 2,
                         f"flag set after {lasted} words of {STATE_NAMES[before[1]]}, time-out {limit}")
    result.write(bench)


# ----------------------------------------------------------------------------
# Group faults: a lost frame word, FIFO room, restart
# ----------------------------------------------------------------------------
A_STATUS = 0x004
CTRL_RESTART = 0x02
STATUS_ALIGNED = 1 << 10


async def watch_frame(bench, record):
    """First word each bit shows the frame, and the words each included FIFO
    is held on it, in every frame state."""
    align = bench.top.u_align
    tick = RisingEdge(bench.dut.tick)
    waiting = False
    while True:
        await tick
        if not bool(align.frame_wait.value) or bool(align.aligned.value):
            waiting = False
            continue
        if not waiting:
            record.append({"word": bench.word, "first": [None] * BITS, "held": [0] * BITS})
            waiting = True
        entry = record[-1]
        showing = align.showing_frame.value.to_unsigned()
        pop = align.pop.value.to_unsigned()
        included = align.included.value.to_unsigned()
        for b in range(BITS):
            if (showing >> b) & 1 and entry["first"][b] is None:
                entry["first"][b] = bench.word
            if (showing & included & ~pop) >> b & 1:
                entry["held"][b] += 1


def done_again(bench, since):
    """Word at which train_done rose again after falling at or after since."""
    fell = next((n for n in range(since, len(bench.done)) if not bench.done[n]), None)
    if fell is None:
        return None
    return next((n for n in range(fell, len(bench.done)) if bench.done[n]), None)


async def retrain(bench, result, since, limit, name):
    """Words from since until training ends again, checked against limit."""
    while done_again(bench, since) is None and bench.word - since < limit:
        await bench.words(1)
    again = done_again(bench, since)
    result.check(again is not None, f"{name}: training did not end again within {limit} words")
    if again is None:
        return None
    words = again - since
    result.figures[f"{name}_words"] = words
    await bench.words(2)
    result.check(not bench.fail[-1], f"{name}: training ended with train_fail")
    flags = await bench.apb_read(A_FLAGS)
    result.check(flags >> 16 == 0xFFFF, f"{name}: locked bits {flags >> 16:#06x}, flags {flags & 0xFFFF:#06x}")
    return again


async def one_bit_lost(dut, result, victim, wrong, state_name):
    """The victim's pin sends a training word wrong: the victim is flagged
    at the end of state_name, and the others align and read."""
    links = stimulus.links(SETTINGS, seed())
    links[victim].pattern = wrong(links[victim].pattern)
    bench = start_bench(dut, links)
    frames = []
    cocotb.start_soon(watch_frame(bench, frames))
    words = await train(bench, result, failing=True)
    if words is not None:
        result.figures["lock_words"] = words
        await bench.words(2)
        result.check(bench.fail[-1], "train_fail is not asserted")
        flags = await bench.apb_read(A_FLAGS)
        result.figures["flags"] = flags & 0xFFFF
        result.check(flags & 0xFFFF == 1 << victim, f"flags {flags & 0xFFFF:#06x}")
        result.check(flags >> 16 == 0xFFFF & ~(1 << victim), f"locked bits {flags >> 16:#06x}")
        status = await bench.apb_read(A_STATUS)
        result.check(bool(status & STATUS_ALIGNED), "the group is not aligned in tracking")
        names = [STATE_NAMES[s] for _, s, _ in bench.states]
        after = names.index(state_name) + 1 if state_name in names[:-1] else None
        result.check(after is not None and bench.states[after][2] & 1 << victim,
                     f"bit {victim} was not flagged at the end of the {state_name} state")
        if "frame" in names and "tracking" in names:
            lasted = bench.states[names.index("tracking")][0] - bench.states[names.index("frame")][0]
            result.figures["frame_state_words"] = lasted
            result.check(lasted < TIMEOUTS[4] // 4, f"the frame state lasted {lasted} words")
        else:
            result.check(False, "no frame state before tracking")
        if frames:
            result.notes.append("frame shown at words " + " ".join(
                "-" if w is None else str(w - frames[-1]["word"]) for w in frames[-1]["first"]))
        start = bench.word
        await bench.apb_write(A_CTRL, CTRL_RUN | CTRL_CLEAR_ERRORS)
        await bench.words(2000)
        included = [b for b in range(BITS) if b != victim]
        prbs_check(bench, result, start, bits=included)
        errors = [(await bench.bit_registers(b))["errors"] for b in included]
        result.figures["prbs_errors"] = sum(errors)
        result.check(sum(errors) == 0, f"PRBS7 checkers of the included bits count {sum(errors)} error words")
    result.write(bench)


@cocotb.test()
async def frame_lost(dut):
    """Bit 9's frame word arrives with one bit wrong: bit 9 is flagged, the others align."""
    await one_bit_lost(dut, Result("frame_lost"), 9, stimulus.FrameError, "frame")


@cocotb.test()
async def marker_lost(dut):
    """Bit 12's marker words arrive with one bit wrong: bit 12 is flagged at the
    marker's time-out, and the others still have the frame wait."""
    await one_bit_lost(dut, Result("marker_lost"), 12, stimulus.MarkerError, "marker")


@cocotb.test()
async def word_alignment_stall(dut):
    """Training again with the last bit's frame late, so a FIFO waits two words on its frame."""
    result = Result("word_alignment_stall")
    targets = [0, 0, 0, 0, 32, 32, 32, 32] + spread(8, -6, 6)
    links = stimulus.links(SETTINGS, seed())
    links = stimulus.links(SETTINGS, seed(), skews=centre_targets(links, targets))
    late = [stimulus.LateFrame(link.pattern) for link in links]
    for link, pattern in zip(links, late):
        link.pattern = pattern
    bench = start_bench(dut, links)
    frames = []
    cocotb.start_soon(watch_frame(bench, frames))
    start_32 = 0x00F0 << 16 | 32
    words = await train(bench, result, setup=[(A_OVERRIDE, start_32)])
    if words is not None and frames:
        first = [None if w is None else w - frames[0]["word"] for w in frames[0]["first"]]
        result.notes.append("first training: frame shown at words " + " ".join(str(w) for w in first))
        try:
            bit, delay = stimulus.late_bit(first)
        except ValueError as error:
            result.check(False, f"first training: {error}")
            result.write(bench)
            return
        result.notes.append(f"second training: bit {bit} sends its frame {delay} words late")
        late[bit].late = delay
        restart = bench.word
        await bench.apb_write(A_CTRL, CTRL_RUN | CTRL_RESTART)
        again = await retrain(bench, result, restart, 4096, "retrain")
        if again is not None:
            held = frames[-1]["held"] if len(frames) > 1 else []
            result.figures["longest_frame_hold_words"] = max(held, default=0)
            result.notes.append("second training: words held on the frame " + " ".join(str(h) for h in held))
            result.check(max(held, default=0) == 2, f"the longest frame hold is {max(held, default=0)} words, not 2")
            await bench.words(2000)
            prbs_check(bench, result, again)
            result.notes.append("divider phases " + " ".join(str(p) for p in SETTINGS.get("divider", [])))
    else:
        result.check(False, "no frame state seen in the first training")
    result.write(bench)


@cocotb.test()
async def restart(dut):
    """Restart from tracking, then train_enable cleared and set: every bit trains again."""
    result = Result("restart")
    links = stimulus.links(SETTINGS, seed())
    bench = start_bench(dut, links)
    words = await train(bench, result)
    if words is not None:
        result.figures["lock_words"] = words
        await bench.words(256)
        prbs_check(bench, result, bench.done_word)

        # restart from tracking
        since = bench.word
        await bench.apb_write(A_CTRL, CTRL_RUN | CTRL_RESTART)
        again = await retrain(bench, result, since, 4096, "restart")
        resets = [w for w, s, _ in bench.states if s == 0 and w >= since]
        result.check(bool(resets), "no reset state after the restart")
        if again is not None:
            await bench.words(512)
            prbs_check(bench, result, again)

        # train_enable cleared in tracking, then set
        since = bench.word
        await bench.apb_write(A_CTRL, CTRL_RUN & ~1)
        await bench.words(256)
        held = [s for w, s, _ in bench.states if w >= since + 8]
        result.check(bench.states[-1][1] == 0 and all(s == 0 for s in held),
                     f"states {[STATE_NAMES[s] for s in held]} while train_enable is clear")
        result.check(not any(bench.done[since + 8:]), "train_done while train_enable is clear")
        since = bench.word
        await bench.apb_write(A_CTRL, CTRL_RUN)
        again = await retrain(bench, result, since, 4096, "enable")
        if again is not None:
            await bench.words(512)
            prbs_check(bench, result, again)
    result.write(bench)


# ----------------------------------------------------------------------------
# Drift and wander of the data edges after lock
# ----------------------------------------------------------------------------
async def watch_offsets(bench, trace, every=16):
    """Vote offset b and the L and R offsets of every bit, every few words."""
    while True:
        await bench.words(every)
        row = [bench.word]
        for b in range(BITS):
            tracker = bench.top.g_bit[b].u_bit.u_etl
            row.append((tracker.offset.value.to_signed(), tracker.left.value.to_unsigned(),
                        tracker.right.value.to_unsigned()))
        trace.append(row)


def write_trace(trace):
    dump = SETTINGS.get("dump")
    if dump:
        with open(dump.replace("codes.json", "offsets.json"), "w") as handle:
            json.dump(trace, handle)


async def tracked_flags(bench, result):
    flags = await bench.apb_read(A_FLAGS)
    result.figures["flags"] = flags & 0xFFFF
    result.check(flags & 0xFFFF == 0, f"bits flagged while the edges moved: {flags & 0xFFFF:#06x}")


async def moving_edges(dut, result, shape, jitter=None, gaps=False):
    """Trained links whose edges then move by shape; trace is None without lock."""
    moving = stimulus.Drift(shape)
    links = stimulus.links(SETTINGS, seed(), jitter=jitter, drift=moving)
    if gaps:
        for link in links:
            link.pattern = stimulus.Gaps(link.pattern)
    bench = start_bench(dut, links)
    words = await train(bench, result)
    if words is None:
        return moving, links, bench, None
    trace = []
    cocotb.start_soon(watch_offsets(bench, trace))
    moving.start = bench.word
    return moving, links, bench, trace


async def watch_windows(bench, ends):
    """Vote offset b of every bit at the end of each of its b windows."""
    trackers = [bench.top.g_bit[b].u_bit.u_etl for b in range(BITS)]
    was = [False] * BITS
    while True:
        await bench.words(1)
        for b, tracker in enumerate(trackers):
            now = bool(tracker.measuring.value)
            if was[b] and not now:
                ends.append((bench.word, b, tracker.offset.value.to_signed()))
            was[b] = now


# b is held within +-OFFSET_LIMIT (1/16 vote), where the DTL keeps 5/16 of
# a vote that way. A b at its limit, or beyond it in logic without one, in
# most windows holds the DTL at that least vote most of the time.
OFFSET_LIMIT = 11
LIMITED_SHARE = 0.5


def limited_windows(result, ends, first):
    """Share of the b windows ending from word first with b at its limit."""
    counted = [b for word, _, b in ends if word >= first]
    at_limit = sum(1 for b in counted if abs(b) >= OFFSET_LIMIT)
    share = at_limit / len(counted) if counted else 1.0
    result.figures["b_windows"] = len(counted)
    result.figures["b_limit_share"] = round(share, 3)
    result.check(bool(counted), "no b window ended while the edges moved")
    result.check(share <= LIMITED_SHARE,
                 f"b at its limit of {OFFSET_LIMIT} in {at_limit} of {len(counted)} windows")


async def steady_drift(dut, result, words_per_code, turn, jitter=None, gaps=False, settle=2000):
    """Edges later by a code every words_per_code words for turn words, then
    back at that rate; the mean D over each 256 words follows the centre."""
    shape = stimulus.steady(words_per_code, turn)
    moving, links, bench, trace = await moving_edges(dut, result, shape, jitter=jitter, gaps=gaps)
    if trace is None:
        result.write(bench)
        return
    ends = []
    cocotb.start_soon(watch_windows(bench, ends))
    checked = None
    if gaps:
        # Reads stop over the whole drift but its last words, where the
        # read words are checked.
        for link in links:
            link.pattern.begin(2 * turn - 1024)
        checked = moving.start + 2 * turn - 1024 + 64
    await bench.words(2 * turn)
    errors = [stimulus.span_errors(links[b], bench.codes["d"][b], moving, moving.start + settle, bench.word, 256)
              for b in range(BITS)]
    errors = list(zip(*errors))
    worst = max((max(row, key=abs) for row in errors), key=abs)
    result.figures["centre_error_codes"] = round(abs(worst), 3)
    result.check(abs(worst) <= LIMIT, f"mean D over 256 words {worst:+.2f} codes off the moving centre")
    late = next((n for n, row in enumerate(errors) if max(abs(e) for e in row) > LIMIT), None)
    if late is not None:
        result.notes.append(f"first span over the limit starts {settle + 256 * late} words into the drift")
    # the same spans on either side of the turn, for the notes
    before = [max(abs(e) for e in row) for n, row in enumerate(errors) if settle + 256 * (n + 1) <= turn]
    after = [max(abs(e) for e in row) for n, row in enumerate(errors) if settle + 256 * (n + 1) > turn]
    if before and after:
        result.notes.append(f"worst span before the turn {max(before):.3f} codes, from the turn on {max(after):.3f}")
    limited_windows(result, ends, moving.start + settle)
    await tracked_flags(bench, result)
    prbs_check(bench, result, checked if gaps else bench.done_word + 64)
    write_trace(trace)
    result.write(bench)


@cocotb.test()
async def drift(dut):
    """After lock the edges move later by a code every 150 words for 20,000 words, then back."""
    await steady_drift(dut, Result("drift"), 150, 20000)


@cocotb.test()
async def drift_requirement(dut):
    """The edges move a code every 100 words for 10,000 words, then back, on the clean eye."""
    await steady_drift(dut, Result("drift_requirement"), 100, 10000)


@cocotb.test()
async def drift_asymmetric(dut):
    """A code every 100 words for 10,000 words, then back, under 0.2 UI of asymmetric jitter."""
    await steady_drift(dut, Result("drift_asymmetric"), 100, 10000, jitter="asymmetric")


@cocotb.test()
async def drift_idle(dut):
    """A code every 100 words for 10,000 words, then back, with every other 8 words idle."""
    await steady_drift(dut, Result("drift_idle"), 100, 10000, gaps=True)


@cocotb.test()
async def wander(dut):
    """After lock the edges wander by 1.5 codes x sin(2 pi n / 1000) over word n."""
    result = Result("wander")
    moving, links, bench, trace = await moving_edges(dut, result, stimulus.wander)
    if trace is not None:
        await bench.words(4000)
        first = moving.start
        followed, held = [], []
        for b in range(BITS):
            codes = bench.codes["d"][b][:first + 4000]
            still = [stimulus.circular_mean(codes[first:])] * len(codes)
            followed.append(stimulus.rms_error(links[b], codes, moving, first))
            held.append(stimulus.rms_error(links[b], still, moving, first))
        result.figures["rms_error_codes"] = round(max(followed), 3)
        result.figures["rms_error_held_codes"] = round(min(held), 3)
        result.check(max(followed) <= 1.0, f"rms of D against the moving centre {max(followed):.2f} codes")
        worse = [b for b in range(BITS) if followed[b] >= held[b]]
        result.check(not worse, f"bits {worse} follow the wander worse than a D held still")
        result.notes.append("rms followed " + " ".join(f"{v:.2f}" for v in followed))
        result.notes.append("rms held " + " ".join(f"{v:.2f}" for v in held))
        await tracked_flags(bench, result)
        prbs_check(bench, result, bench.done_word + 64)
        write_trace(trace)
    result.write(bench)


# ----------------------------------------------------------------------------
# ETL disabled in a vote-offset window
# ----------------------------------------------------------------------------
CTRL_ETL_OFF = CTRL_RUN & ~0x08


async def offset_window(bench, limit):
    """First bit whose vote offset is being measured, or None within limit words."""
    for _ in range(limit):
        for b in range(BITS):
            if int(bench.top.g_bit[b].u_bit.u_etl.measuring.value):
                return b
        await bench.words(1)
    return None


async def follows_alone(bench, result, links, moving, bits, label, span=1536):
    """b at 0, the DTL free, and D on the moving centre after span words."""
    await bench.words(16)
    for b in bits:
        tracker = bench.top.g_bit[b].u_bit.u_etl
        result.check(bench.vote_offset(b) == 0, f"{label}: bit {b} keeps b = {bench.vote_offset(b)}")
        result.check(int(tracker.measuring.value) == 0, f"{label}: bit {b} is still in its b window")
    first = bench.word
    await bench.words(span)
    expected = (moving(bench.word) - moving(first)) / stimulus.CODE_STEP_PS
    worst = 0.0
    for b in bits:
        codes = bench.codes["d"][b][first:]
        moved = checks.wrap_difference(codes[-1], codes[0])
        result.check(abs(moved - expected) <= 3, f"{label}: bit {b} D moved {moved} codes, edges {expected:.1f}")
        shift = sum(moving(n) for n in range(bench.word - 256, bench.word)) / 256
        error = links[b].centre_error_codes(bench.codes["d"][b][-256:], drift_ps=shift)
        worst = max(worst, abs(error))
        result.check(abs(error) <= LIMIT, f"{label}: bit {b} mean D {error:+.2f} codes off the edges' centre")
    return worst


@cocotb.test()
async def etl_off_tracking(dut):
    """etl_enable cleared in a vote-offset window, then again on a bit forced in one."""
    result = Result("etl_off_tracking")
    moving = stimulus.Drift(stimulus.ramp)
    links = stimulus.links(SETTINGS, seed(), drift=moving)
    bench = start_bench(dut, links)
    words = await train(bench, result)
    if words is not None:
        moving.start = bench.word

        # cleared in a window
        bit = await offset_window(bench, 4096)
        result.check(bit is not None, "no vote-offset window within 4,096 words of tracking")
        if bit is not None:
            result.notes.append(f"ETL off in a window of bit {bit}, {bench.word - moving.start} words into tracking")
            await bench.apb_write(A_CTRL, CTRL_ETL_OFF)
            worst = await follows_alone(bench, result, links, moving, range(BITS), "ETL off")
            result.figures["centre_error_codes"] = round(worst, 3)

        # cleared while a bit in a window is forced, then the force released
        await bench.apb_write(A_CTRL, CTRL_RUN)
        bit = await offset_window(bench, 4096)
        result.check(bit is not None, "no vote-offset window within 4,096 words after the ETL came back")
        if bit is not None:
            code = bench.codes["d"][bit][-1]
            result.notes.append(f"bit {bit} forced at code {code} in its window, then the ETL off")
            await bench.apb_write(A_OVERRIDE, (1 << bit) << 16 | 1 << 8 | code)
            await bench.words(8)
            await bench.apb_write(A_CTRL, CTRL_ETL_OFF)
            await bench.words(8)
            await bench.apb_write(A_OVERRIDE, 0)
            worst = await follows_alone(bench, result, links, moving, [bit], "forced")
            result.figures["forced_centre_error_codes"] = round(worst, 3)
    result.write(bench)


# ----------------------------------------------------------------------------
# Closed eye on the group clock's bit
# ----------------------------------------------------------------------------
@cocotb.test()
async def closed_bit_zero(dut):
    """The eye of bit 0 is closed: it is flagged and its loops hold, the others train."""
    result = Result("closed_bit_zero")
    links = stimulus.links(SETTINGS, seed(), closed=0)
    bench = start_bench(dut, links)
    words = await train(bench, result, limit=4096 + 4096, failing=True)
    if words is not None:
        await bench.words(1024)
        result.check(bench.fail[-1], "train_fail is not asserted")
        flags = await bench.apb_read(A_FLAGS)
        result.figures["closed_flags"] = flags & 0xFFFF
        result.check(flags & 0xFFFF == 1, f"flags {flags & 0xFFFF:#06x}")
        flagged = next((w for w, _, f in bench.states if f & 1), None)
        result.check(flagged is not None, "bit 0 was not flagged at the end of a state")
        if flagged is not None:
            moved = 0
            for side in "dlr":
                codes = bench.codes[side][0][flagged + 16:]
                moved += len(set(codes)) > 1
                result.notes.append(f"bit 0 {side.upper()} codes after the flag {sorted(set(codes))[:8]}")
            result.figures["moved_codes"] = moved
            result.check(moved == 0, f"{moved} of bit 0's three codes moved after its flag")
        result.figures["read_words"] = len(bench.read_words)
        result.check(len(bench.read_words) >= 512, f"only {len(bench.read_words)} words read with bit 0 flagged")
    result.write(bench)
