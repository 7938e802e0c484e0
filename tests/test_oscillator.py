import numpy as np
import pytest

from duffel_trip import oscillator, post
from duffel_trip.post import PostError

US = 1e-6
SUPPLY = 1.8
STEP = 0.05 * US


def square(t, start, period, high, first_high=False):
    """FOUT low until `start`, then high for `high` of every `period`."""
    phase = np.mod(t - start, period)
    out = np.where((t >= start) & (phase < high), SUPPLY, 0.0)
    if first_high:
        out = np.where(t < start, SUPPLY, out)
    return out


def pd_wave(t, release=40 * US, again=None):
    pd = np.where(t < release, SUPPLY, 0.0)
    if again is not None:
        pd = np.where(t >= again, SUPPLY, pd)
    return pd


def triangle(t, fout, low=0.875, high=0.925):
    """CS that falls while FOUT is high and rises while it is low, turning at each edge."""
    cs = np.full_like(t, low)
    edges = np.flatnonzero(np.diff(fout > SUPPLY / 2)) + 1
    bounds = np.concatenate([[0], edges, [len(t)]])
    for begin, end in zip(bounds[:-1], bounds[1:]):
        falling = fout[begin] > SUPPLY / 2
        start, stop = (high, low) if falling else (low, high)
        cs[begin:end] = np.linspace(start, stop, end - begin)
    return cs


def osc_record(stop=400 * US, start=60 * US, period=30 * US, high=15 * US, idd=300e-9):
    t = np.arange(0, stop, STEP)
    fout = square(t, start, period, high)
    return {
        "time": t,
        "v(cs)": triangle(t, fout),
        "v(fout)": fout,
        "v(vdd)": SUPPLY + 0.0 * t,
        "v(pd)": pd_wave(t),
        "i(vdd)": -idd + 0.0 * t,
    }


def run(tmp_path, raw_writer, name, function, record):
    raw_writer(tmp_path / name, [("Transient Analysis", record)])
    return function(tmp_path).figures


# whole periods

def test_period_duty_and_first_edge(tmp_path, raw_writer):
    figures = run(tmp_path, raw_writer, "osc.raw", oscillator.osc, osc_record(high=12 * US))
    assert figures["first_edge_us"] == pytest.approx(20, abs=0.1)
    assert figures["period_us"] == pytest.approx(30, abs=0.05)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.5)
    assert figures["periods"] == 10
    assert figures["idd_na"] == pytest.approx(300, rel=1e-6)
    assert figures["swing_mv"] == pytest.approx(50, abs=0.1)
    # 50 mV in the 18 us low and the 12 us high phase
    assert figures["rate_up_mv_us"] == pytest.approx(50 / 18, rel=0.01)
    assert figures["rate_down_mv_us"] == pytest.approx(50 / 12, rel=0.01)


@pytest.mark.parametrize("high, duty", [(9 * US, 30), (21 * US, 70)])
def test_duty_reads_which_level_is_longer(tmp_path, raw_writer, high, duty):
    figures = run(tmp_path, raw_writer, "osc.raw", oscillator.osc, osc_record(high=high))
    assert figures["duty_pct"] == pytest.approx(duty, abs=0.5)


def test_first_period_is_left_out(tmp_path, raw_writer):
    record = osc_record()
    t = record["time"]
    # the first period lasts 40 us: FOUT rises at 60 us and again at 100 us
    late = square(t, 100 * US, 30 * US, 15 * US)
    record["v(fout)"] = np.where(t < 100 * US, square(t, 60 * US, 40 * US, 20 * US), late)
    figures = run(tmp_path, raw_writer, "osc.raw", oscillator.osc, record)
    assert figures["first_edge_us"] == pytest.approx(20, abs=0.1)
    assert figures["period_us"] == pytest.approx(30, abs=0.05)


def test_edges_before_release_are_not_counted(tmp_path, raw_writer):
    record = osc_record()
    t = record["time"]
    record["v(fout)"] = np.where(t < 30 * US, square(t, 5 * US, 10 * US, 5 * US), record["v(fout)"])
    figures = run(tmp_path, raw_writer, "osc.raw", oscillator.osc, record)
    assert figures["first_edge_us"] == pytest.approx(20, abs=0.1)


def test_latched_output_has_no_period(tmp_path, raw_writer):
    record = osc_record()
    record["v(fout)"] = np.where(record["time"] > 60 * US, SUPPLY, 0.0)
    raw_writer(tmp_path / "osc.raw", [("Transient Analysis", record)])
    report = oscillator.osc(tmp_path)
    assert report.figures["periods"] == 0
    assert "period_us" not in report.figures and "duty_pct" not in report.figures
    assert any("no whole period after the first" in note for note in report.notes)


def test_output_that_never_rises_has_no_first_edge(tmp_path, raw_writer):
    record = osc_record()
    record["v(fout)"] = 0.0 * record["time"]
    report = run(tmp_path, raw_writer, "osc.raw", oscillator.osc, record)
    assert report == {"periods": 0}


@pytest.mark.parametrize("level", [0.0, SUPPLY])
def test_chatter_fails(tmp_path, raw_writer, level):
    record = osc_record()
    t = record["time"]
    # a glitch inside the high phase (to 0 V) or inside the low phase (to VDD)
    # of the second period
    at = 95 * US if level == 0.0 else 110 * US
    glitch = (t > at) & (t < at + 0.5 * US)
    record["v(fout)"] = np.where(glitch, level, record["v(fout)"])
    with pytest.raises(PostError, match="chatters"):
        run(tmp_path, raw_writer, "osc.raw", oscillator.osc, record)


def test_truncated_record_fails(tmp_path, raw_writer):
    raw_writer(tmp_path / "osc.raw", [("Transient Analysis", osc_record())])
    path = tmp_path / "osc.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(ValueError):
        oscillator.osc(tmp_path)


def test_mean_over_a_ramp():
    t = np.linspace(0, 10, 101)
    assert oscillator.mean_over(t, t, 2, 6) == pytest.approx(4)
    with pytest.raises(PostError):
        oscillator.mean_over(t, t, 6, 2)


# linearity and ratio

def write_periods(tmp_path, raw_writer, prefix, periods_us):
    for capacitance, period in periods_us.items():
        record = osc_record(stop=60 * US + 4.5 * period * US, period=period * US, high=period / 2 * US)
        del record["v(cs)"], record["i(vdd)"]
        raw_writer(tmp_path / f"{prefix}_{capacitance}.raw", [("Transient Analysis", record)])


def test_straight_line_reads_back_exactly(tmp_path, raw_writer):
    write_periods(tmp_path, raw_writer, "linearity", {c: 10 + 4 * c for c in (5, 22, 47, 100)})
    figures = oscillator.linearity(tmp_path).figures
    assert figures["c22_pf"] == pytest.approx(22, abs=0.01)
    assert figures["err_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("bent, error", [(22, 1.0), (47, 2.0)])
def test_linearity_takes_the_worse_point(tmp_path, raw_writer, bent, error):
    periods = {c: 10 + 4 * c for c in (5, 22, 47, 100)}
    periods[bent] += 4 * error
    write_periods(tmp_path, raw_writer, "linearity", periods)
    figures = oscillator.linearity(tmp_path).figures
    assert figures[f"c{bent}_pf"] == pytest.approx(bent + error, abs=0.01)
    assert figures["err_pct"] == pytest.approx(error, abs=0.01)


def test_read_back_needs_a_rising_line():
    with pytest.raises(PostError):
        oscillator.read_back({5: 100.0, 22: 90.0, 100: 50.0})


def test_ratio_of_periods(tmp_path, raw_writer):
    write_periods(tmp_path, raw_writer, "ratio", {10: 40, 100: 380})
    figures = oscillator.ratio(tmp_path).figures
    assert figures["ratio"] == pytest.approx(9.5, rel=1e-3)
    assert figures["t10_us"] == pytest.approx(40, abs=0.05)


def test_missing_capacitor_record_fails(tmp_path, raw_writer):
    write_periods(tmp_path, raw_writer, "linearity", {c: 10 + 4 * c for c in (5, 22, 100)})
    with pytest.raises(ValueError, match="linearity_47.raw"):
        oscillator.linearity(tmp_path)


# power-down

def cfpd_record(drift_mv=2.0, ipd=0.5e-9, stop=1250 * US, fout_in_pd=0.0):
    t = np.arange(0, stop, 0.5 * US)
    again = 200 * US
    in_pd = t >= again
    cs = 0.9 + np.where(in_pd, -drift_mv * 1e-3 * (t - again) / (1000 * US), 0.0)
    return {
        "time": t,
        "v(cs)": cs,
        "v(fout)": np.where(in_pd, fout_in_pd, square(t, 60 * US, 30 * US, 15 * US)),
        "v(vdd)": SUPPLY + 0.0 * t,
        "v(pd)": pd_wave(t, again=again),
        "i(vdd)": np.where(in_pd, -ipd, -300e-9),
    }


@pytest.mark.parametrize("drift_mv", [2.0, -3.0])
def test_powerdown_current_and_drift(tmp_path, raw_writer, drift_mv):
    figures = run(tmp_path, raw_writer, "cfpd.raw", oscillator.cfpd, cfpd_record(drift_mv=drift_mv))
    assert figures["ipd_na"] == pytest.approx(0.5, rel=1e-3)
    assert figures["cs_drift_mv"] == pytest.approx(abs(drift_mv), rel=1e-3)


def test_powerdown_record_too_short_fails(tmp_path, raw_writer):
    with pytest.raises(PostError, match="short"):
        run(tmp_path, raw_writer, "cfpd.raw", oscillator.cfpd, cfpd_record(stop=1000 * US))


def test_powerdown_with_fout_high_fails(tmp_path, raw_writer):
    with pytest.raises(PostError, match="held low"):
        run(tmp_path, raw_writer, "cfpd.raw", oscillator.cfpd, cfpd_record(fout_in_pd=SUPPLY))


# capacitance on CS

def cscap_record(capacitance=0.3e-12, pump=25e-9, fout=0.0):
    t = np.arange(0, 190 * US, 0.02 * US)
    cs = np.interp(t, [0, 150 * US, 160 * US, 170 * US, 180 * US, 190 * US], [0.8, 0.8, 0.91, 0.91, 0.8, 0.8])
    rate = np.gradient(cs, t)
    # current of the source into CS is C dV/dt less the pump's current
    return {
        "time": t,
        "v(cs)": cs,
        "v(fout)": fout + 0.0 * t,
        "v(vdd)": SUPPLY + 0.0 * t,
        "i(vcs)": -(capacitance * rate - pump),
    }


@pytest.mark.parametrize("capacitance", [0.1e-12, 0.4e-12])
def test_capacitance_from_the_triangle(tmp_path, raw_writer, capacitance):
    figures = run(tmp_path, raw_writer, "cscap.raw", oscillator.cscap, cscap_record(capacitance))
    assert figures["cs_pf"] == pytest.approx(capacitance * 1e12, rel=0.02)


def test_capacitance_with_fout_high_fails(tmp_path, raw_writer):
    with pytest.raises(PostError, match="FOUT rose"):
        run(tmp_path, raw_writer, "cscap.raw", oscillator.cscap, cscap_record(fout=SUPPLY))


def test_post_knows_the_oscillator_benches(tmp_path, raw_writer, monkeypatch, capsys):
    raw_writer(tmp_path / "osc.raw", [("Transient Analysis", osc_record())])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["osc"]) == 0
    assert "period_us = 30" in capsys.readouterr().out
    assert post.main(["linearity"]) == 1


def test_capacitance_needs_both_ramps(tmp_path, raw_writer):
    record = cscap_record()
    t = record["time"]
    record["v(cs)"] = np.interp(t, [0, 150 * US, 160 * US, 190 * US], [0.8, 0.8, 0.91, 0.91])
    with pytest.raises(PostError, match="both up and down"):
        run(tmp_path, raw_writer, "cscap.raw", oscillator.cscap, record)


def test_powerdown_never_asserted_fails(tmp_path, raw_writer):
    record = cfpd_record()
    record["v(pd)"] = pd_wave(record["time"])
    with pytest.raises(PostError, match="PD rises 0 times"):
        run(tmp_path, raw_writer, "cfpd.raw", oscillator.cfpd, record)
