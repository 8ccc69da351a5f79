import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from logic_results import misses, parse_case, summarise  # noqa: E402

SWEEP = """VCD info: nothing
check lor_sweep lor_a pass 2.000 periods
lor lor_sweep a 2.000
check lor_sweep lor_b FAIL 4.500 periods
lor lor_sweep b 4.500
worst lor_sweep 4.500
done lor_sweep checks 2 failures 1
bench.sv:10: $finish called at 5 (1fs)
"""

RESET = """check reset no_unknown_start_track0 pass 0 during reset, 0 after release
unknown reset start_track0 0
check reset no_unknown_start_track1 FAIL 2 during reset, 1 after release
unknown reset start_track1 3
done reset checks 2 failures 1
"""


def test_known_answer():
    results = {"lor_sweep": parse_case(SWEEP, "lor_sweep"), "reset": parse_case(RESET, "reset")}
    figures = summarise(results)
    assert figures == {"failures": 2, "reset_unknown_outputs": 3, "lor_detect_periods": 4.5}
    assert misses(results) == ["lor_sweep lor_b 4.500 periods", "reset no_unknown_start_track1 2 during reset, 1 after release"]


def test_worst_latency_in_both_orders():
    first = "check c x pass\nlor c a 3.25\nlor c b 1.5\ndone c checks 1 failures 0\n"
    second = "check c x pass\nlor c b 1.5\nlor c a 3.25\ndone c checks 1 failures 0\n"
    reset = parse_case(RESET, "reset")
    for text in (first, second):
        assert summarise({"c": parse_case(text, "c"), "reset": reset})["lor_detect_periods"] == 3.25


def test_run_that_never_finished_fails():
    with pytest.raises(ValueError, match="never finished"):
        parse_case(SWEEP.replace("done lor_sweep checks 2 failures 1\n", ""), "lor_sweep")


def test_simulator_error_fails():
    with pytest.raises(ValueError, match="simulator error"):
        parse_case(SWEEP + "VVP ERROR: operand width mismatch\n", "lor_sweep")


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="unreadable"):
        parse_case(SWEEP.replace("lor lor_sweep a 2.000", "lor lor_sweep a two"), "lor_sweep")


def test_counts_must_agree():
    with pytest.raises(ValueError, match="closing line"):
        parse_case(SWEEP.replace("failures 1", "failures 0"), "lor_sweep")


def test_other_case_fails():
    with pytest.raises(ValueError, match="another case"):
        parse_case(SWEEP, "reset")


def test_missing_figures_fail():
    with pytest.raises(ValueError, match="LOR latency"):
        summarise({"reset": parse_case(RESET, "reset")})
    with pytest.raises(ValueError, match="unknown outputs"):
        summarise({"lor_sweep": parse_case(SWEEP, "lor_sweep")})


SLIP = """check slip_advance_1_lead10 locked_before_slip pass
lag slip_advance_1_lead10 before -9.660
check slip_advance_1_lead10 lock_lag_on_target pass -9.66 ps against -10.00 ps
lag slip_advance_1_lead10 after -260.370
done slip_advance_1_lead10 checks 2 failures 0
"""


def test_lock_lags_keep_their_order_and_sign():
    result = parse_case(SLIP, "slip_advance_1_lead10")
    assert result["lag"] == [("before", -9.66), ("after", -260.37)]
    assert parse_case(RESET, "reset")["lag"] == []


@pytest.mark.parametrize("line", ["lag slip_advance_1_lead10 before", "lag slip_advance_1_lead10 before -9.6 ps",
                                  "lag slip_advance_1_lead10 before nan"])
def test_garbled_lag_fails(line):
    with pytest.raises(ValueError, match="unreadable"):
        parse_case(SLIP.replace("lag slip_advance_1_lead10 before -9.660", line), "slip_advance_1_lead10")


def test_lag_of_another_case_fails():
    with pytest.raises(ValueError, match="another case"):
        parse_case(SLIP.replace("lag slip_advance_1_lead10 after", "lag slip_retard_1_lead10 after"),
                   "slip_advance_1_lead10")
