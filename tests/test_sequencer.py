import pathlib

import pytest

from ibamix3 import sequencer
from ibamix3.sequencer import LogError

CASES = pathlib.Path(__file__).parent / "cases"
BENCH = sequencer.TESTS["seq_tb"][1]
RESET = sequencer.TESTS["seq_reset_tb"][1]


def test_passing_logs():
    assert sequencer.read_log(CASES / "seq_tb_pass.log", BENCH) == {"cases": 1333, "checks": 175327, "failures": 0}
    figures = sequencer.read_log(CASES / "seq_reset_tb_pass.log", RESET)
    assert figures["unknown_outputs"] == 0
    assert figures["samples"] == 2157


def test_failures_are_counted():
    assert sequencer.read_log(CASES / "seq_tb_failures.log", BENCH)["failures"] == 3


def test_missing_final_line():
    with pytest.raises(LogError, match="'failures = N'"):
        sequencer.read_log(CASES / "seq_tb_truncated.log", BENCH)


def test_garbled_line():
    with pytest.raises(LogError, match="not a count"):
        sequencer.read_log(CASES / "seq_tb_garbled.log", BENCH)


def test_final_line_out_of_place():
    with pytest.raises(LogError, match="last figure"):
        sequencer.read_log(CASES / "seq_reset_tb_reordered.log", RESET)


def test_missing_file(tmp_path):
    with pytest.raises(LogError, match="seq_tb.log"):
        sequencer.read_log(tmp_path / "seq_tb.log", BENCH)


def test_buffers_cannot_come_before_the_synchroniser(tmp_path):
    root = pathlib.Path(__file__).parent.parent
    sources = [root / sequencer.RTL, root / sequencer.TESTS["seq_tb"][0]]
    with pytest.raises(LogError, match="does not compile(.|\n)*BufDelay >= 2"):
        sequencer.simulate(tmp_path, "seq_tb", sources, ["-P", "ibamix3_seq_tb.BufDelay=1"])
