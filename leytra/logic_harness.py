"""Closed loop of the RTL around the phase model under cocotb, and the lane's entry to it."""

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

import numpy as np

from leytra import loop, rtl

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
WORD_NS = 8
HALF_NS = 4


class EncoderFault(AssertionError):
    """A load of the interpolator controls that breaks the crossing sequence."""


class LockPoint(NamedTuple):
    code: int
    mean: float
    applied: int


def unwrapped_mean(codes, codes_count=64, max_step=4):
    """Mean of a run of codes unwrapped across the wrap, modulo codes_count.

    Consecutive codes must be at most max_step apart round the wrap, as the encoder moves them, so a gap or a
    value out of range fails rather than unwrapping the wrong way.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("the mean needs a non-empty run of codes")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= codes_count:
        raise ValueError(f"codes must be integers from 0 to {codes_count - 1}")
    half = codes_count // 2
    steps = (np.diff(codes) + half) % codes_count - half
    if steps.size and np.abs(steps).max() > max_step:
        raise ValueError(f"codes step by {int(np.abs(steps).max())}, more than {max_step} a word")
    unwrapped = codes[0] + np.concatenate(([0], np.cumsum(steps)))
    return float(np.mean(unwrapped) % codes_count)


def lock_point(codes, lock_word, package):
    """The code at the lock word and the unwrapped mean over the lock windows that led to it."""
    span = package.LockWindows * package.LockWindowWords
    if lock_word is None or lock_word < span:
        raise ValueError(f"no {span} words of lock windows before lock word {lock_word}")
    mean = unwrapped_mean(codes[lock_word - span:lock_word], package.Codes, package.MoveStepCodes)
    return LockPoint(int(codes[lock_word]), mean, int(round(mean)) % package.Codes)


def output_map(package):
    """For each tree output 8j + p: whether it carries an edge sample, and its place in the half-word."""
    edge = np.zeros(package.TreeOutputs, dtype=bool)
    place = np.zeros(package.TreeOutputs, dtype=int)
    for line in range(package.Lines):
        position = (package.LinePosition >> (4 * line)) & 0xF
        for slot in range(package.LineSlots):
            output = line * package.LineSlots + slot
            edge[output] = bool((package.LineIsEdge >> line) & 1)
            place[output] = slot * package.LineSlots + position
    return edge, place


def pack(bits):
    return int.from_bytes(np.packbits(np.asarray(bits, dtype=np.uint8), bitorder="little").tobytes(), "little")


class ClosedLoop:
    """Drives the tree outputs from the phase model at the code the slices took, one word clock at a time.

    The logic divides clk_half_i down to the word clock, which rises on every other falling edge. The word
    sampled with the code taken at word edge n reaches the tree outputs as two half-words, taken on the
    rising edges of clk_half_i 2 and 6 ns after word edge n + 1, so that word edge n + 2 registers it, as
    loop.run assumes.
    """

    def __init__(self, dut, phase):
        self.dut = dut
        self.phase = phase
        self.package = rtl.package()
        self.edge_output, self.place = output_map(self.package)
        self.word = 0
        self.pending = 0
        self.previous_edges = np.zeros(2, dtype=np.int8)
        self.previous_controls = None
        self.codes, self.unwrapped, self.locked, self.errors = [], [], [], []
        self.sampled_data, self.sampled_edges = [], []
        self.override = {}
        self.flips = {}
        self.silent_from = None
        self.loads = []
        self.writes = []

    async def start(self):
        from cocotb.clock import Clock
        from cocotb.triggers import ClockCycles, RisingEdge, Timer

        dut = self.dut
        dut.tree_i.value = 0
        dut.reg_addr_i.value = 0
        dut.reg_wdata_i.value = 0
        dut.reg_write_i.value = 0

        # Verilator starts rst_ni at 0, so we assert reset with a falling edge. The word clock stands still
        # in reset, and its flip-flops are reset by that edge alone.
        dut.rst_ni.value = 1
        await Timer(1, unit="ns")
        dut.rst_ni.value = 0
        Clock(dut.clk_half_i, HALF_NS, unit="ns").start()
        await ClockCycles(dut.clk_half_i, 6)

        # release reset 1 ns after a rising edge, clear of both edges of clk_half_i
        await Timer(1, unit="ns")
        dut.rst_ni.value = 1
        await RisingEdge(dut.word_clk_o)

    def controls(self):
        dut = self.dut
        return (int(dut.therm_i_o.value), int(dut.gray_i_o.value), int(dut.therm_q_o.value),
                int(dut.gray_q_o.value))

    def check_load(self, controls):
        """Decodes the slices' controls and checks the load against the one before."""
        therm_i, gray_i, therm_q, gray_q = controls
        code = loop.decode(therm_i, gray_i)
        if loop.decode(therm_q, gray_q) != (code + 16) % 64:
            raise EncoderFault(f"word {self.word}: Q slice at {loop.decode(therm_q, gray_q)} against I at {code}")
        if self.previous_controls is not None:
            before = self.previous_controls
            if (therm_i != before[0] and gray_i != before[1]) or (therm_q != before[2] and gray_q != before[3]):
                raise EncoderFault(f"word {self.word}: thermometer and Gray quadrant changed in one load")
            step = (code - loop.decode(before[0], before[1]) + 32) % 64 - 32
            if abs(step) > self.package.MoveStepCodes:
                raise EncoderFault(f"word {self.word}: code moved {step} in one load")
        self.previous_controls = controls
        return code

    def halves(self, data, edges):
        """The two half-words of tree outputs for one sampled word; edge lines lag their data by two bits."""
        lag = self.package.EdgeLagBits
        raw_edges = np.concatenate((self.previous_edges, edges[:-lag]))
        self.previous_edges = edges[-lag:]
        half = self.package.HalfBits
        words = []
        for start in (0, half):
            values = np.where(self.edge_output, raw_edges[start + self.place], data[start + self.place])
            words.append(pack(values))
        return words

    async def step(self, write=None, read=None):
        """One word clock from 2 ns after its rising edge. write is (address, value); read is an address whose
        value, registered at the next word edge, is returned. Tree outputs change on falling edges of clk_half_i and register inputs on rising
        ones, each half a 250 MHz period away from the edge that takes them."""
        from cocotb.triggers import FallingEdge, RisingEdge, Timer

        dut = self.dut

        # word clock high: the slices hold the code taken at this word's edge
        await RisingEdge(dut.clk_half_i)
        dut.reg_write_i.value = 0
        controls = self.controls()
        code = self.check_load(controls)
        self.loads.append(controls)
        self.codes.append(code)
        self.locked.append(int(dut.locked_o.value))
        data, edges, error = self.phase.sample(self.word, code)
        if self.word in self.override:
            data, edges = self.override[self.word]
        if self.silent_from is not None and self.word >= self.silent_from:
            data, edges = np.zeros_like(data), np.zeros_like(edges)
        if self.word in self.flips:
            data = data.copy()
            data[self.flips[self.word]] ^= 1
        self.unwrapped.append(self.phase.unwrapped)
        self.errors.append(error)
        self.sampled_data.append(data)
        self.sampled_edges.append(edges)
        first, second = self.halves(data, edges)

        # word clock falls: second half of the word before
        await FallingEdge(dut.clk_half_i)
        dut.tree_i.value = self.pending
        self.pending = second

        # word clock low: register access for the next word edge
        await RisingEdge(dut.clk_half_i)
        value = None
        if write is not None:
            dut.reg_addr_i.value, dut.reg_wdata_i.value = write
            dut.reg_write_i.value = 1
            self.writes.append((self.word, *write))
        if read is not None:
            dut.reg_addr_i.value = read

        # next word edge: first half of this word, and the read data registered at it
        await FallingEdge(dut.clk_half_i)
        dut.tree_i.value = first
        self.word += 1
        if read is not None:
            await Timer(1, unit="ns")
            value = int(dut.reg_rdata_o.value)
        return value

    async def run(self, words, stop_at_lock=False):
        for _ in range(words):
            await self.step()
            if stop_at_lock and self.locked[-1]:
                return True
        return bool(self.locked and self.locked[-1])

    async def write(self, address, value):
        await self.step(write=(address, value))

    async def read(self, address):
        return await self.step(read=address)

    def lock_word(self):
        return next((word for word, locked in enumerate(self.locked) if locked), None)

    def model_codes(self, params):
        """Codes that loop.WordLoop launches on the words this run fed the RTL, for the same word edges.

        A register write made during word w is taken at word edge w + 1 and reaches the filter at the next
        edge, which is the model's step w + 2. The model follows the mode, fixed code and gains; any other
        write fails.
        """
        package = self.package
        model = loop.WordLoop(params)
        stream = loop.Deserializer(params.word_bits)
        writes = {}
        for word, address, value in self.writes:
            if address not in (package.RegControl, package.RegFixedCode, package.RegGains):
                raise ValueError(f"the model cannot follow a write to register {address}")
            writes.setdefault(word + 2, []).append((address, value))
        codes, locked = [model.code], []
        for word, (data, edges) in enumerate(zip(self.sampled_data, self.sampled_edges)):
            for address, value in writes.get(word, []):
                if address == package.RegControl:
                    model.mode = value & 0x3
                elif address == package.RegFixedCode:
                    model.fixed_code = value & (package.Codes - 1)
                else:
                    model.kp, model.ki = value & 0x7FF, (value >> 16) & 0x7FF
            stream.push(data, edges)
            codes.append(model.step_word(*stream.word(word - 2)))
            locked.append(model.locked)
        return codes[:len(self.codes)], locked


# the lane's entry

def run_folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "run"
    folder = base / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_cocotb(folder, test_filter=None, extra_env=None, seed=1):
    """Builds the RTL with Verilator and runs the bench's cocotb tests in folder. Returns the results file."""
    folder = Path(folder)
    makefiles = subprocess.run([sys.executable, "-m", "cocotb_tools.config", "--makefiles"], capture_output=True,
                               text=True)
    if makefiles.returncode != 0:
        raise RuntimeError("cocotb is not installed for this Python")
    env = dict(os.environ, COCOTB_MAKEFILES=makefiles.stdout.strip(), SIM_BUILD=str(folder / "sim_build"), COCOTB_RESULTS_FILE=str(folder / "results.xml"),
               COCOTB_RANDOM_SEED=str(seed), BUILD_ARGS="-j2", PYTHON_BIN=sys.executable,
               PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
               PATH=os.pathsep.join([str(Path(sys.executable).parent), os.environ.get("PATH", "")]))
    env.pop("COCOTB_TEST_FILTER", None)
    if test_filter:
        env["COCOTB_TEST_FILTER"] = test_filter
    env.update(extra_env or {})
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # make exits non-zero when a case fails, so only a missing results file means the run broke
    with open(folder / "cocotb.log", "w") as log:
        subprocess.run(["make", "-C", str(BENCH)], env=env, stdout=log, stderr=subprocess.STDOUT)
    if not results.exists():
        raise RuntimeError(f"the cocotb run in {folder} did not complete (see cocotb.log)")
    return results


def code_at_lock(timing=None, offset_ui=0.0, ppm=0.0, seed=1):
    """Lock of the RTL from reset, closed around the phase model: the code it holds at the lock word, and the
    unwrapped mean over the lock windows with its rounded code, which the lane applies."""
    folder = run_folder()
    request = {"offset_ui": offset_ui, "ppm": ppm, "seed": seed}
    if timing is not None:
        request["d0_instant_ps"] = [float(value) for value in timing.d0_instant_ps]
        request["e0_instant_ps"] = [float(value) for value in timing.e0_instant_ps]
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        request_path = Path(scratch) / "request.json"
        answer_path = Path(scratch) / "answer.json"
        request_path.write_text(json.dumps(request))
        run_cocotb(folder, test_filter="code_at_lock_case",
                   extra_env={"LEYTRA_CODE_AT_LOCK": str(request_path), "LEYTRA_ANSWER": str(answer_path)})
        if not answer_path.exists():
            raise RuntimeError("the code-at-lock case wrote no answer")
        answer = json.loads(answer_path.read_text())
    if answer.get("code") is None or answer.get("mean") is None:
        raise RuntimeError(f"lock was not declared at {ppm} ppm, offset {offset_ui} UI, seed {seed}")
    mean = float(answer["mean"])
    if not 0 <= mean < 64:
        raise RuntimeError(f"the code-at-lock case gave a mean of {mean}")
    return LockPoint(int(answer["code"]), mean, int(round(mean)) % 64)
