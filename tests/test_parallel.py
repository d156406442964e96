import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import parallel  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged(tmp_path, *extra):
    output = tmp_path / "merged.spice"
    assert parallel.main([str(CASES / "parallel_extracted.spice"), "--output", str(output), *extra]) == 0
    return {line.split()[0]: line.split() for line in output.read_text().splitlines() if line.startswith(("X", "C"))}


def test_fingers_merge_with_flipped_junctions(tmp_path):
    devices = merged(tmp_path)
    tail = devices["X0"]
    assert tail[1:5] == ["tail", "vg", "vss", "vss"]
    fields = dict(field.split("=") for field in tail[6:])
    assert float(fields["w"]) == pytest.approx(10e-6)
    assert fields["ng"] == "2"
    assert float(fields["ad"]) == pytest.approx(2e-12)
    assert float(fields["as"]) == pytest.approx(4e-12)
    assert "C0" in devices


def test_schematic_names_and_drains(tmp_path):
    devices = merged(tmp_path, "--schematic", str(CASES / "parallel_schematic.spice"))
    tail = devices["XMTAIL"]
    assert tail[1:5] == ["vss", "vg", "tail", "vss"]
    fields = dict(field.split("=") for field in tail[6:])
    assert float(fields["ad"]) == pytest.approx(4e-12)
    assert float(fields["pd"]) == pytest.approx(8e-6)
    assert "XMA" in devices
    # a width that differs from the schematic's keeps Magic's name
    assert "X3" in devices and "XMB" not in devices
