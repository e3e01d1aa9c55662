"""The lane's entry to the RTL loop, and the RTL's synthesis."""

import shutil
import subprocess
from pathlib import Path

import pytest

from leytra import logic_harness

ROOT = Path(__file__).resolve().parent.parent


def near(code, centres, tolerance=3):
    return any(abs((code - centre + 32) % 64 - 32) <= tolerance for centre in centres)


def test_code_at_lock_follows_the_data_and_fails_out_of_range(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    # ideal curves put the D0 and D1 bit centres at codes 16 and 48, and a quarter UI later at 24 and 56
    assert near(logic_harness.code_at_lock(), (16, 48))
    assert near(logic_harness.code_at_lock(offset_ui=0.25, seed=2), (24, 56))

    with pytest.raises(RuntimeError):
        logic_harness.code_at_lock(ppm=10000)


def test_rtl_synthesises_with_yosys(tmp_path):
    assert shutil.which("yosys"), "yosys is needed to check the RTL"
    package = ROOT / "rtl/leytra_pkg.sv"
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    sources = " ".join(str(path) for path in [package, *others])
    script = f"read_slang {sources}; hierarchy -top leytra_logic; synth -top leytra_logic; stat"
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    log = (tmp_path / "yosys.log").read_text()
    assert "$_DFF" in log and "leytra_logic" in log
