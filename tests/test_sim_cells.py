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
