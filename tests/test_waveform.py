from pathlib import Path

import pytest

from tools.waveform import WaveformError, period_duty, read_table, worst_change_pct

CASES = Path(__file__).parent / "cases"


def measure(name, start=0.0):
    table = read_table(CASES / name)
    return period_duty(table["time"], table["v(osc)"], 0.6, start)


def test_known_period_and_duty():
    period, duty, _ = measure("square_30us_50pct.txt")
    assert period == pytest.approx(30.52e-6, rel=1e-4)
    assert duty == pytest.approx(0.5, abs=1e-4)


def test_unequal_duty():
    period, duty, periods = measure("square_10us_30pct.txt")
    assert period == pytest.approx(10e-6, rel=1e-4)
    assert duty == pytest.approx(0.3, abs=1e-4)
    assert len(periods) == 4


def test_swapped_edges_give_the_complement():
    _, duty, _ = measure("square_inverted_30pct.txt")
    assert duty == pytest.approx(0.7, abs=1e-4)


def test_start_skips_early_edges():
    _, _, periods = measure("square_10us_30pct.txt", start=12e-6)
    assert len(periods) == 2


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "square_short.txt", "absent.txt"])
def test_bad_records_raise(name):
    with pytest.raises(WaveformError):
        measure(name)


def test_worst_change_in_both_orders():
    assert worst_change_pct(100.0, [99.0, 102.0]) == pytest.approx(2.0)
    assert worst_change_pct(100.0, [102.0, 99.0]) == pytest.approx(2.0)
    assert worst_change_pct(100.0, [97.0, 101.0]) == pytest.approx(-3.0)
    assert worst_change_pct(100.0, [101.0, 97.0]) == pytest.approx(-3.0)


def test_worst_change_rejects_nonsense():
    with pytest.raises(WaveformError):
        worst_change_pct(0.0, [1.0])
    with pytest.raises(WaveformError):
        worst_change_pct(1.0, [])
    with pytest.raises(WaveformError):
        worst_change_pct(1.0, [float("nan")])
