"""Cell netlists for runs outside sign-off: the drawn quad's extraction replaces its schematic."""

import pytest

from leytra import sim


def fake_root(tmp_path, extracted=True):
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "build/netlist/sampler_quad.spice").write_text("* schematic quad\n")
    (tmp_path / "build/netlist/retimer.spice").write_text("* schematic retimer\n")
    if extracted:
        (tmp_path / "build/extracted").mkdir(parents=True)
        (tmp_path / "build/extracted/sampler_quad.spice").write_text("* extracted quad\n")
    return tmp_path


def test_extracted_quad_replaces_schematic(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "ROOT", fake_root(tmp_path))
    text = sim._own_cells(tmp_path).read_text()
    assert "* extracted quad" in text
    assert "* schematic quad" not in text
    assert "* schematic retimer" in text


def test_missing_extraction_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "ROOT", fake_root(tmp_path, extracted=False))
    with pytest.raises(SystemExit, match="make extract"):
        sim._own_cells(tmp_path)


def fake_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that runs script (shell) in place of the simulator, with the corner's files in place."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{sim.os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(sim, "header_and_cells", lambda folder: (tmp_path / "header.spice", tmp_path / "cells.spice"))


def test_run_gives_up_on_a_marker_split_across_reads(tmp_path, monkeypatch):
    # the marker's first half lands in one read of the log and its second half in a later one
    fake_ngspice(tmp_path, monkeypatch, "printf 'warning\\nTransient o'; sleep 1.2; printf 'p started\\n'; sleep 30")
    with pytest.raises(sim.Stalled):
        sim.run("r1 a 0 1", tmp_path, "ramp", give_up_on="Transient op started")


def test_run_finishes_without_the_marker(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf 'Transient op\\n'; sleep 0.6; printf 'done\\n'")
    assert "done" in sim.run("r1 a 0 1", tmp_path, "ramp", give_up_on="Transient op started")


def test_run_fails_on_an_error_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf 'Error: no such node\\n'")
    with pytest.raises(RuntimeError, match="no such node"):
        sim.run("r1 a 0 1", tmp_path, "ramp", give_up_on="Transient op started")
