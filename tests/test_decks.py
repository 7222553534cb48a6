import pytest

from gencolumn.decks import figures
from gencolumn.spice import SimulationError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 281
ota_phase_margin_deg = 71.3514
reference_phase_margin_deg = 6.85621e+01
v(b1) = 3.2139906791e+00
"""


def test_figures_are_read_with_their_values():
    found = figures(LOG, "deck")
    assert found["ota_phase_margin_deg"] == pytest.approx(71.3514)
    assert found["reference_phase_margin_deg"] == pytest.approx(68.5621)
    assert "v(b1)" not in found


def test_later_line_wins():
    found = figures(LOG + "ota_phase_margin_deg = 12.5\n", "deck")
    assert found["ota_phase_margin_deg"] == pytest.approx(12.5)


def test_empty_value_fails():
    with pytest.raises(SimulationError):
        figures(LOG + "cmfb_phase_margin_deg = ok\n", "deck")


def test_nan_fails():
    with pytest.raises(SimulationError):
        figures(LOG + "cmfb_phase_margin_deg = nan\n", "deck")


def test_no_figure_fails():
    with pytest.raises(SimulationError):
        figures("No. of Data Rows : 281\n", "deck")
