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

    def test_hold_starts_from_the_average(self):
        model = loop.WordLoop(PARAMS)
        model.average, model.integrator = -200, -230
        model.mode = loop.MODE_HOLD
        model.step_word(*zeros())
        assert model.integrator == -200 and model.phase == (1 << 14) - 200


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

    def test_offset_beyond_the_clamp_times_out(self):
        trace = loop.run(PARAMS, 2100, ppm=2000, rj_ui_rms=0.01, seed=1)
        assert trace.flags["lock_timeout"] and not trace.flags["locked"]

    def test_trace_sizes_and_bad_length(self):
        trace = loop.run(PARAMS, 10)
        assert trace.code.size == 10 and trace.phase_error_ui.size == 1280
        with pytest.raises(ValueError):
            loop.run(PARAMS, 0)
