from pathlib import Path

import numpy as np
import pytest

from duffel_trip import modes
from duffel_trip.post import PostError

CASES = Path(__file__).resolve().parent / "cases"
STEP_US = 0.05
INM = 0.9
HIGH = 1.8


def breakpoints(name):
    """{vector: (times in us, values)} from a case file."""
    vectors = {}
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#"):
            continue
        vector, time, value = line.split(",")
        times, values = vectors.setdefault(vector, ([], []))
        times.append(float(time))
        values.append(float(value))
    return vectors


def record(vectors):
    """The case on a fixed grid, as the deck writes it."""
    end = max(times[-1] for times, _ in vectors.values())
    grid = np.arange(0, end + STEP_US / 2, STEP_US)
    wave = {"time": grid * 1e-6}
    for vector, (times, values) in vectors.items():
        sampled = np.interp(grid, times, values)
        if vector == "drive":
            wave["v(inm)"] = np.full_like(grid, INM)
            wave["v(inp)"] = INM + sampled * 1e-3
        else:
            wave[f"v({vector})"] = sampled
    return wave


def bump(wave, start_us, stop_us, level):
    """OUT held at `level` from start to stop."""
    t = wave["time"]
    wave["v(out)"] = np.where((t >= start_us * 1e-6) & (t <= stop_us * 1e-6), level, wave["v(out)"])
    return wave


def figures(tmp_path, raw_writer, bench, wave):
    raw_writer(tmp_path / f"{bench}.raw", [("Transient Analysis", wave)])
    return modes.BENCHES[bench](tmp_path)


# a code written while the macro runs

def change_case():
    return record(breakpoints("hys_change_held.csv"))


def test_change_held(tmp_path, raw_writer):
    report = figures(tmp_path, raw_writer, "hys_change", change_case())

    assert report.figures["ok"] == 1
    assert report.figures["upset_pct"] == pytest.approx(0, abs=1e-9)
    for name in ("before", "after"):
        assert report.figures[f"vh_{name}_mv"] == pytest.approx(23.6, abs=0.01)
        assert report.figures[f"vl_{name}_mv"] == pytest.approx(-23.6, abs=0.01)
    assert report.figures["shift_mv"] == pytest.approx(0, abs=0.01)
    assert report.notes == []
    assert report.lines()[0] == "ok = 1"


@pytest.mark.parametrize("low, high, worst", [(0.36, 1.62, 20), (0.18, 1.26, 30)],
                         ids=["rise worse", "fall worse"])
def test_change_upset_takes_the_worse_phase(tmp_path, raw_writer, low, high, worst):
    wave = bump(change_case(), 870, 871, low)
    wave = bump(wave, 1170, 1171, high)
    report = figures(tmp_path, raw_writer, "hys_change", wave)

    assert report.figures["upset_pct"] == pytest.approx(worst, rel=1e-6)
    assert report.figures["ok"] == 0
    assert "OUT moved" in report.notes[0]


def test_change_small_disturbance_passes(tmp_path, raw_writer):
    wave = bump(change_case(), 870, 871, 0.09)
    report = figures(tmp_path, raw_writer, "hys_change", wave)

    assert report.figures["upset_pct"] == pytest.approx(5, rel=1e-6)
    assert report.figures["ok"] == 1


def test_change_false_flip_fails(tmp_path, raw_writer):
    # code 1 taken at the first write: OUT rises 4 us after it and stays high
    wave = bump(change_case(), 854, 1060, HIGH)
    report = figures(tmp_path, raw_writer, "hys_change", wave)

    assert report.figures["upset_pct"] == pytest.approx(100)
    assert report.figures["ok"] == 0


@pytest.mark.parametrize("edge, moved", [("rise", 3), ("fall", -4)])
def test_change_window_moved(tmp_path, raw_writer, edge, moved):
    # the second read finds code 3's threshold on one side
    vectors = breakpoints("hys_change_held.csv")
    times, values = vectors["out"]
    middle = {"rise": 1880, "fall": 1500}[edge]
    shift_us = moved / 0.2 * (1 if edge == "rise" else -1)
    for index, time in enumerate(times):
        if abs(time - middle) < 0.2:
            times[index] = time + shift_us
    report = figures(tmp_path, raw_writer, "hys_change", record(vectors))

    assert report.figures["shift_mv"] == pytest.approx(abs(moved), abs=0.01)
    assert report.figures["ok"] == 0
    assert "window moved" in report.notes[0]


def test_change_shift_takes_the_larger_side(tmp_path, raw_writer):
    vectors = breakpoints("hys_change_held.csv")
    times, _ = vectors["out"]
    for index, time in enumerate(times):
        if abs(time - 1880) < 0.2:
            times[index] = time + 1.5 / 0.2
        if abs(time - 1500) < 0.2:
            times[index] = time + 0.5 / 0.2
    report = figures(tmp_path, raw_writer, "hys_change", record(vectors))

    assert report.figures["vh_after_mv"] == pytest.approx(25.1, abs=0.01)
    assert report.figures["vl_after_mv"] == pytest.approx(-24.1, abs=0.01)
    assert report.figures["shift_mv"] == pytest.approx(1.5, abs=0.01)
    assert report.figures["ok"] == 1


def test_change_no_window_after_the_writes_fails(tmp_path, raw_writer):
    wave = bump(change_case(), 1140, 2165, 0.0)
    report = figures(tmp_path, raw_writer, "hys_change", wave)

    assert report.figures["ok"] == 0
    assert "vh_after_mv" not in report.figures
    assert "shift_mv" not in report.figures


def test_change_pins_never_written_is_an_error(tmp_path, raw_writer):
    wave = change_case()
    wave["v(hys1)"] = np.zeros_like(wave["time"])
    with pytest.raises(PostError, match="HYS1 is not written"):
        figures(tmp_path, raw_writer, "hys_change", wave)


def test_change_pin_written_outside_its_phase_is_an_error(tmp_path, raw_writer):
    # HYS0 falls again during the second read
    vectors = breakpoints("hys_change_held.csv")
    times, values = vectors["hys0"]
    times[-1:] = [2000, 2000.01, 2165]
    values[-1:] = [HIGH, 0, 0]
    with pytest.raises(PostError, match="HYS0 moves at 2000"):
        figures(tmp_path, raw_writer, "hys_change", record(vectors))


def test_change_missing_phase_is_an_error(tmp_path, raw_writer):
    wave = change_case()
    wave["v(phase)"] = np.where(np.round(wave["v(phase)"]) == 5, 4, wave["v(phase)"])
    with pytest.raises(PostError, match="no phase 5"):
        figures(tmp_path, raw_writer, "hys_change", wave)


def test_change_truncated_record_fails(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "hys_change.raw", [("Transient Analysis", change_case())])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(ValueError):
        modes.hys_change(tmp_path)


def test_change_missing_vector_fails(tmp_path, raw_writer):
    wave = change_case()
    del wave["v(phase)"]
    with pytest.raises(PostError, match="phase"):
        figures(tmp_path, raw_writer, "hys_change", wave)


# a code taken during power-down

def after_pd_case():
    return record(breakpoints("hys_after_pd_code3.csv"))


def test_after_pd_code3(tmp_path, raw_writer):
    report = figures(tmp_path, raw_writer, "hys_after_pd", after_pd_case())

    assert report.figures["code"] == 3
    assert report.figures["release_peak_pct"] == pytest.approx(0, abs=1e-9)
    assert report.figures["vh_mv"] == pytest.approx(49.6, abs=0.01)
    assert report.figures["vl_mv"] == pytest.approx(-49.6, abs=0.01)
    assert report.figures["width_mv"] == pytest.approx(99.2, abs=0.02)
    assert report.notes == []


@pytest.mark.parametrize("pin, code", [("hys0", 2), ("hys1", 1)])
def test_after_pd_code_from_the_pins(tmp_path, raw_writer, pin, code):
    wave = after_pd_case()
    wave[f"v({pin})"] = np.zeros_like(wave["time"])
    report = figures(tmp_path, raw_writer, "hys_after_pd", wave)

    assert report.figures["code"] == code


def test_after_pd_out_rising_after_release_fails(tmp_path, raw_writer):
    wave = bump(after_pd_case(), 320, 330, 0.45)
    report = figures(tmp_path, raw_writer, "hys_after_pd", wave)

    assert report.figures["release_peak_pct"] == pytest.approx(25, rel=1e-6)
    assert report.figures["width_mv"] == 0
    assert "after the release" in report.notes[0]


def test_after_pd_out_low_before_pd_fails(tmp_path, raw_writer):
    wave = bump(after_pd_case(), 80, 101, 0.0)
    report = figures(tmp_path, raw_writer, "hys_after_pd", wave)

    assert report.figures["width_mv"] == 0
    assert report.notes == ["hys_after_pd: OUT was not high before PD"]


def test_after_pd_no_rise_in_the_read_fails(tmp_path, raw_writer):
    wave = bump(after_pd_case(), 400, 1160, 0.0)
    report = figures(tmp_path, raw_writer, "hys_after_pd", wave)

    assert report.figures["width_mv"] == 0
    assert "vh_mv" not in report.figures
    assert "0 rising and 0 falling" in report.notes[0]


def test_after_pd_pin_written_while_running_is_an_error(tmp_path, raw_writer):
    vectors = breakpoints("hys_after_pd_code3.csv")
    vectors["hys1"] = ([0, 50, 50.01, 1160], [0, 0, HIGH, HIGH])
    with pytest.raises(PostError, match="HYS1 moves outside power-down"):
        figures(tmp_path, raw_writer, "hys_after_pd", record(vectors))


def test_after_pd_never_released_is_an_error(tmp_path, raw_writer):
    vectors = breakpoints("hys_after_pd_code3.csv")
    vectors["pd"] = ([0, 100, 100.01, 1160], [0, 0, HIGH, HIGH])
    with pytest.raises(PostError, match="never released"):
        figures(tmp_path, raw_writer, "hys_after_pd", record(vectors))


def test_after_pd_truncated_record_fails(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "hys_after_pd.raw", [("Transient Analysis", after_pd_case())])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(ValueError):
        modes.hys_after_pd(tmp_path)
