import pytest

from tafcyc import logic_sim

FINISHED = "benches/sequencer_tb.sv:179: $finish called at 161463500 (1ps)"


def test_counts_of_a_finished_bench():
    text = "\n".join(["mismatch at 89000: D 0/0", "failures = 3", "compared = 1500",
                      "unknown_outputs = 0", FINISHED])
    assert logic_sim.figures(text) == {"failures": 3, "compared": 1500, "unknown_outputs": 0}


def test_a_missing_count_fails():
    with pytest.raises(logic_sim.BenchError, match="compared"):
        logic_sim.figures("\n".join(["failures = 0", "unknown_outputs = 0", FINISHED]))


def test_a_garbled_or_unfinished_log_fails():
    with pytest.raises(logic_sim.BenchError):
        logic_sim.figures("\n".join(["failures = 0", "compared = 15x0", "unknown_outputs = 0", FINISHED]))
    with pytest.raises(logic_sim.BenchError, match="finish"):
        logic_sim.figures("\n".join(["failures = 0", "compared = 1500", "unknown_outputs = 0"]))

