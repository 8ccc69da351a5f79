import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import common  # noqa: E402

RC = """rc charge
v1 a 0 PWL(0 0 1p 1)
r1 a b 1k
c1 b 0 1p
.tran 10p {stop} 0 10p
.meas tran vend find v(b) at={stop}
.end
"""


def test_a_deck_gives_its_log_and_its_own_cpu_time(tmp_path):
    log, cpu = common.run_deck(RC.format(stop="2n"), tmp_path, "rc")
    assert common.measures(log, ["vend"])["vend"] == pytest.approx(1 - 0.1353, abs=2e-3)
    assert cpu >= 0
    assert (tmp_path / "rc.log").read_text() == log
    assert not list(tmp_path.glob("rc.std*"))


def test_a_deck_with_an_error_fails(tmp_path):
    with pytest.raises(common.SimulationFailed):
        common.run_deck("broken\nr1 a b\n.tran 1p 1n\n.end\n", tmp_path, "broken")


def test_a_run_past_its_time_fails(tmp_path):
    with pytest.raises(common.SimulationFailed, match="ran past"):
        common.run_deck(RC.format(stop="1"), tmp_path, "long", minutes=0.01)


def test_runs_side_by_side_keep_their_order_and_raise_a_failure():
    assert common.concurrently(lambda: 1, lambda: 2, lambda: 3, workers=2) == [1, 2, 3]

    def fail():
        raise common.SimulationFailed("second")

    with pytest.raises(common.SimulationFailed, match="second"):
        common.concurrently(lambda: 1, fail)
