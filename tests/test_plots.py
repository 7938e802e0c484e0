import shutil
from pathlib import Path

import pytest

from duffel_trip import plots

CASES = Path(__file__).parent / "cases"


def table(name):
    return plots.Table(CASES / f"{name}.csv")


# straight-line reading of C_S

def test_straight_periods_read_back_exactly():
    errors = plots.line_error_pf([5, 22, 47, 100], [2 * c + 10 for c in (5, 22, 47, 100)])
    assert errors == pytest.approx([0, 0, 0, 0], abs=1e-12)


def test_bent_period_reads_high_by_its_share_of_the_slope():
    # 190 us over 95 pF, so 1 us of extra period reads as 0.5 pF more
    capacitances = [5, 22, 47, 100]
    periods = [20, 55, 105, 210]
    assert plots.line_error_pf(capacitances, periods) == pytest.approx([0, 0.5, 0.5, 0])
    assert plots.line_error_pf(capacitances[::-1], periods[::-1]) == pytest.approx([0, 0.5, 0.5, 0])
    periods[1] = 53
    assert plots.line_error_pf(capacitances, periods)[1] == pytest.approx(-0.5)


@pytest.mark.parametrize("capacitances, periods", [
    ([5, 100], [20, 210]),
    ([5, 22, 100], [20, 55]),
    ([5, 22, 100], [210, 55, 20]),
])
def test_line_needs_three_points_and_a_rising_period(capacitances, periods):
    with pytest.raises(ValueError):
        plots.line_error_pf(capacitances, periods)


# delay against ramp rate

def test_power_law_exponent():
    rates = [0.25, 0.5, 1, 2, 5]
    assert plots.power_law_exponent(rates, [3 * r ** (-1 / 3) for r in rates]) == pytest.approx(-1 / 3)
    assert plots.power_law_exponent(rates[::-1], [3 * r ** (-2 / 3) for r in rates[::-1]]) == pytest.approx(-2 / 3)


@pytest.mark.parametrize("rates, delays", [
    ([1], [2]),
    ([1, 1], [2, 3]),
    ([0, 1], [2, 3]),
    ([1, 2], [2, -1]),
    ([1, 2, 5], [2, 1]),
])
def test_power_law_refuses_what_it_cannot_fit(rates, delays):
    with pytest.raises(ValueError):
        plots.power_law_exponent(rates, delays)


# plots from the committed tables' format

def test_cf_period_plot_names_both_sources(tmp_path):
    transistors, model = table("cf_period"), table("cf_period_model")
    assert transistors.failed == 1
    lines = plots.footnote_text([transistors, model])
    text = " ".join(lines)
    assert "cf_period: signoff sim signoff/duffel_trip_cf.toml osc" in text
    assert "(1 failed points left out)" in text
    assert "cf_period with the extracted dt_bias and the extracted dt_core and the dt_osc schematic" in text
    assert "cf_period_model with the duffel_trip_va model (fit at tt) with an ideal pump" in text
    path = tmp_path / "cf_period.png"
    plots.cf_period(transistors, model, path)
    assert 10_000 < path.stat().st_size < 150_000


def test_one_source_keeps_one_line():
    lines = plots.footnote_text([table("ramp_delay")])
    assert lines[-1] == "Simulated with the extracted dt_bias and the extracted dt_core, plotted by make plots."


def test_ramp_delay_plot(tmp_path):
    path = tmp_path / "ramp_delay.png"
    plots.ramp_delay(table("ramp_delay"), path)
    assert 10_000 < path.stat().st_size < 150_000


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.Table(tmp_path / "cf_period.csv")


def test_table_without_its_command_fails(tmp_path):
    path = tmp_path / "ramp_delay.csv"
    text = (CASES / "ramp_delay.csv").read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("#")) + "\n")
    with pytest.raises(ValueError):
        plots.Table(path)


def test_main_needs_the_oscillator_tables(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(Path(__file__).parents[1] / "doc" / "characterisation", folder)
    for name in ("cf_period", "cf_period_model", "ramp_delay"):
        (folder / f"{name}.csv").unlink(missing_ok=True)
    with pytest.raises(FileNotFoundError):
        plots.main(["--tables", str(folder), "--out", str(tmp_path / "plots")])
