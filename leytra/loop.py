"""Time-step model of the clock recovery loop: the RTL's word step and the phase model around it."""

from dataclasses import dataclass, field

import numpy as np

from leytra import rtl

UI_PS = 62.5
PERIOD_PS = 125.0
WORD_NS = 8.0


@dataclass(frozen=True)
class LoopParams:
    word_bits: int
    fraction_bits: int
    phase_bits: int
    codes: int
    quadrant_codes: int
    move_step_codes: int
    kp: int
    ki: int
    move_clamp: int
    integrator_clamp: int
    lead_clamp: int
    activity_words: int
    activity_min_transitions: int
    no_transition_timeout_words: int
    lock_window_words: int
    lock_windows: int
    lock_code_pp: int
    lock_integrator_drift: int
    lock_slips_max: int
    lock_min_transitions: int
    lock_timeout_words: int
    latency_words: int
    average_window_words: int
    average_windows: int
    average_shift: int

    @classmethod
    def from_package(cls, path=rtl.PACKAGE):
        package = rtl.package(path)
        return cls(word_bits=package.WordBits, fraction_bits=package.FractionBits, phase_bits=package.PhaseBits,
                   codes=package.Codes, quadrant_codes=package.QuadrantCodes,
                   move_step_codes=package.MoveStepCodes, kp=package.Kp, ki=package.Ki,
                   move_clamp=package.MoveClamp, integrator_clamp=package.IntegratorClamp,
                   lead_clamp=package.LeadClamp,
                   activity_words=package.ActivityWords,
                   activity_min_transitions=package.ActivityMinTransitions,
                   no_transition_timeout_words=package.NoTransitionTimeoutWords,
                   lock_window_words=package.LockWindowWords, lock_windows=package.LockWindows,
                   lock_code_pp=package.LockCodePeakToPeak,
                   lock_integrator_drift=package.LockIntegratorDrift, lock_slips_max=package.LockSlipsMax,
                   lock_min_transitions=package.LockMinTransitions,
                   lock_timeout_words=package.LockTimeoutWords, latency_words=package.LatencyWords,
                   average_window_words=package.AverageWindowWords, average_windows=package.AverageWindows,
                   average_shift=package.AverageShift)


# interpolator control encoding

def gray(quadrant):
    return quadrant ^ (quadrant >> 1)


def quadrant_of_gray(bits):
    return {0: 0, 1: 1, 3: 2, 2: 3}[bits]


def thermometer(quadrant, step):
    """Units on mixer B: the step in even quadrants, 16 minus the step in odd ones."""
    count = step if quadrant % 2 == 0 else 16 - step
    return (1 << count) - 1


def encoder_step(quadrant, step, target, move_step=4):
    """One register load towards target. The state is (quadrant, step) with step in 0..16.

    A move stops at the quadrant boundary, and the Gray quadrant flips on the next load with the thermometer
    unchanged, so a mixer's polarity never changes while it carries units.
    """
    code = (16 * quadrant + step) % 64
    distance = (target - code + 31) % 64 - 31
    if distance > 0 or (distance == 0 and step == 16):
        if step == 16:
            return (quadrant + 1) % 4, 0
        return quadrant, min(step + min(distance, move_step), 16)
    if distance < 0:
        if step == 0:
            return (quadrant - 1) % 4, 16
        return quadrant, max(step + max(distance, -move_step), 0)
    return quadrant, step


def controls(quadrant, step):
    """Thermometer and Gray words of the I slice and of the Q slice, which sits 16 codes later."""
    return (thermometer(quadrant, step), gray(quadrant),
            thermometer(quadrant + 1, step), gray((quadrant + 1) % 4))


def decode(therm, gray_bits):
    """Code from one slice's controls; fails on a thermometer word with a gap."""
    count = bin(therm).count("1")
    if therm != (1 << count) - 1:
        raise ValueError(f"thermometer word {therm:#06x} is not contiguous from bit 0")
    quadrant = quadrant_of_gray(gray_bits)
    step = count if quadrant % 2 == 0 else 16 - count
    return (16 * quadrant + step) % 64


# votes

def votes(data, edges, previous_data, previous_edge):
    """Early, late, slip and transition counts over the 128 crossings that end in this word.

    The first crossing is the previous word's last edge, between its last bit and this word's bit 0.
    """
    current = np.concatenate(([previous_data], data[:-1]))
    following = data
    edge = np.concatenate(([previous_edge], edges[:-1]))
    transition = current != following
    early = int(np.count_nonzero(transition & (edge == current)))
    late = int(np.count_nonzero(transition & (edge == following)))
    slips = int(np.count_nonzero(~transition & (edge != current)))
    return early, late, slips, int(np.count_nonzero(transition))


# word step of the RTL

MODE_TRACK, MODE_HOLD, MODE_FIXED = 0, 1, 2
SEQ_ACTIVITY, SEQ_ACQUIRE, SEQ_LOCKED, SEQ_TIMED_OUT = 0, 1, 2, 3


def clamp(value, limit):
    return max(-limit, min(limit, value))


@dataclass
class WordLoop:
    """Registers of the loop, votes, sequencer and encoder, updated as the RTL updates them each word clock."""

    params: LoopParams
    start_code: int = 0
    mode: int = MODE_TRACK
    fixed_code: int = 0
    kp: int = None
    ki: int = None
    lock_timeout_words: int = None
    data: np.ndarray = None
    edge: np.ndarray = None
    last_data: int = 0
    last_edge: int = 0
    early: int = 0
    late: int = 0
    slips: int = 0
    transitions: int = 0
    integrator: int = 0
    average_sum: int = 0
    average_windows: tuple = ()
    mean: int = 0
    mean_fraction: int = 0
    mean_valid: bool = False
    mean_in_lock: bool = False
    hold_fraction: int = 0
    previous_mode: int = MODE_TRACK
    restart: bool = False
    phase: int = 0
    quadrant: int = 0
    step: int = 0
    state: int = SEQ_ACTIVITY
    activity_count: int = 0
    activity_sum: int = 0
    quiet_words: int = 0
    acquire_words: int = 0
    window_count: int = 0
    windows_good: int = 0
    proportional: int = 0
    proportional_min: int = 0
    proportional_max: int = 0
    integrator_start: int = 0
    clamp_hit: bool = False
    slips_sum: int = 0
    transitions_sum: int = 0
    flags: dict = field(default_factory=lambda: {"no_transition_timeout": False, "lock_timeout": False,
                                                 "lock_lost": False})

    def __post_init__(self):
        p = self.params
        self.kp = p.kp if self.kp is None else self.kp
        self.ki = p.ki if self.ki is None else self.ki
        self.lock_timeout_words = p.lock_timeout_words if self.lock_timeout_words is None else self.lock_timeout_words
        self.data = np.zeros(p.word_bits, dtype=np.int8)
        self.edge = np.zeros(p.word_bits, dtype=np.int8)
        self.phase = (self.start_code % p.codes) << p.fraction_bits
        self.quadrant, self.step = divmod(self.start_code % p.codes, p.quadrant_codes)

    @property
    def code(self):
        """Code launched to the slices, which they take at the next rising edge."""
        return (self.quadrant * self.params.quadrant_codes + self.step) % self.params.codes

    @property
    def applied_mode(self):
        """The mode that the filter and sequencer run in. A hold requested in the first lock window after lock
        stays in track until the window's end latches a mean in lock."""
        if self.mode == MODE_HOLD and self.state == SEQ_LOCKED and not self.mean_in_lock:
            return MODE_TRACK
        return self.mode

    @property
    def locked(self):
        return self.state == SEQ_LOCKED and self.applied_mode == MODE_TRACK

    def step_word(self, data, edge):
        """One rising edge with this word entering the word register, then the encoder's falling edge."""
        p = self.params

        # votes of the word in the register
        early, late, slips, transitions = votes(self.data, self.edge, self.last_data, self.last_edge)

        # loop filter
        mode = self.applied_mode
        mode_change = mode != self.previous_mode
        vote = int(np.sign(self.early - self.late)) if mode == MODE_TRACK else 0
        hold_fraction = 0
        if mode == MODE_FIXED:
            integrator = self.integrator
            phase = (self.fixed_code % p.codes) << p.fraction_bits
        elif mode == MODE_HOLD:
            # Hold runs on the latched mean, or on the integrator as it stands if no mean has been latched
            # since reset. The mean's fraction accumulates, and each carry adds one unit to the move.
            integrator = (self.mean if self.mean_valid else self.integrator) if mode_change else self.integrator
            fraction = (0 if mode_change else self.hold_fraction) + (self.mean_fraction if self.mean_valid else 0)
            carry, hold_fraction = divmod(fraction, 1 << p.average_shift)
            phase = (self.delivered_phase() + clamp(integrator + carry, p.move_clamp)) % (1 << p.phase_bits)
        else:
            integrator = clamp(self.integrator + self.ki * vote, p.integrator_clamp)
            move = clamp(self.kp * vote + integrator, p.move_clamp)
            phase = (self.delivered_phase() + move) % (1 << p.phase_bits)

        self.hold_fraction = hold_fraction
        self.previous_mode = mode

        # sequencer and lock detector
        if self.restart or mode_change:
            if self.restart:
                self.state = SEQ_ACTIVITY
            elif self.state == SEQ_LOCKED:
                self.state = SEQ_ACQUIRE
            self.restart = False
            self.activity_count = self.activity_sum = self.quiet_words = 0
            self.acquire_words = self.windows_good = 0
            self._start_windows(integrator)
        elif mode == MODE_TRACK:
            self._sequence(vote, integrator)

        # registers
        self.last_data, self.last_edge = int(self.data[-1]), int(self.edge[-1])
        self.data, self.edge = np.asarray(data, dtype=np.int8), np.asarray(edge, dtype=np.int8)
        self.early, self.late, self.slips, self.transitions = early, late, slips, transitions
        self.integrator, self.phase = integrator, phase

        # encoder, on the falling edge
        target = self.phase >> p.fraction_bits
        self.quadrant, self.step = encoder_step(self.quadrant, self.step, target, p.move_step_codes)
        return self.code

    def delivered_phase(self):
        """The delivered code plus the request not delivered yet, limited to lead_clamp."""
        p = self.params
        size = 1 << p.phase_bits
        delivered = self.code << p.fraction_bits
        lead = (self.phase - delivered + size // 2) % size - size // 2
        return delivered + clamp(lead, p.lead_clamp)

    def _start_windows(self, integrator, restart_mean=True):
        self.window_count = 0
        self.average_sum = 0
        if restart_mean:
            self.average_windows = ()
        self.proportional = self.proportional_min = self.proportional_max = 0
        self.integrator_start = integrator
        self.clamp_hit = False
        self.slips_sum = 0
        self.transitions_sum = 0

    def _sequence(self, vote, integrator):
        p = self.params

        # transitions, in every state
        total = self.activity_sum + self.transitions
        activity_end = self.activity_count == p.activity_words - 1
        active = activity_end and total >= p.activity_min_transitions
        quiet_timed_out = not active and self.quiet_words == p.no_transition_timeout_words - 1
        self.activity_count = 0 if activity_end else self.activity_count + 1
        self.activity_sum = 0 if activity_end else total
        self.quiet_words = 0 if active else min(self.quiet_words + 1, p.no_transition_timeout_words)
        if quiet_timed_out:
            self.flags["no_transition_timeout"] = True

        if self.state == SEQ_ACTIVITY:
            if active:
                self.state = SEQ_ACQUIRE
                self.acquire_words = 0
                self.windows_good = 0
                self._start_windows(integrator)
            return
        if self.state not in (SEQ_ACQUIRE, SEQ_LOCKED):
            return

        # window figures
        proportional = self.proportional + self.kp * vote
        low = min(self.proportional_min, proportional)
        high = max(self.proportional_max, proportional)
        clamp_hit = self.clamp_hit or abs(integrator) == p.integrator_clamp
        slips_sum = self.slips_sum + self.slips
        transitions_sum = self.transitions_sum + self.transitions
        window_end = self.window_count == p.lock_window_words - 1
        timed_out = self.state == SEQ_ACQUIRE and self.acquire_words == self.lock_timeout_words - 1
        self.acquire_words = min(self.acquire_words + 1, (1 << 16) - 1)
        if quiet_timed_out:
            if self.state == SEQ_LOCKED:
                self.flags["lock_lost"] = True
            self.state = SEQ_ACTIVITY
            self.acquire_words = self.windows_good = 0
            self._start_windows(integrator)
            return
        if not window_end:
            self.window_count += 1
            self.average_sum += integrator
            self.proportional, self.proportional_min, self.proportional_max = proportional, low, high
            self.clamp_hit, self.slips_sum, self.transitions_sum = clamp_hit, slips_sum, transitions_sum
            if timed_out:
                self.state = SEQ_TIMED_OUT
                self.flags["lock_timeout"] = True
            return

        # window end; once locked, the spread and drift no longer count
        held = (not clamp_hit and slips_sum <= p.lock_slips_max
                and transitions_sum >= p.lock_min_transitions)
        good = (held and high - low <= p.lock_code_pp
                and abs(integrator - self.integrator_start) <= p.lock_integrator_drift)

        # integrator mean over the last windows, latched once they are all full
        average_sum = self.average_sum + integrator
        if len(self.average_windows) == p.average_windows - 1:
            mean_sum = average_sum + sum(self.average_windows)
            self.mean = mean_sum >> p.average_shift
            self.mean_fraction = mean_sum & ((1 << p.average_shift) - 1)
            self.mean_valid = True
            self.mean_in_lock = self.state == SEQ_LOCKED
        self.average_windows = ((average_sum,) + self.average_windows)[:p.average_windows - 1]
        self._start_windows(integrator, restart_mean=False)
        if self.state == SEQ_ACQUIRE:
            self.windows_good = self.windows_good + 1 if good else 0
            if self.windows_good == p.lock_windows:
                self.state = SEQ_LOCKED
            elif timed_out:
                self.state = SEQ_TIMED_OUT
                self.flags["lock_timeout"] = True
        elif not held:
            self.state = SEQ_ACQUIRE
            self.flags["lock_lost"] = True
            self.acquire_words = 0
            self.windows_good = 0


# phase model

def prbs_bits(order, count):
    """PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) from the all-ones state, as leytra.prbs makes them."""
    taps = {7: 6, 31: 28}[order]
    bits = np.ones(count + order, dtype=np.int8)
    for start in range(order, count + order, taps):
        stop = min(start + taps, count + order)
        bits[start:stop] = bits[start - order:stop - order] ^ bits[start - taps:stop - taps]
    return bits[order:]


def pattern_bits(pattern, count):
    if pattern == "prbs31":
        return prbs_bits(31, count)
    if pattern == "prbs7":
        return prbs_bits(7, count)
    if pattern == "zeros":
        return np.zeros(count, dtype=np.int8)
    raise ValueError(f"unknown pattern '{pattern}'")


def timing_curves(timing=None):
    """D0 instant by code unwrapped to rise over the codes, and the E0 lead over D0 folded into one period."""
    if timing is None:
        d0 = np.arange(64) * PERIOD_PS / 64
        return d0, np.full(64, PERIOD_PS / 4)
    d0 = np.asarray(timing.d0_instant_ps, dtype=float)
    e0 = np.asarray(timing.e0_instant_ps, dtype=float)
    if d0.shape != (64,) or e0.shape != (64,) or not (np.all(np.isfinite(d0)) and np.all(np.isfinite(e0))):
        raise ValueError("timing needs 64 finite d0_instant_ps and e0_instant_ps values")
    d0 = d0.copy()
    for code in range(1, 64):
        while d0[code] < d0[code - 1] - PERIOD_PS / 2:
            d0[code] += PERIOD_PS
    edge_offset = (e0 - d0 + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2
    return d0, edge_offset


class PhaseModel:
    """Samples a transmitted pattern at the data and edge instants of each word.

    The transmitted bit n spans [n, n + 1) in units of its own UI, shifted by sinusoidal jitter, and the
    transmitter runs ppm faster than the receiver's reference. A sample takes the bit whose interval holds its
    instant (random jitter added), which for an edge sample is the bit before or after the crossing by the sign
    of its instant against it. The sinusoidal jitter starts from zero at sj_start_ps.
    """

    def __init__(self, words, ppm=0.0, sj_uipp=0.0, sj_hz=0.0, rj_ui_rms=0.0, seed=1, timing=None,
                 pattern="prbs31", offset_ui=0.0, word_bits=128):
        self.word_bits = word_bits
        self.ppm, self.sj_uipp, self.sj_hz, self.rj_ui_rms = ppm, sj_uipp, sj_hz, rj_ui_rms
        self.sj_start_ps = 0.0
        self.offset_ui = offset_ui
        self.rng = np.random.default_rng(seed)
        self.d0, self.edge_offset = timing_curves(timing)
        self.margin = 64 + int(abs(offset_ui)) + int(sj_uipp)
        span = words * word_bits * (1 + abs(ppm) * 1e-6) + 4 * word_bits + 2 * self.margin
        self.bits = pattern_bits(pattern, int(span))
        self.unwrapped = None

    def instants_ps(self, word, code):
        """Data and edge instants of the word's 128 slots with the interpolator at the (unwrapped) code."""
        wraps, index = divmod(code, 64)
        slots = word * self.word_bits + np.arange(self.word_bits)
        base = (slots // 2) * PERIOD_PS + (slots % 2) * UI_PS + wraps * PERIOD_PS
        data = base + self.d0[index]
        return data, data + self.edge_offset[index]

    def position_ui(self, instant_ps):
        """Instant in units of the transmitted UI, counted from bit 0 and moved by the transmitter's jitter."""
        since_ps = np.maximum(instant_ps - self.sj_start_ps, 0.0)
        jitter_ui = 0.5 * self.sj_uipp * np.sin(2 * np.pi * self.sj_hz * since_ps * 1e-12)
        position = instant_ps / UI_PS * (1 + self.ppm * 1e-6) - jitter_ui - self.offset_ui
        if self.rj_ui_rms > 0:
            position = position + self.rng.normal(0.0, self.rj_ui_rms, position.shape)
        return position

    def sample(self, word, code):
        """Data bits, edge bits and phase error (UI) of one word sampled at the applied code (0..63)."""
        if self.unwrapped is None:
            self.unwrapped = code
        else:
            self.unwrapped += (code - self.unwrapped + 32) % 64 - 32
        data_instant, edge_instant = self.instants_ps(word, self.unwrapped)
        data_position = self.position_ui(data_instant)
        edge_position = self.position_ui(edge_instant)
        data_index = np.floor(data_position).astype(int) + self.margin
        edge_index = np.floor(edge_position).astype(int) + self.margin
        if data_index.min() < 0 or max(data_index.max(), edge_index.max()) >= self.bits.size:
            raise ValueError("the phase model ran off its pattern")
        error = data_position - np.floor(data_position) - 0.5
        return self.bits[data_index], self.bits[edge_index], error


# closed loop

@dataclass
class Trace:
    code: np.ndarray
    code_unwrapped: np.ndarray
    integrator: np.ndarray
    state: np.ndarray
    locked_word: int
    lock_time_us: float
    phase_error_ui: np.ndarray
    flags: dict


class Deserializer:
    """Words as the RTL's word register holds them: data slot 128k - 2 onwards, each with the crossing after it."""

    def __init__(self, word_bits=128):
        self.word_bits = word_bits
        self.data = [np.zeros(2, dtype=np.int8)]
        self.edge = [np.zeros(2, dtype=np.int8)]

    def push(self, data, edge):
        self.data.append(np.asarray(data, dtype=np.int8))
        self.edge.append(np.asarray(edge, dtype=np.int8))

    def word(self, index):
        """The aligned word of sampling period index, or zeros before the first one."""
        if index < 0:
            return np.zeros(self.word_bits, dtype=np.int8), np.zeros(self.word_bits, dtype=np.int8)
        data = np.concatenate((self.data[index][-2:], self.data[index + 1][:-2]))
        edge = np.concatenate((self.edge[index][-2:], self.edge[index + 1][:-2]))
        return data, edge


def run(params, words, ppm=0.0, sj_uipp=0.0, sj_hz=0.0, rj_ui_rms=0.0, seed=1, timing=None,
        pattern="prbs31", start_code=0, offset_ui=0.0, extra_delay_words=0):
    """Closed loop from reset: the word sampled with the code applied at edge n reaches the word register at
    n + 2, or extra_delay_words later to try the loop with more delay than the RTL's."""
    if words < 1:
        raise ValueError(f"words must be positive, not {words}")
    if extra_delay_words < 0:
        raise ValueError(f"extra_delay_words must not be negative, not {extra_delay_words}")
    loop = WordLoop(params, start_code=start_code)
    phase = PhaseModel(words, ppm, sj_uipp, sj_hz, rj_ui_rms, seed, timing, pattern, offset_ui, params.word_bits)
    stream = Deserializer(params.word_bits)
    code = np.zeros(words, dtype=int)
    unwrapped = np.zeros(words, dtype=int)
    integrator = np.zeros(words, dtype=int)
    state = np.zeros(words, dtype=int)
    errors = []
    locked_word = None
    applied = loop.code
    for word in range(words):
        code[word] = applied
        data, edge, error = phase.sample(word, applied)
        unwrapped[word] = phase.unwrapped
        stream.push(data, edge)
        errors.append(error)
        applied = loop.step_word(*stream.word(word - 2 - extra_delay_words))
        integrator[word], state[word] = loop.integrator, loop.state
        if locked_word is None and loop.locked:
            locked_word = word
    flags = dict(loop.flags, locked=locked_word is not None)
    lock_time = None if locked_word is None else locked_word * WORD_NS * 1e-3
    return Trace(code, unwrapped, integrator, state, locked_word, lock_time, np.concatenate(errors), flags)


# hold after lock

def words_to_mark(worst_ui, mark_ui):
    """Index of the first word whose worst sampling error passes mark_ui, or None if none does."""
    worst_ui = np.asarray(worst_ui, dtype=float)
    if worst_ui.ndim != 1 or worst_ui.size == 0 or not np.all(np.isfinite(worst_ui)):
        raise ValueError("words_to_mark needs a non-empty run of finite errors")
    over = np.flatnonzero(worst_ui > mark_ui)
    return None if over.size == 0 else int(over[0])


def hold_after_lock(params, ppm, entry_words, hold_words, rj_ui_rms=0.01, seed=1, timing=None,
                    lock_limit_words=2000):
    """Locks from reset, tracks entry_words more, requests hold and holds for hold_words once hold has taken
    effect. Returns the lock word, the words that the request waited in track, and the worst sampling error of
    each word from the one whose code hold first moves."""
    if entry_words < 0 or hold_words < 1:
        raise ValueError(f"entry_words {entry_words} and hold_words {hold_words} are out of range")
    words = lock_limit_words + entry_words + params.lock_window_words + hold_words + 8
    model = WordLoop(params)
    phase = PhaseModel(words, ppm, rj_ui_rms=rj_ui_rms, seed=seed, timing=timing, word_bits=params.word_bits)
    stream = Deserializer(params.word_bits)
    worst = []
    word = 0

    def step():
        nonlocal word
        data, edge, error = phase.sample(word, model.code)
        stream.push(data, edge)
        worst.append(float(np.max(np.abs(error))))
        model.step_word(*stream.word(word - 2))
        word += 1

    while not model.locked:
        if word == lock_limit_words:
            raise RuntimeError(f"no lock within {lock_limit_words} words at {ppm} ppm, seed {seed}")
        step()
    lock_word = word - 1
    for _ in range(entry_words):
        step()

    # a request in the first lock window waits in track for its end
    model.mode = MODE_HOLD
    request = word
    while model.applied_mode != MODE_HOLD:
        if word - request > params.lock_window_words:
            raise RuntimeError(f"hold did not take effect within a lock window at {ppm} ppm, seed {seed}")
        step()

    # the first word sampled on a code that hold moved is the next one
    start = word + 1
    while word < start + hold_words:
        step()
    return lock_word, word - request - hold_words - 1, np.asarray(worst[start:])
