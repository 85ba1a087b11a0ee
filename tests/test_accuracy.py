import pytest

from tokdrive import accuracy

DECK = """* deck
.option seed=1 method=gear reltol=1e-3 chgtol=1e-17
.include cells.spice
.tran 20n 170u 0 5n
.control
run
.endc
"""


def test_reference_deck_tightens_reltol_and_step():
    text = accuracy.reference_deck(DECK)
    assert "reltol=1e-4" in text and "reltol=1e-3" not in text
    assert ".tran 20n 170u 0 0.5n" in text
    assert "method=gear" in text and "chgtol=1e-17" in text


def test_reference_deck_refuses_a_deck_without_step_limit():
    with pytest.raises(ValueError):
        accuracy.reference_deck(DECK.replace(".tran 20n 170u 0 5n", ".tran 20n 170u"))
    with pytest.raises(ValueError):
        accuracy.reference_deck(DECK.replace(" reltol=1e-3", ""))


def test_figure_reads_one_value_and_refuses_failures():
    assert accuracy.figure("trigen_khz = 1.957e+02\n", "trigen_khz") == pytest.approx(195.7)
    with pytest.raises(ValueError):
        accuracy.figure("trigen_khz = 1.957e+02\nError: timestep too small\n", "trigen_khz")
    with pytest.raises(ValueError):
        accuracy.figure("trigen_khz = n/a\n", "trigen_khz")
    with pytest.raises(ValueError):
        accuracy.figure("", "idle_duty")


def test_deviation_sign_and_size():
    assert accuracy.deviation_pct(201.0, 200.0) == pytest.approx(0.5)
    assert accuracy.deviation_pct(199.0, 200.0) == pytest.approx(-0.5)
    assert accuracy.deviation_pct(0.5, 0.25) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        accuracy.deviation_pct(1.0, 0.0)
