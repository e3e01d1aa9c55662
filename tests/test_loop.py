"""Loop model: hand-worked filter steps, votes, encoder sequences and the phase model."""

from types import SimpleNamespace

import numpy as np
import pytest

from leytra import loop, measure

PARAMS = loop.LoopParams.from_package()


def early_word():
    """Alternating data with every edge equal to the bit before it: 127 early votes inside the word."""
    data = np.arange(128, dtype=np.int8) % 2
    return data, data.copy()


def zeros():
    return np.zeros(128, dtype=np.int8), np.zeros(128, dtype=np.int8)


class TestFilter:
    def test_early_words_by_hand(self):
        model = loop.WordLoop(PARAMS)
        assert (PARAMS.kp, PARAMS.ki) == (128, 3)
        model.step_word(*early_word())
        assert model.phase == 0
        model.step_word(*zeros())
        model.step_word(*zeros())
        # votes register: +1; integrator 3, move 128 + 3
        assert (model.integrator, model.phase) == (3, 131)
        model.step_word(*zeros())
        # the crossing from the early word's last bit (1, edge 1) into the zeros is early too
        assert (model.integrator, model.phase) == (6, 265)
        model.step_word(*zeros())
        # no votes: the integrator alone moves the phase
        assert (model.integrator, model.phase) == (6, 271)
        assert model.code == 1

    def test_late_words_move_down_and_wrap(self):
        model = loop.WordLoop(PARAMS)
        data = np.arange(128, dtype=np.int8) % 2
        late = np.concatenate((data[1:], [1])).astype(np.int8)
        for _ in range(6):
            model.step_word(data, late)
        # four words voted -1: integrator -3, -6, -9, -12; moves -131, -134, -137, -140
        assert model.integrator == -12
        assert model.phase == (1 << 14) - 542
        # the code is the floor of the phase, -2.12 codes, and the encoder has walked down through 0
        assert model.code == 61

    def test_integrator_clamp(self):
        model = loop.WordLoop(PARAMS)
        model.integrator, model.early = PARAMS.integrator_clamp - 1, 5
        model.step_word(*zeros())
        assert model.integrator == PARAMS.integrator_clamp

    def test_phase_steps_from_the_delivered_code(self):
        # a request 20 codes ahead of the delivered code keeps only LeadClamp of it, in both directions
        for sign in (1, -1):
            model = loop.WordLoop(PARAMS, start_code=10)
            model.mode = model.previous_mode = loop.MODE_HOLD
            model.phase = (10 + sign * 20) << PARAMS.fraction_bits
            model.step_word(*zeros())
            assert model.phase == (10 * 256 + sign * PARAMS.lead_clamp) % (1 << PARAMS.phase_bits)
            assert model.code == 10 + sign * 4

    def test_hold_starts_from_the_latched_mean(self):
        model = loop.WordLoop(PARAMS)
        model.mean, model.mean_fraction, model.mean_valid, model.integrator = -200, 0, True, -230
        model.mode = loop.MODE_HOLD
        model.step_word(*zeros())
        assert model.integrator == -200 and model.phase == (1 << 14) - 200

    def test_hold_without_a_mean_keeps_the_integrator(self):
        model = loop.WordLoop(PARAMS)
        model.mean, model.mean_fraction, model.integrator = -200, 300, -230
        model.mode = loop.MODE_HOLD
        for _ in range(3):
            model.step_word(*zeros())
        assert model.integrator == -230 and model.hold_fraction == 0
        assert model.phase == (1 << 14) - 3 * 230


def locked_at_window_end(integrator, windows, partial, count=PARAMS.average_window_words - 1):
    """A locked model in track whose next word ends a lock window, with the integrator steady."""
    model = loop.WordLoop(PARAMS)
    model.state, model.integrator, model.window_count = loop.SEQ_LOCKED, integrator, count
    model.average_windows, model.average_sum = tuple(windows), partial
    return model


class TestHoldMean:
    WINDOW = -210 * PARAMS.average_window_words

    def test_package_sizes(self):
        assert PARAMS.average_window_words == PARAMS.lock_window_words
        assert PARAMS.average_windows == PARAMS.lock_windows
        assert PARAMS.average_window_words * PARAMS.average_windows == 1 << PARAMS.average_shift

    def test_negative_mean_rounds_toward_minus_infinity(self):
        # 512 words of -210 less 5 units: -210.0098 a word, so -211 and 507/512, not -210 and -5/512
        model = locked_at_window_end(-210, [self.WINDOW] * 3, -210 * 127 - 5)
        model.step_word(*zeros())
        assert (model.mean, model.mean_fraction, model.mean_valid) == (-211, 507, True)
        assert model.average_windows == (self.WINDOW - 5, self.WINDOW, self.WINDOW)
        assert model.average_sum == 0

    def test_positive_mean_keeps_its_fraction(self):
        model = locked_at_window_end(210, [-self.WINDOW] * 3, 210 * 127 + 5)
        model.step_word(*zeros())
        assert (model.mean, model.mean_fraction) == (210, 5)

    def test_fraction_carries_into_the_move(self):
        model = loop.WordLoop(PARAMS, start_code=32)
        model.mean, model.mean_fraction, model.mean_valid = -211, 507, True
        model.mode = loop.MODE_HOLD
        size = 1 << PARAMS.phase_bits
        moves, phase = [], model.phase
        for _ in range(512):
            model.step_word(*zeros())
            moves.append((model.phase - phase + size // 2) % size - size // 2)
            phase = model.phase
        # the first word adds 507/512 and no carry, the second carries, and 512 words add exactly 507 units
        assert moves[:3] == [-211, -210, -210]
        assert set(moves) == {-211, -210}
        assert sum(moves) == -211 * 512 + 507

    def test_latch_only_at_a_full_window(self):
        # one word before the window's end nothing is latched
        model = locked_at_window_end(-210, [self.WINDOW] * 3, -210 * 126, count=PARAMS.average_window_words - 2)
        model.step_word(*zeros())
        assert not model.mean_valid and model.average_sum == -210 * 127

        # three windows are not four: the window is kept and nothing is latched
        model = locked_at_window_end(-210, [self.WINDOW] * 2, -210 * 127)
        model.step_word(*zeros())
        assert not model.mean_valid and len(model.average_windows) == 3

    def test_mode_change_restarts_the_sum_and_keeps_the_latch(self):
        model = locked_at_window_end(-210, [self.WINDOW] * 2, -210 * 50, count=50)
        model.mean, model.mean_fraction, model.mean_valid = -209, 100, True
        model.mode = loop.MODE_FIXED
        model.step_word(*zeros())
        assert model.average_windows == () and model.average_sum == 0
        assert (model.mean, model.mean_fraction, model.mean_valid) == (-209, 100, True)

        # fixed phase and hold add nothing, and track starts from an empty window
        for _ in range(5):
            model.step_word(*zeros())
        assert model.average_sum == 0
        model.mode = loop.MODE_TRACK
        model.step_word(*zeros())
        assert model.average_sum == 0 and model.average_windows == ()

    def test_data_that_stops_restarts_the_windows_and_keeps_the_latch(self):
        model = locked_at_window_end(-210, [self.WINDOW], 0, count=0)
        model.mean, model.mean_fraction, model.mean_valid = -209, 100, True
        for _ in range(PARAMS.no_transition_timeout_words + 10):
            model.step_word(*zeros())
        assert model.state == loop.SEQ_ACTIVITY and model.flags["no_transition_timeout"]
        assert model.average_windows == () and model.average_sum == 0
        assert (model.mean, model.mean_fraction, model.mean_valid) == (-209, 100, True)


class TestHoldRequest:
    WINDOW = -210 * PARAMS.average_window_words

    def test_hold_in_the_first_lock_window_waits_for_its_end(self):
        # the mean latched at lock (-205) is passed over for the one latched at the window's end
        model = locked_at_window_end(-210, [self.WINDOW] * 3, -210 * 126 - 5, count=PARAMS.average_window_words - 2)
        model.mean, model.mean_fraction, model.mean_valid = -205, 0, True
        model.mode = loop.MODE_HOLD
        assert model.applied_mode == loop.MODE_TRACK and model.locked
        model.step_word(*zeros())
        assert model.integrator == -210 and model.locked and model.state == loop.SEQ_LOCKED

        # the window ends in track and latches the mean in lock; hold starts on the next word
        model.step_word(*zeros())
        assert (model.mean, model.mean_fraction, model.mean_in_lock) == (-211, 507, True)
        assert model.applied_mode == loop.MODE_HOLD and not model.locked
        model.step_word(*zeros())
        assert model.integrator == -211 and model.state == loop.SEQ_ACQUIRE

    def test_hold_on_a_mean_latched_in_lock_starts_at_once(self):
        model = locked_at_window_end(-210, [self.WINDOW] * 3, -210 * 50, count=50)
        model.mean, model.mean_fraction, model.mean_valid, model.mean_in_lock = -205, 0, True, True
        model.mode = loop.MODE_HOLD
        assert model.applied_mode == loop.MODE_HOLD and not model.locked
        model.step_word(*zeros())
        assert model.integrator == -205 and model.state == loop.SEQ_ACQUIRE

    def test_only_a_hold_request_waits(self):
        model = locked_at_window_end(-210, [self.WINDOW] * 3, -210 * 50, count=50)
        model.mean, model.mean_valid = -205, True
        for mode in (loop.MODE_TRACK, loop.MODE_FIXED, 3):
            model.mode = mode
            assert model.applied_mode == mode

    def test_the_window_that_declares_lock_latches_a_mean_not_in_lock(self):
        model = locked_at_window_end(-210, [self.WINDOW] * 3, -210 * 127)
        model.state, model.windows_good, model.integrator_start = loop.SEQ_ACQUIRE, PARAMS.lock_windows - 1, -210
        model.transitions_sum, model.mean_in_lock = PARAMS.lock_min_transitions, True
        model.step_word(*zeros())
        assert model.state == loop.SEQ_LOCKED and model.mean_valid and not model.mean_in_lock
        model.mode = loop.MODE_HOLD
        assert model.applied_mode == loop.MODE_TRACK and model.locked


class TestVotes:
    def test_hand_made_word(self):
        data = np.zeros(128, dtype=np.int8)
        edges = np.zeros(128, dtype=np.int8)
        data[:6] = [1, 1, 0, 1, 1, 1]
        edges[:6] = [1, 0, 1, 1, 0, 0]
        # crossings: prev 0 -> 1 with edge 0 (early); 1 -> 1 with 1 (none); 1 -> 0 with 0 (late);
        # 0 -> 1 with 1 (late); 1 -> 1 with 1 (none); 1 -> 1 with 0 (slip); 1 -> 0 with 0 (late)
        assert loop.votes(data, edges, 0, 0) == (1, 3, 1, 4)

    def test_matches_measure_votes(self):
        rng = np.random.default_rng(3)
        data = rng.integers(0, 2, 129).astype(np.int8)
        edges = rng.integers(0, 2, 129).astype(np.int8)
        early, late, slips, transitions = loop.votes(data[1:], edges[1:], data[0], edges[0])
        reference = measure.votes(data, edges)
        assert (early, late, slips, transitions) == reference[:4]

    def test_slips_count_only_without_transition(self):
        data = np.ones(128, dtype=np.int8)
        edges = np.ones(128, dtype=np.int8)
        edges[[10, 20, 30]] = 0
        assert loop.votes(data, edges, 1, 1) == (0, 0, 3, 0)


class TestEncoder:
    @staticmethod
    def path(start, target):
        quadrant, step = divmod(start, 16)
        states = []
        while (16 * quadrant + step) % 64 != target or step == 16:
            quadrant, step = loop.encoder_step(quadrant, step, target)
            states.append(((16 * quadrant + step) % 64, quadrant))
        return states

    def test_shared_sequences(self):
        assert self.path(15, 16) == [(16, 0), (16, 1)]
        assert self.path(13, 17) == [(16, 0), (16, 1), (17, 1)]
        assert self.path(63, 0) == [(0, 3), (0, 0)]
        assert self.path(8, 40) == [(12, 0), (16, 0), (16, 1), (20, 1), (24, 1), (28, 1), (32, 1), (32, 2),
                                    (36, 2), (40, 2)]

    def test_downward_crossing_mirrors_upward(self):
        assert self.path(16, 15) == [(16, 0), (15, 0)]
        assert self.path(0, 63) == [(0, 3), (63, 3)]

    def test_boundary_has_one_thermometer_word(self):
        for quadrant in range(4):
            assert loop.thermometer(quadrant, 16) == loop.thermometer(quadrant + 1, 0)

    def test_decode_round_trip_and_gap(self):
        for code in range(64):
            therm_i, gray_i, therm_q, gray_q = loop.controls(*divmod(code, 16))
            assert loop.decode(therm_i, gray_i) == code
            assert loop.decode(therm_q, gray_q) == (code + 16) % 64
        with pytest.raises(ValueError):
            loop.decode(0b101, 0)


class TestPhaseModel:
    def test_quarter_ui_early_votes_early(self):
        phase = loop.PhaseModel(4, pattern="prbs7")
        data, edges, error = phase.sample(0, 8)
        assert np.allclose(error, -0.25)
        early, late, _, transitions = loop.votes(data, edges, data[0], edges[0])
        assert early >= transitions - 1 and late == 0

    def test_quarter_ui_late_votes_late(self):
        phase = loop.PhaseModel(4, pattern="prbs7")
        data, edges, error = phase.sample(0, 24)
        assert np.allclose(error, 0.25)
        early, late, _, _ = loop.votes(data, edges, data[0], edges[0])
        assert early <= 1 and late > 40

    def test_positive_ppm_walks_the_sampling_late(self):
        phase = loop.PhaseModel(10, ppm=1000, pattern="prbs7")
        starts = np.array([phase.sample(word, 8)[2][0] for word in range(10)])
        # 1000 ppm of 128 UI is 0.128 UI a word
        steps = (np.diff(starts) + 0.5) % 1 - 0.5
        assert steps == pytest.approx(0.128, abs=1e-3)

    def test_timing_curves_unwrap(self):
        d0 = (np.arange(64) * 125 / 64 + 100) % 125
        timing = SimpleNamespace(d0_instant_ps=d0, e0_instant_ps=(d0 + 31.25) % 125)
        unwrapped, offset = loop.timing_curves(timing)
        assert np.all(np.diff(unwrapped) > 0)
        assert np.allclose(offset, 31.25)
        with pytest.raises(ValueError):
            loop.timing_curves(SimpleNamespace(d0_instant_ps=d0[:10], e0_instant_ps=d0))

    def test_bad_pattern_fails(self):
        with pytest.raises(ValueError):
            loop.PhaseModel(4, pattern="prbs9")


class TestRun:
    @pytest.mark.parametrize("ppm", [200, -200])
    def test_locks_within_the_limit(self, ppm):
        trace = loop.run(PARAMS, 1250, ppm=ppm, rj_ui_rms=0.01, seed=1)
        assert trace.flags["locked"] and trace.lock_time_us <= 10.0
        # the integrator carries the offset: 200 ppm is 0.82 codes, 210 units, a word
        assert -np.sign(ppm) * trace.integrator[-1] == pytest.approx(210, abs=25)

    def test_no_transitions_times_out(self):
        trace = loop.run(PARAMS, 300, pattern="zeros")
        assert trace.flags["no_transition_timeout"] and not trace.flags["locked"]

    @pytest.mark.parametrize("ppm", [500, -500, 2000])
    def test_offset_out_of_range_times_out(self, ppm):
        trace = loop.run(PARAMS, 2100, ppm=ppm, rj_ui_rms=0.01, seed=1)
        assert trace.flags["lock_timeout"] and not trace.flags["locked"]

    @pytest.mark.parametrize("ppm", [200, -200])
    def test_six_words_of_delay_still_lock(self, ppm):
        trace = loop.run(PARAMS, 1300, ppm=ppm, rj_ui_rms=0.01, seed=1, extra_delay_words=1)
        print(f"six words of delay, {ppm:+d} ppm: lock at {trace.lock_time_us} us")
        assert trace.flags["locked"] and trace.lock_time_us <= 10.0
        with pytest.raises(ValueError):
            loop.run(PARAMS, 10, extra_delay_words=-1)


def closed_loop(phase, words, model=None, stream=None):
    """Drives a WordLoop around a PhaseModel as loop.run does, carrying on from an earlier call."""
    model = model or loop.WordLoop(PARAMS)
    stream = stream or loop.Deserializer(PARAMS.word_bits)
    locked, codes = [], []
    start = len(stream.data) - 1
    for word in range(start, start + words):
        data, edge, _ = phase.sample(word, model.code)
        stream.push(data, edge)
        codes.append(model.code)
        model.step_word(*stream.word(word - 2))
        locked.append(model.locked)
    return model, stream, locked, codes


class TestLockDetector:
    def test_jitter_after_lock_keeps_lock(self):
        phase = loop.PhaseModel(3700, ppm=200, rj_ui_rms=0.01, seed=1)
        model, stream, locked, _ = closed_loop(phase, 1000)
        assert locked[-1]
        phase.sj_uipp, phase.sj_hz = 0.4, 1e6
        phase.sj_start_ps = len(locked) * 128 * loop.UI_PS
        model, stream, locked, _ = closed_loop(phase, 2300, model, stream)
        assert all(locked) and not any(model.flags.values())

    def test_jitter_from_reset_moves_the_phase_by_its_amplitude(self):
        phase = loop.PhaseModel(10, sj_uipp=0.4, sj_hz=1e6, pattern="prbs7")
        phase.sj_start_ps = 1e6
        instants = np.array([0.0, 1e6, 1e6 + 250e3])
        moved = instants / loop.UI_PS - phase.position_ui(instants)
        # nothing before the start, then a quarter period later the full 0.2 UI peak
        assert moved == pytest.approx([0.0, 0.0, 0.2])

    @pytest.mark.parametrize("after", [100, 1000])
    def test_data_that_stops_ends_flagged(self, after):
        phase = loop.PhaseModel(1600, ppm=200, rj_ui_rms=0.01, seed=2)
        phase.bits[phase.margin + after * 128:] = 0
        model, _, locked, _ = closed_loop(phase, after + 500)
        assert model.flags["no_transition_timeout"] and model.state == loop.SEQ_ACTIVITY
        assert not locked[-1] and not any(locked[after + 400:])
        assert any(locked) == (after == 1000)

    def test_fixed_phase_reads_unlocked_and_track_relocks(self):
        phase = loop.PhaseModel(2600, ppm=200, rj_ui_rms=0.01, seed=2)
        model, stream, locked, codes = closed_loop(phase, 1000)
        assert locked[-1]
        model.fixed_code, model.mode = (codes[-1] + 32) % 64, loop.MODE_FIXED
        model, stream, locked, _ = closed_loop(phase, 100, model, stream)
        assert not any(locked) and model.state == loop.SEQ_ACQUIRE
        model.mode = loop.MODE_TRACK
        model, stream, locked, _ = closed_loop(phase, 1250, model, stream)
        assert locked[-1] and not any(model.flags.values())


class TestHold:
    @staticmethod
    def hold(integrator, words=400):
        model = loop.WordLoop(PARAMS)
        model.mode = model.previous_mode = loop.MODE_HOLD
        model.integrator = integrator
        size = 1 << PARAMS.phase_bits
        codes, leads = [], []
        for _ in range(words):
            model.step_word(*zeros())
            codes.append(model.code)
            leads.append((model.phase - (model.code << PARAMS.fraction_bits) + size // 2) % size - size // 2)
        moved = np.unwrap(np.asarray(codes[100:], dtype=float), period=64)
        return (moved[-1] - moved[0]) / (moved.size - 1), max(np.abs(leads))

    def test_at_the_clamp_the_code_keeps_the_rate(self):
        rate, lead = self.hold(PARAMS.integrator_clamp)
        assert rate == pytest.approx(PARAMS.integrator_clamp / 256, rel=0.01)
        assert lead <= PARAMS.lead_clamp
        rate, lead = self.hold(-PARAMS.integrator_clamp)
        assert rate == pytest.approx(-PARAMS.integrator_clamp / 256, rel=0.01)

    def test_a_request_beyond_the_encoder_builds_no_backlog(self):
        # a hold mean of 4 codes a word, clamped to 3.2 in the move, delivered at the encoder's 16 in five loads
        rate, lead = self.hold(1024)
        assert rate == pytest.approx(3.2, abs=0.02)
        assert lead <= PARAMS.lead_clamp

    def test_trace_sizes_and_bad_length(self):
        trace = loop.run(PARAMS, 10)
        assert trace.code.size == 10 and trace.phase_error_ui.size == 1280
        with pytest.raises(ValueError):
            loop.run(PARAMS, 0)


class TestHoldAfterLock:
    def test_words_to_mark(self):
        assert loop.words_to_mark([0.1, 0.3, 0.2], 0.25) == 1
        assert loop.words_to_mark([0.25, 0.2, 0.26], 0.25) == 2
        assert loop.words_to_mark([0.1, 0.2], 0.25) is None
        for garbled in ([], [0.1, np.nan], [[0.1, 0.3]]):
            with pytest.raises(ValueError):
                loop.words_to_mark(garbled, 0.25)

    def test_hold_after_lock_stays_on_the_data(self):
        lock_word, wait, worst = loop.hold_after_lock(PARAMS, 200, 128, 300)
        assert lock_word == 703 and wait == 0 and worst.size == 300
        assert 0.01 < worst.max() < 0.2

    def test_hold_at_lock_waits_for_the_first_window_after_lock(self):
        # a request at lock and one 64 words later both take the mean latched 128 words after lock
        for entry, expected in ((0, 128), (64, 64)):
            lock_word, wait, worst = loop.hold_after_lock(PARAMS, -200, entry, 300, seed=2)
            assert lock_word == 703 and wait == expected and worst.size == 300

    def test_bad_arguments_and_no_lock_fail(self):
        with pytest.raises(ValueError):
            loop.hold_after_lock(PARAMS, 200, -1, 10)
        with pytest.raises(ValueError):
            loop.hold_after_lock(PARAMS, 200, 0, 0)
        with pytest.raises(RuntimeError):
            loop.hold_after_lock(PARAMS, 2000, 0, 10, lock_limit_words=300)
