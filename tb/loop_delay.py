# ============================================================================
# loop_delay.py : injected votes against the rot_d moves they make
# ============================================================================
"""One simulation, settings in LOGIC_CASE (JSON) as for the logic cases."""

import json
import os

import cocotb
from cocotb.triggers import RisingEdge

import bench_checks as checks

SETTINGS = json.loads(os.environ.get("LOGIC_CASE", "{}"))
BITS = 16
MASK34 = checks.MASK34
A_OVERRIDE = 0x01C
LIMIT = 3

# start code in the middle of quadrant 0, so that no step crosses a boundary
START_CODE = 16
SPACING = 16
INJECTIONS = 40

# Bit 8 = 0 and bits 9 to 12 = 1 give one transition in the phase
# detector's cycle, the word's third. An edge sample still at 0 is early
# (+1), one already at 1 late (-1).
VOTE_WORD = 0x1E00
QUIET_WORD = 0x0000
EDGES = {1: 0x0, -1: 0x1}


async def apb_write(dut, tick, address, data):
    await tick
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = address, data
    await tick
    dut.penable.value = 1
    await tick
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0


def stage(dut, vote_of_bit):
    data = edges = 0
    for b in range(BITS):
        vote = vote_of_bit(b)
        if vote:
            data  |= VOTE_WORD << (16 * b)
            edges |= EDGES[vote] << (4 * b)
    dut.stage_d.value = data
    dut.stage_e.value = edges
    dut.stage_l.value = 0
    dut.stage_r.value = 0


@cocotb.test()
async def loop_delay(dut):
    """Single votes far apart in acquisition; words from each to the rot_d move."""
    failures, figures, notes = [], {}, []
    tick = RisingEdge(dut.tick)
    stage(dut, lambda b: 0)
    dut.rst_n.value = 0
    for _ in range(8):
        await tick
    dut.rst_n.value = 1
    await apb_write(dut, tick, A_OVERRIDE, 0xFFFF << 16 | START_CODE)

    # The sequencer holds the start code for 64 words, then acquisition runs
    # the filter, which holds in every word without a transition.
    for _ in range(96):
        await tick
    sign = [1 if b % 2 == 0 else -1 for b in range(BITS)]
    controls = [[] for _ in range(BITS)]
    votes = [[] for _ in range(BITS)]
    for word in range(SPACING * (INJECTIONS + 1)):
        await tick
        rot_d = dut.rot_d.value.to_unsigned()
        inject = word % SPACING == 0 and word < SPACING * INJECTIONS
        stage(dut, lambda b: sign[b] if inject else 0)
        for b in range(BITS):
            controls[b].append((rot_d >> (34 * b)) & MASK34)
            votes[b].append(sign[b] if inject else 0)
    state = dut.dut.u_sequencer.state.value.to_unsigned()
    if state != 1:
        failures.append(f"the votes ran past acquisition into sequencer state {state}")

    delays = set()
    moves_seen = 0
    for b in range(BITS):
        try:
            moves = checks.vote_delays(controls[b], votes[b], longest=SPACING - 1)
        except ValueError as error:
            failures.append(f"bit {b}: {error}")
            continue
        moves_seen += len(moves)
        for word, vote, delay, move in moves:
            delays.add(delay)
            if abs(move - vote) > 1e-6:
                failures.append(f"bit {b}: vote {vote:+d} in word {word} moved D by {move:+.3f} codes")
    notes.append(f"{moves_seen} D steps over 16 bits from {INJECTIONS} single votes each, "
                 f"votes {SPACING} words apart, start code {START_CODE}")
    notes.append("delay in words from the word whose samples carry the vote "
                 "to the first word sampled with the moved rot_d")
    if len(delays) == 1:
        figures["vote_to_rot_d_words"] = delays.pop()
        if figures["vote_to_rot_d_words"] > LIMIT:
            failures.append(f"vote to rot_d takes {figures['vote_to_rot_d_words']} words")
    elif delays:
        failures.append(f"the delay from vote to rot_d varies: {sorted(delays)} words")
    else:
        failures.append("no vote moved rot_d")

    record = {"case": "loop_delay", "failures": failures, "figures": figures, "notes": notes, "codes": {}}
    path = SETTINGS.get("result")
    if path:
        with open(path, "w") as handle:
            json.dump(record, handle, indent=1)
    for line in notes + failures:
        cocotb.log.info(line)
