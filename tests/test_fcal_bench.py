import numpy as np
import pytest

from liaison import fcal_bench
from liaison.fcal_bench import BenchError, Checks, Search

# a law 4 MHz a code from 440 MHz down
LAW = 440e6 - 4e6 * np.arange(16)


def test_nearest_code():
    search = Search(8e6, 6, 408)            # 408 MHz, one count is 1 MHz
    assert search.frequency == pytest.approx(408e6)
    assert fcal_bench.expected_codes(LAW, search) == {8}
    assert fcal_bench.expected_codes(LAW, Search(8e6, 6, 420)) == {5}


def test_midpoint_takes_either_neighbour():
    # 410 MHz sits between codes 7 (412) and 8 (408)
    assert fcal_bench.expected_codes(LAW, Search(8e6, 6, 410)) == {7, 8}
    # 32.768 kHz with WINDOW 0: one count is 262 kHz
    search = Search(32768, 0, round(410.1e6 / (8 * 32768)))
    assert search.count == pytest.approx(262144)
    assert fcal_bench.expected_codes(LAW, search) == {7, 8}
    search = Search(32768, 0, round(410.5e6 / (8 * 32768)))
    assert fcal_bench.expected_codes(LAW, search) == {7}
    # 1.5 MHz off the midpoint is a plain nearest code
    assert fcal_bench.expected_codes(LAW, Search(8e6, 6, 412)) == {7}


def test_law_must_be_whole():
    with pytest.raises(BenchError):
        fcal_bench.expected_codes(LAW[:15], Search(8e6, 6, 409))
    broken = LAW.copy()
    broken[3] = np.nan
    with pytest.raises(BenchError):
        fcal_bench.expected_codes(broken, Search(8e6, 6, 409))


def test_deck_parameters():
    text = ".param fref=32.768k window=0 target=1545 change={1u}\n.param trim_in=5\n"
    values = fcal_bench.deck_parameters(text)
    assert values == {"fref": pytest.approx(32768), "window": 0, "target": 1545, "trim_in": 5}
    assert fcal_bench.spice_number("8meg") == pytest.approx(8e6)
    with pytest.raises(BenchError):
        fcal_bench.spice_number("8x")


LOG = """code_first          =  5.000000e+00
error_first         =  0.000000e+00
 meas tran done_first when v(done)=0.9 rise=1 failed!
data_high           =  nan
"""


def test_read_measures_leaves_out_failed_and_garbled_values():
    values = fcal_bench.read_measures(LOG, ["code_first", "error_first", "done_first",
                                            "data_high"])
    assert values == {"code_first": 5.0, "error_first": 0.0}


def test_a_missing_figure_fails_its_check():
    checks = Checks()
    values = {"code_first": 5.0}
    checks.code("code", values, "code_first", {5})
    checks.code("missing code", values, "code_second", {5})
    checks.level("missing level", values, "error_first", False, 1.8)
    checks.code("wrong code", values, "code_first", {6})
    assert checks.count == 4
    assert checks.failed == ["missing code", "missing level", "wrong code"]


def test_judge_counts_a_failed_measure(tmp_path):
    checks = Checks()
    decks = {"illegal_window": {"fref": 8e6, "window": 0, "target": 6}}
    text = "done_first = 4e-06\ncode_first = 4\ncal_en_first = 0\n"
    fcal_bench.judge("illegal_window", text, LAW, decks, 1.8, checks)
    # busy_first is missing: the measure check and the BUSY check fail
    assert checks.failed == ["illegal_window: every measure", "illegal_window: BUSY low after"]


def test_span_periods():
    deck = ("meas tran div_span trig v(div) val=0.9 rise=1 td=100u targ v(div) val=0.9 "
            "rise=10001 td=100u\n")
    assert fcal_bench.span_periods(deck) == 10000
    with pytest.raises(BenchError):
        fcal_bench.span_periods(deck.replace("rise=10001", "fall=10001"))
    with pytest.raises(BenchError):
        fcal_bench.span_periods(deck + deck)


def test_stopped_div_is_held_to_the_law():
    deck = (fcal_bench.DECKS / "refclk_stop.sp").read_text()
    periods = fcal_bench.span_periods(deck)
    decks = {"refclk_stop": {"fref": 8e6, "window": 6, "target": 405}}
    common = "cal_en_counting = 1.8\nerror_at = 5.4e-3\ncal_en_end = 0\ndata_end = 0\n" \
             "error_end = 1.8\ncode_stopped = 8\n"
    for span, failed in ((8 * periods / LAW[8], []),
                         (2 * 8 * periods / LAW[8], ["refclk_stop: DIV follows the law"])):
        checks = Checks()
        text = common + f"div_span = {float(span)}\n"
        figures = fcal_bench.judge("refclk_stop", text, LAW, decks, 1.8, checks)
        assert checks.failed == failed
        assert figures["refclk_stop_law_mhz"] == pytest.approx(LAW[8] / 1e6)


def test_centred_target_sits_on_one_code():
    # 8 MHz and WINDOW 6: one count is 1 MHz, and code 10 is 400 MHz
    assert fcal_bench.centred_target(LAW, 8e6, 6, 401e6) == 400
    assert fcal_bench.expected_codes(LAW, Search(8e6, 6, 400)) == {10}
    assert fcal_bench.centred_target(LAW, 32768, 0, 420e6) == round(420e6 / (8 * 32768))
    with pytest.raises(BenchError):
        fcal_bench.centred_target(LAW[:15], 8e6, 6, 400e6)
