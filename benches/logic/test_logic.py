"""Self-checking cases of the logic, with the RTL's loop closed around the phase model."""

import json
import os
from types import SimpleNamespace

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

from leytra import loop, rtl
from leytra.logic_harness import HALF_NS, WORD_NS, ClosedLoop, lock_point, pack

PACKAGE = rtl.package()
PARAMS = loop.LoopParams.from_package()
RJ_UI_RMS = 0.01
LOCK_LIMIT_US = 10.0
HOLD_WORDS = 2000
HOLD_LIMIT_UI = 0.2
HOLD_MARK_UI = 0.25
CONTROL_TRACK_CHECKED = 0b1100
CONTROL_HOLD_CHECKED = 0b1101
FLAG_NO_TRANSITION = 0b001


def record(case, **figures):
    """Appends the case's figures to the bench's record, which benches/logic.py reads."""
    path = os.environ.get("LEYTRA_LOGIC_RECORD")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": case, **figures}) + "\n")


def phase_model(words, ppm=0.0, seed=1, pattern="prbs31", rj=RJ_UI_RMS, timing=None, offset_ui=0.0):
    return loop.PhaseModel(words, ppm=ppm, rj_ui_rms=rj, seed=seed, pattern=pattern, timing=timing,
                           offset_ui=offset_ui)


async def locked_loop(dut, ppm, seed, words=1300, after=400):
    bench = ClosedLoop(dut, phase_model(words + after, ppm=ppm, seed=seed))
    await bench.start()
    await bench.run(words, stop_at_lock=True)
    return bench


def encoder_loads(start, target):
    """Controls of each load from start to target, as the shared crossing sequence gives them."""
    quadrant, step = divmod(start, 16)
    loads = []
    while True:
        quadrant, step = loop.encoder_step(quadrant, step, target)
        loads.append(loop.controls(quadrant, step))
        if (16 * quadrant + step) % 64 == target and step != 16:
            return loads


# lock

@cocotb.test()
@cocotb.parametrize(ppm=[200, -200], seed=[1, 2, 3])
async def lock_from_reset(dut, ppm, seed):
    bench = await locked_loop(dut, ppm, seed)
    word = bench.lock_word()
    lock_time = None if word is None else word * 8e-3
    record("lock_from_reset", ppm=ppm, seed=seed, lock_time_us=lock_time)
    dut._log.info("lock at %+d ppm, seed %d: %s us", ppm, seed, lock_time)
    assert lock_time is not None and lock_time <= LOCK_LIMIT_US


@cocotb.test()
async def codes_match_model(dut):
    # track, hold, a track too short to latch a mean, and hold again
    bench = ClosedLoop(dut, phase_model(2100, ppm=200, seed=4))
    await bench.start()
    await bench.run(1000)
    await bench.write(PACKAGE.RegControl, loop.MODE_HOLD)
    await bench.run(600)
    await bench.write(PACKAGE.RegControl, loop.MODE_TRACK)
    await bench.run(200)
    await bench.write(PACKAGE.RegControl, loop.MODE_HOLD)
    await bench.run(200)
    codes, locked = bench.model_codes(PARAMS)
    mismatches = [word for word, (ours, theirs) in enumerate(zip(bench.codes, codes)) if ours != theirs]
    model_lock = next((word for word, state in enumerate(locked) if state), None)
    record("codes_match_model", words=len(bench.codes), mismatches=len(mismatches))
    assert not mismatches, f"first mismatch at word {mismatches[0]}"
    assert model_lock is not None and bench.lock_word() == model_lock


@cocotb.test()
@cocotb.parametrize(ppm=[300, -300])
async def lock_within_range(dut, ppm):
    bench = await locked_loop(dut, ppm, 1)
    word = bench.lock_word()
    lock_time = None if word is None else word * 8e-3
    record("lock_within_range", ppm=ppm, lock_time_us=lock_time)
    assert lock_time is not None and lock_time <= LOCK_LIMIT_US


@cocotb.test()
async def jitter_after_lock(dut):
    words = 2300
    bench = ClosedLoop(dut, phase_model(1300 + words + 50, ppm=200, seed=1))
    await bench.start()
    await bench.run(1300, stop_at_lock=True)
    assert bench.lock_word() is not None

    # 0.4 UIpp at 1 MHz, starting from zero at the next word
    bench.phase.sj_uipp, bench.phase.sj_hz = 0.4, 1e6
    bench.phase.sj_start_ps = (bench.word + 1) * PACKAGE.WordBits * loop.UI_PS
    await bench.run(words)
    flags = await bench.read(PACKAGE.RegFlags)
    held = all(bench.locked[-words:])
    worst = float(np.max(np.abs(np.concatenate(bench.errors[-words:]))))
    record("jitter_after_lock", words=words, held=held, flags=flags, worst_phase_error_ui=worst)
    assert held and flags == 0, f"lock held {held}, flags {flags:#05b}"


@cocotb.test()
@cocotb.parametrize(after=["activity", "lock"])
async def data_stops(dut, after):
    bench = ClosedLoop(dut, phase_model(1900, ppm=200, seed=2))
    await bench.start()
    if after == "activity":
        await bench.run(100)
        assert await bench.read(PACKAGE.RegStatus) & 0x7 == loop.SEQ_ACQUIRE
    else:
        await bench.run(1300, stop_at_lock=True)
        assert bench.lock_word() is not None
    stop = bench.word + 1
    bench.silent_from = stop
    await bench.run(500)
    flags = await bench.read(PACKAGE.RegFlags)
    status = await bench.read(PACKAGE.RegStatus)

    # lock may last until a window without transitions ends, but never returns
    after_stop = bench.locked[stop:]
    relocked = any(now and not before for before, now in zip(after_stop, after_stop[1:]))
    never = not any(bench.locked) if after == "activity" else not relocked and not after_stop[-1]
    flagged = bool(flags & FLAG_NO_TRANSITION) and status & 0x7 == loop.SEQ_ACTIVITY and never
    record("data_stops", after=after, flags=flags, timeout_flagged=flagged)
    assert flagged, f"flags {flags:#05b}, state {status & 0x7}, lock seen {any(after_stop)}"


# modes and checker

def hold_figures(bench, start, stop=None):
    """Worst sampling error of words start to stop, and the words until it first passes HOLD_MARK_UI."""
    worst = np.array([np.max(np.abs(error)) for error in bench.errors[start:stop]])
    if worst.size == 0:
        raise ValueError("no words after the hold began")
    over = np.flatnonzero(worst > HOLD_MARK_UI)
    return float(worst.max()), None if over.size == 0 else int(over[0])


def centred_code(bench, word):
    """Code that puts the mean sampling instant of a later word on the bit centre, from the phase model's
    error in the latest word, its ppm and the ideal curves' 32 codes a UI."""
    error = float(np.mean(bench.errors[-1]))
    walk = (word - (bench.word - 1)) * PACKAGE.WordBits * bench.phase.ppm * 1e-6
    return int(round(bench.unwrapped[-1] - 32 * (error + walk))) % PACKAGE.Codes


async def hold_from_lock(dut, case, ppm, seed, entry):
    """Lock from reset, track for entry words, request hold, and judge the worst sampling error from the request
    to HOLD_WORDS after lock reads low, which is when hold takes effect."""
    wait_limit = PACKAGE.LockWindowWords + 4
    bench = ClosedLoop(dut, phase_model(1300 + entry + wait_limit + HOLD_WORDS + 50, ppm=ppm, seed=seed))
    await bench.start()
    await bench.run(1300, stop_at_lock=True)
    assert bench.lock_word() is not None
    if entry:
        await bench.run(entry)
    start = bench.word
    await bench.write(PACKAGE.RegControl, loop.MODE_HOLD)
    while bench.locked[-1] and bench.word - start < wait_limit:
        await bench.step()
    assert not bench.locked[-1], f"lock still high {wait_limit} words after the hold request"
    wait = bench.word - 1 - start
    await bench.run(HOLD_WORDS)
    worst, to_mark = hold_figures(bench, start)
    record(case, ppm=ppm, seed=seed, entry=entry, wait_words=wait, words=len(bench.errors) - start,
           worst_phase_error_ui=worst, words_to_mark=to_mark)
    assert worst <= HOLD_LIMIT_UI, f"{worst:.3f} UI in hold"


@cocotb.test()
@cocotb.parametrize(ppm=[200, -200], seed=[1, 2], entry=[128, 256, 384, 512])
async def hold_after_lock(dut, ppm, seed, entry):
    await hold_from_lock(dut, "hold_after_lock", ppm, seed, entry)


@cocotb.test()
@cocotb.parametrize(ppm=[200, -200], seed=[1, 2, 3], entry=[0, 64])
async def hold_at_lock(dut, ppm, seed, entry):
    await hold_from_lock(dut, "hold_at_lock", ppm, seed, entry)


@cocotb.test()
@cocotb.parametrize(after=[0, 64, 300])
async def hold_request_timing(dut, after):
    # a request in the first lock window takes effect when it ends, a later one at the next word edge
    bench = ClosedLoop(dut, phase_model(1300 + after + 300, ppm=-200, seed=2))
    await bench.start()
    await bench.run(1300, stop_at_lock=True)
    lock = bench.lock_word()
    assert lock is not None
    await bench.run(after)
    request = bench.word
    await bench.write(PACKAGE.RegControl, loop.MODE_HOLD)
    await bench.run(250)
    effect = next((word for word in range(lock, len(bench.locked)) if not bench.locked[word]), None)
    expected = max(lock + PACKAGE.LockWindowWords, request + 1)
    codes, _ = bench.model_codes(PARAMS)
    mismatches = [word for word, (ours, theirs) in enumerate(zip(bench.codes, codes)) if ours != theirs]
    record("hold_request_timing", after=after, lock_word=lock, request_word=request, effect_word=effect,
           expected_word=expected, mismatches=len(mismatches))
    assert effect == expected, f"hold took effect at word {effect} against {expected}"
    assert not mismatches, f"first mismatch at word {mismatches[0]}"


@cocotb.test()
@cocotb.parametrize(ppm=[200, -200])
async def hold_track_hold(dut, ppm):
    bench = await locked_loop(dut, ppm, 1, after=128 + 400 + HOLD_WORDS + 50)
    assert bench.lock_word() is not None
    await bench.run(128)
    first = bench.word
    await bench.write(PACKAGE.RegControl, loop.MODE_HOLD)
    await bench.run(300)
    back = bench.word
    await bench.write(PACKAGE.RegControl, loop.MODE_TRACK)
    await bench.run(100)
    second = bench.word
    await bench.write(PACKAGE.RegControl, loop.MODE_HOLD)
    await bench.run(HOLD_WORDS)
    first_worst, _ = hold_figures(bench, first, back + 3)
    second_worst, to_mark = hold_figures(bench, second)
    record("hold_track_hold", ppm=ppm, first_worst_ui=first_worst, second_worst_ui=second_worst,
           words_to_mark=to_mark)
    assert max(first_worst, second_worst) <= HOLD_LIMIT_UI, f"{first_worst:.3f} and {second_worst:.3f} UI"


@cocotb.test()
@cocotb.parametrize(ppm=[200, -200])
async def fixed_then_hold(dut, ppm):
    # fixed phase at the code where the bit centre will be when hold begins
    words = 300
    bench = await locked_loop(dut, ppm, 2, after=128 + words + HOLD_WORDS + 50)
    assert bench.lock_word() is not None
    await bench.run(128)
    code = centred_code(bench, bench.word + 1 + words + 3)
    await bench.write(PACKAGE.RegFixedCode, code)
    await bench.write(PACKAGE.RegControl, loop.MODE_FIXED)
    await bench.run(words - 1)
    start = bench.word
    await bench.write(PACKAGE.RegControl, loop.MODE_HOLD)
    await bench.run(HOLD_WORDS)
    entry = float(np.max([np.max(np.abs(error)) for error in bench.errors[start + 3:start + 6]]))
    worst, to_mark = hold_figures(bench, start + 3)
    record("fixed_then_hold", ppm=ppm, code=code, entry_error_ui=entry, worst_phase_error_ui=worst,
           words_to_mark=to_mark)
    assert worst <= HOLD_LIMIT_UI, f"{worst:.3f} UI in hold, {entry:.3f} UI at entry"


@cocotb.test()
async def hold_without_mean(dut):
    # hold before the first mean is latched runs on the integrator as it stands, with no fraction
    bench = ClosedLoop(dut, phase_model(700, ppm=200, seed=1))
    await bench.start()
    await bench.run(300)
    await bench.write(PACKAGE.RegControl, loop.MODE_HOLD)
    await bench.run(10)
    status = await bench.read(PACKAGE.RegStatus)
    integrator = ((status >> 16) & 0xFFFF) - ((status >> 16) & 0x8000) * 2
    first = len(bench.unwrapped)
    await bench.run(250)
    moved = bench.unwrapped[-1] - bench.unwrapped[first]
    expected = integrator * (len(bench.unwrapped) - 1 - first) / 2 ** PACKAGE.FractionBits
    record("hold_without_mean", integrator=integrator, codes_moved=moved, expected=expected)
    assert integrator != 0 and abs(moved - expected) <= 1, f"moved {moved} against {expected:.2f}"

@cocotb.test()
async def hold_keeps_data(dut):
    bench = await locked_loop(dut, 200, 1)
    assert bench.lock_word() is not None
    await bench.write(PACKAGE.RegControl, CONTROL_TRACK_CHECKED)
    await bench.run(4)
    await bench.write(PACKAGE.RegErrors, 0)
    await bench.run(4)
    await bench.write(PACKAGE.RegControl, CONTROL_HOLD_CHECKED)

    # a request this soon after lock waits for the first lock window's end, and lock reads low once hold runs
    for _ in range(PACKAGE.LockWindowWords + 4):
        if not bench.locked[-1]:
            break
        await bench.step()
    assert not bench.locked[-1], "hold did not take effect"
    start = bench.unwrapped[-1]
    await bench.run(250)
    errors = await bench.read(PACKAGE.RegErrors)
    moved = bench.unwrapped[-1] - start
    worst = float(np.max(np.abs(np.concatenate(bench.errors[-250:]))))
    record("hold_keeps_data", errors=errors, codes_moved=moved, worst_phase_error_ui=worst)
    assert errors == 0
    # 200 ppm is 0.82 codes a word, downwards
    assert -230 < moved < -180


@cocotb.test()
async def prbs_checker(dut):
    bench = await locked_loop(dut, 0, 2)
    await bench.write(PACKAGE.RegControl, CONTROL_TRACK_CHECKED)
    await bench.run(4)
    await bench.write(PACKAGE.RegErrors, 0)
    await bench.run(100)
    clean = await bench.read(PACKAGE.RegErrors)

    # one wrong bit counts once for itself and once for each tap it feeds
    bench.flips[bench.word + 1] = [60]
    await bench.run(8)
    single = await bench.read(PACKAGE.RegErrors)

    # PRBS31 data against the PRBS7 checker
    await bench.write(PACKAGE.RegControl, 0b1000)
    await bench.run(4)
    await bench.write(PACKAGE.RegErrors, 0)
    await bench.run(4)
    wrong_pattern = await bench.read(PACKAGE.RegErrors)
    record("prbs_checker", clean=clean, single=single, wrong_pattern=wrong_pattern)
    assert clean == 0
    assert single - clean == 3
    assert wrong_pattern > 100


@cocotb.test()
async def prbs7_checked(dut):
    bench = ClosedLoop(dut, phase_model(1400, ppm=-100, seed=5, pattern="prbs7"))
    await bench.start()
    await bench.run(1300, stop_at_lock=True)
    await bench.write(PACKAGE.RegControl, 0b1000)
    await bench.run(4)
    await bench.write(PACKAGE.RegErrors, 0)
    await bench.run(50)
    errors = await bench.read(PACKAGE.RegErrors)
    record("prbs7_checked", errors=errors)
    assert bench.lock_word() is not None and errors == 0


@cocotb.test()
async def hold_at_clamp(dut):
    bench = ClosedLoop(dut, phase_model(900, pattern="zeros", rj=0.0))
    await bench.start()

    # early votes in every word drive the integrator onto its clamp, and hold starts from its mean
    data = np.arange(PACKAGE.WordBits, dtype=np.int8) % 2
    for word in range(bench.word, bench.word + 500):
        bench.override[word] = (data, data.copy())
    await bench.run(480)
    status = await bench.read(PACKAGE.RegStatus)
    integrator = ((status >> 16) & 0xFFFF) - ((status >> 16) & 0x8000) * 2
    await bench.write(PACKAGE.RegControl, loop.MODE_HOLD)
    await bench.run(40)
    first = len(bench.unwrapped)
    await bench.run(250)
    rate = (bench.unwrapped[-1] - bench.unwrapped[first]) / (len(bench.unwrapped) - 1 - first)
    steps = np.diff(bench.unwrapped[first:])
    expected = PACKAGE.IntegratorClamp / 2 ** PACKAGE.FractionBits
    record("hold_at_clamp", integrator=integrator, codes_a_word=rate, expected=expected,
           largest_step=int(np.abs(steps).max()))
    assert integrator == PACKAGE.IntegratorClamp
    assert abs(rate - expected) < 0.01 * expected, f"{rate:.3f} codes a word against {expected:.3f}"


@cocotb.test()
async def fixed_and_back(dut):
    bench = await locked_loop(dut, 200, 2)
    assert bench.lock_word() is not None
    await bench.write(PACKAGE.RegFixedCode, (bench.codes[-1] + 32) % 64)
    await bench.write(PACKAGE.RegControl, loop.MODE_FIXED)
    fixed = bench.word
    await bench.run(100)
    await bench.write(PACKAGE.RegControl, loop.MODE_TRACK)
    back = bench.word
    await bench.run(1300, stop_at_lock=True)
    flags = await bench.read(PACKAGE.RegFlags)
    low_while_fixed = not any(bench.locked[fixed:back])
    relock = next((word for word in range(back, len(bench.locked)) if bench.locked[word]), None)
    relock_us = None if relock is None else (relock - back) * 8e-3
    record("fixed_and_back", low_while_fixed=low_while_fixed, flags=flags, relock_us=relock_us)
    assert low_while_fixed and flags == 0, f"lock low {low_while_fixed}, flags {flags:#05b}"
    assert relock_us is not None and relock_us <= LOCK_LIMIT_US


@cocotb.test()
async def lock_at_wrap(dut):
    # half a UI of offset puts the bit centres at codes 0 and 32, and the loop starts at 0
    bench = ClosedLoop(dut, phase_model(1400, seed=3, offset_ui=0.5))
    await bench.start()
    await bench.run(1300, stop_at_lock=True)
    word = bench.lock_word()
    assert word is not None
    point = lock_point(bench.codes, word, PACKAGE)
    span = bench.codes[word - PACKAGE.LockWindows * PACKAGE.LockWindowWords:word]
    straddles = min(span) <= 3 and max(span) >= 60
    distance = abs((point.mean + 32) % 64 - 32)
    record("lock_at_wrap", lock_us=word * 8e-3, code=point.code, mean=point.mean, straddles=straddles)
    assert straddles and distance <= 2, f"mean {point.mean:.2f}, codes {min(span)} to {max(span)}"


@cocotb.test()
@cocotb.parametrize(move=[(8, 40), (40, 8), (15, 16), (16, 15), (13, 17), (17, 13), (63, 0), (0, 63)])
async def fixed_phase_sequence(dut, move):
    start, target = move
    bench = ClosedLoop(dut, phase_model(300, pattern="zeros", rj=0.0))
    await bench.start()
    await bench.write(PACKAGE.RegFixedCode, start)
    await bench.write(PACKAGE.RegControl, loop.MODE_FIXED)
    await bench.run(20)
    assert bench.codes[-1] == start
    await bench.write(PACKAGE.RegFixedCode, target)
    first = len(bench.codes)
    await bench.run(16)
    loads = []
    for controls in bench.loads[first - 1:]:
        if not loads or controls != loads[-1]:
            loads.append(controls)
    expected = [loop.controls(*divmod(start, 16))] + encoder_loads(start, target)
    record("fixed_phase_sequence", start=start, target=target, loads=len(loads) - 1)
    assert loads == expected, f"{start}->{target}: {loads} against {expected}"


# registers

@cocotb.test()
async def register_access(dut):
    bench = ClosedLoop(dut, phase_model(800, pattern="zeros", rj=0.0))
    await bench.start()
    resets = {address: await bench.read(address) for address in range(8)}
    assert resets[PACKAGE.RegControl] == 0b0100
    assert resets[PACKAGE.RegGains] == (PACKAGE.Ki << 16) | PACKAGE.Kp
    assert resets[PACKAGE.RegLockTimeout] == PACKAGE.LockTimeoutWords
    assert resets[PACKAGE.RegFlags] == 0 and resets[PACKAGE.RegErrors] == 0

    # read back what was written
    values = {PACKAGE.RegControl: 0b1101, PACKAGE.RegFixedCode: 0x2A, PACKAGE.RegGains: (7 << 16) | 300,
              PACKAGE.RegLockTimeout: 0x1234}
    for address, value in values.items():
        await bench.write(address, value)
        assert await bench.read(address) == value, f"register {address}"
    await bench.write(PACKAGE.RegControl, 0b0100)
    await bench.write(PACKAGE.RegGains, (PACKAGE.Ki << 16) | PACKAGE.Kp)

    # sticky flag, cleared by a one
    await bench.run(PACKAGE.NoTransitionTimeoutWords + 8)
    assert await bench.read(PACKAGE.RegFlags) == 0b001
    await bench.write(PACKAGE.RegFlags, 0b110)
    assert await bench.read(PACKAGE.RegFlags) == 0b001
    await bench.write(PACKAGE.RegFlags, 0b001)
    cleared = await bench.read(PACKAGE.RegFlags)

    # status and restart
    status = await bench.read(PACKAGE.RegStatus)
    await bench.write(PACKAGE.RegCommand, 1)
    await bench.run(2)
    after_restart = await bench.read(PACKAGE.RegFlags)
    record("register_access", status=status, cleared=cleared)
    assert cleared == 0 and after_restart == 0
    assert status & 0x7 == loop.SEQ_ACTIVITY
    assert (status >> 4) & 0x3F == bench.codes[-1]


# time-outs

@cocotb.test()
async def no_transitions(dut):
    bench = ClosedLoop(dut, phase_model(700, pattern="zeros", rj=0.0))
    await bench.start()
    await bench.run(600)
    flags = await bench.read(PACKAGE.RegFlags)
    status = await bench.read(PACKAGE.RegStatus)
    flagged = flags == 0b001 and status & 0x7 == loop.SEQ_ACTIVITY and not any(bench.locked)
    record("no_transitions", flags=flags, timeout_flagged=flagged)
    assert flagged


@cocotb.test()
@cocotb.parametrize(ppm=[500, -500, 750, -750, 800, -800, 900, -900, 1000, 2000, 10000])
async def out_of_range(dut, ppm):
    words = PACKAGE.ActivityWords + PACKAGE.LockTimeoutWords + 40
    bench = ClosedLoop(dut, phase_model(words + 10, ppm=ppm, seed=1))
    await bench.start()
    await bench.run(words)
    flags = await bench.read(PACKAGE.RegFlags)
    status = await bench.read(PACKAGE.RegStatus)
    flagged = flags & 0b010 != 0 and status & 0x7 == loop.SEQ_TIMED_OUT and not any(bench.locked)
    record("out_of_range", ppm=ppm, flags=flags, timeout_flagged=flagged)
    assert flagged


@cocotb.test()
async def lock_lost(dut):
    bench = await locked_loop(dut, 0, 3, words=1300)
    assert bench.lock_word() is not None

    # a frequency step far beyond the integrator clamp
    bench.phase.ppm = 3000
    await bench.run(300)
    flags = await bench.read(PACKAGE.RegFlags)
    status = await bench.read(PACKAGE.RegStatus)
    record("lock_lost", flags=flags, state=status & 0x7)
    assert flags & 0b100 and not bench.locked[-1]
    assert status & 0x7 == loop.SEQ_ACQUIRE


# latency

@cocotb.test()
async def latency(dut):
    bench = ClosedLoop(dut, phase_model(60, pattern="zeros", rj=0.0))
    await bench.start()
    await bench.write(PACKAGE.RegGains, 256)
    await bench.run(8)

    # one word of early votes, then no transitions
    word = bench.word + 1
    data = np.arange(PACKAGE.WordBits, dtype=np.int8) % 2
    bench.override[word] = (data, data.copy())
    await bench.run(12)
    moved = [index for index, code in enumerate(bench.codes) if code != 0]
    latency_words = moved[0] - word if moved else None
    record("latency", latency_words=latency_words)
    assert latency_words is not None and latency_words <= PACKAGE.LatencyWordsMax
    assert latency_words == PACKAGE.LatencyWords


# word clock and bit order

async def edge_times(signal, edge, times):
    while True:
        await edge(signal)
        times.append(get_sim_time(unit="ps"))


async def word_outputs(dut, bench, outputs):
    while True:
        await RisingEdge(dut.clk_half_i)
        if int(dut.word_clk_o.value) == 1:
            outputs[bench.word] = int(dut.data_o.value)


@cocotb.test()
async def word_clock_and_bit_order(dut):
    bench = ClosedLoop(dut, phase_model(60, pattern="zeros", rj=0.0))
    await bench.start()
    rises, falls, outputs = [], [], {}
    cocotb.start_soon(edge_times(dut.word_clk_o, RisingEdge, rises))
    cocotb.start_soon(edge_times(dut.clk_half_i, FallingEdge, falls))
    cocotb.start_soon(word_outputs(dut, bench, outputs))

    # random words in, each must leave data_o two word edges later, two bits late
    rng = np.random.default_rng(1)
    first = bench.word + 1
    words = rng.integers(0, 2, size=(12, PACKAGE.WordBits)).astype(np.int8)
    for index, word in enumerate(words):
        bench.override[first + index] = (word, np.zeros_like(word))
    await bench.run(len(words) + 4)
    lag, mask = PACKAGE.EdgeLagBits, (1 << PACKAGE.WordBits) - 1
    wrong = []
    for index in range(1, len(words)):
        expected = ((pack(words[index]) << lag) | (pack(words[index - 1]) >> (PACKAGE.WordBits - lag))) & mask
        if outputs.get(first + index + 2) != expected:
            wrong.append(first + index)

    # the word clock rises on every other falling edge of clk_half_i
    periods = set(np.diff(rises).round().astype(int))
    half_periods = set(np.diff(falls).round().astype(int))
    on_falls = all(rise in falls for rise in rises)
    record("word_clock_and_bit_order", words=len(words) - 1, wrong_words=len(wrong), periods_ps=sorted(int(period) for period in periods),
           on_falling_edges=on_falls)
    assert half_periods == {HALF_NS * 1000} and periods == {WORD_NS * 1000}, (half_periods, periods)
    assert len(rises) > 10 and on_falls
    assert not wrong, f"words out of order from word {wrong[0]}"


# the lane's request, skipped in the bench run

@cocotb.test(skip="LEYTRA_CODE_AT_LOCK" not in os.environ)
async def code_at_lock_case(dut):
    request = json.loads(open(os.environ["LEYTRA_CODE_AT_LOCK"]).read())
    timing = None
    if "d0_instant_ps" in request:
        timing = SimpleNamespace(d0_instant_ps=request["d0_instant_ps"], e0_instant_ps=request["e0_instant_ps"])
    bench = ClosedLoop(dut, phase_model(1500, ppm=request["ppm"], seed=request["seed"], timing=timing,
                                        offset_ui=request["offset_ui"]))
    await bench.start()
    await bench.run(1400, stop_at_lock=True)
    word = bench.lock_word()
    point = None if word is None else lock_point(bench.codes, word, PACKAGE)
    with open(os.environ["LEYTRA_ANSWER"], "w") as handle:
        json.dump({"code": None if point is None else point.code, "mean": None if point is None else point.mean,
                   "lock_word": word}, handle)
    assert point is not None
