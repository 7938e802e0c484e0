import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from duffel_trip import post

PYTHON_DIR = Path(__file__).resolve().parents[1] / "python"
STEP = 50e-9
US = 1e-6


def figures_of(lines):
    figures = {}
    for line in lines:
        if line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures


# bias start-up records

def bias_record(release, vr_done, ibias_done, leg_off, length=100 * US, pd_at=None, out_bump=0.0):
    """One biasstart record. The loop starts at `release` and each signal comes to rest at its own time."""
    t = np.arange(round(length / STEP) + 1) * STEP
    if pd_at is None:
        vdd = np.interp(t, [0, 5 * US, 15 * US, length], [0, 0, 1.8, 1.8])
        pd = np.zeros_like(t)
    else:
        vdd = np.full_like(t, 1.8)
        pd = np.interp(t, [0, pd_at, pd_at + 10e-9, length], [1.8, 1.8, 0, 0])

    vr = 0.4 * np.clip((t - release) / (vr_done - release), 0, 1)
    ibias = 25e-9 * np.clip((t - release) / (ibias_done - release), 0, 1)
    ileg = np.where((t >= release) & (t < leg_off), 80e-9, 0.0)
    out = out_bump * np.exp(-(((t - 8 * US) / US) ** 2))
    return {
        "time": t, "v(vdd)": vdd, "v(pd)": pd, "v(vr)": vr, "vref": np.full_like(t, 0.4),
        "i(ibias)": ibias, "i(ileg)": ileg, "v(out)": out,
    }


def band_entry(release, done):
    return release + (1 - post.BAND) * (done - release)


# time zero: VDD past 1 % of 1.8 V, and PD through 0.9 V
RAMP_START_US = 5.1
RELEASE_US = 10.025


def write_biasstart(folder, raw_writer, ramp, pd, binary=True):
    raw_writer(folder / "biasstart_ramp.raw", [("Transient Analysis", ramp)], binary=binary)
    raw_writer(folder / "biasstart_pd.raw", [("Transient Analysis", pd)], binary=binary)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_biasstart_ramp_slower_than_pd(tmp_path, raw_writer, binary):
    ramp = bias_record(5 * US, 12 * US, 14 * US, 30.02 * US, out_bump=0.1)
    pd = bias_record(10 * US, 13 * US, 15 * US, 18.02 * US, pd_at=10 * US)
    write_biasstart(tmp_path, raw_writer, ramp, pd, binary)
    report = post.biasstart(tmp_path)

    assert report.figures["ramp_us"] == pytest.approx(30.05 - RAMP_START_US, abs=0.06)
    assert report.figures["pd_us"] == pytest.approx(18.05 - RELEASE_US, abs=0.06)
    assert report.figures["settle_us"] == report.figures["ramp_us"]
    assert report.figures["out_peak_pct"] == pytest.approx(0.1 / 1.8 * 100, rel=1e-6)
    assert report.notes == []


def test_biasstart_pd_slower_than_ramp(tmp_path, raw_writer):
    ramp = bias_record(5 * US, 9 * US, 10 * US, 11.02 * US)
    pd = bias_record(10 * US, 12 * US, 14 * US, 45.02 * US, pd_at=10 * US)
    write_biasstart(tmp_path, raw_writer, ramp, pd)
    report = post.biasstart(tmp_path)

    assert report.figures["ramp_us"] == pytest.approx(11.05 - RAMP_START_US, abs=0.06)
    assert report.figures["pd_us"] == pytest.approx(45.05 - RELEASE_US, abs=0.06)
    assert report.figures["settle_us"] == report.figures["pd_us"]
    assert report.figures["out_peak_pct"] == 0


@pytest.mark.parametrize("last", ["vr", "ibias", "leg"])
def test_biasstart_waits_for_the_last_signal(tmp_path, raw_writer, last):
    times = {"vr": 12 * US, "ibias": 13 * US, "leg": 14.02 * US}
    times[last] = 40 * US
    ramp = bias_record(5 * US, 8 * US, 9 * US, 10.02 * US)
    pd = bias_record(10 * US, times["vr"], times["ibias"], times["leg"], pd_at=10 * US)
    write_biasstart(tmp_path, raw_writer, ramp, pd)
    report = post.biasstart(tmp_path)

    entry = 40.0 if last == "leg" else band_entry(10, 40)
    assert report.figures["pd_us"] == pytest.approx(entry - RELEASE_US, abs=0.06)
    assert report.figures["settle_us"] == report.figures["pd_us"]


def test_biasstart_leg_stuck_on_is_not_settled(tmp_path, raw_writer):
    # V(VR) and IBIAS look settled while the start-up leg never turns off
    ramp = bias_record(5 * US, 8 * US, 9 * US, np.inf)
    pd = bias_record(10 * US, 12 * US, 14 * US, 16.02 * US, pd_at=10 * US)
    write_biasstart(tmp_path, raw_writer, ramp, pd)
    report = post.biasstart(tmp_path)

    assert report.figures["ramp_us"] == pytest.approx(100 - RAMP_START_US, abs=0.06)
    assert report.figures["settle_us"] == report.figures["ramp_us"]
    assert report.notes == ["biasstart: not settled in the ramp record"]
    assert "# biasstart: not settled in the ramp record" in report.lines()


def test_biasstart_pd_not_settled_names_its_record(tmp_path, raw_writer):
    ramp = bias_record(5 * US, 8 * US, 9 * US, 10.02 * US)
    pd = bias_record(10 * US, 12 * US, 14 * US, 16.02 * US, pd_at=10 * US)
    pd["v(vr)"][-1] = 0.3
    write_biasstart(tmp_path, raw_writer, ramp, pd)
    report = post.biasstart(tmp_path)

    assert report.figures["pd_us"] == pytest.approx(100 - RELEASE_US, abs=0.06)
    assert report.notes == ["biasstart: not settled in the pd record"]


# function records

PERIOD = 200e-6
VH = 0.030
VL = -0.020
EDGE_SAMPLES = 20


def func_record(out_of=None, ramp_supply=False, rise_at=VH, fall_at=VL):
    """INP swept from INM - 0.1 V to INM + 0.1 V and back twice, OUT from an ideal comparator.

    OUT edges are 2 us ramps, so OUT crosses VDD/2 1 us after the flip, when
    INP has moved a further 2 mV.
    """
    t = np.arange(4001) * 0.1 * US
    phase = (t / PERIOD) % 1
    drive = -0.1 + 0.2 * (1 - np.abs(2 * phase - 1))
    state, out = False, np.empty_like(t)
    for index, value in enumerate(drive):
        state = (value >= rise_at) if not state else (value > fall_at)
        out[index] = 1.8 if state else 0.0
    if out_of is not None:
        out = out_of(t, out)
    padded = np.concatenate([np.full(EDGE_SAMPLES - 1, out[0]), out])
    out = np.convolve(padded, np.ones(EDGE_SAMPLES) / EDGE_SAMPLES, mode="valid")
    vdd = np.minimum(1.8, 1.8 * t / (10 * US)) if ramp_supply else np.full_like(t, 1.8)
    return {"time": t, "v(inp)": 0.9 + drive, "v(inm)": np.full_like(t, 0.9), "v(out)": out, "v(vdd)": vdd}


def run_func(folder, raw_writer, record, binary=True):
    raw_writer(folder / "func.raw", [("Transient Analysis", record)], binary=binary)
    return post.func(folder)


@pytest.mark.parametrize("ramp_supply", [False, True])
def test_func_correct_comparator(tmp_path, raw_writer, ramp_supply):
    report = run_func(tmp_path, raw_writer, func_record(ramp_supply=ramp_supply))
    assert report.figures["ok"] == 1
    assert report.figures["edges"] == 4
    assert report.figures["vh_mv"] == pytest.approx(32, abs=0.3)
    assert report.figures["vl_mv"] == pytest.approx(-22, abs=0.3)
    assert report.notes == []
    assert report.lines()[:2] == ["ok = 1", "edges = 4"]


def test_func_inverting_output_fails(tmp_path, raw_writer):
    report = run_func(tmp_path, raw_writer, func_record(lambda t, out: 1.8 - out))
    assert report.figures["ok"] == 0
    assert report.figures["edges"] == 4
    assert report.figures["vh_mv"] == pytest.approx(-22, abs=0.3)
    assert report.figures["vl_mv"] == pytest.approx(32, abs=0.3)
    assert "func: OUT edges do not alternate from a rising one" in report.notes
    assert "func: OUT is not low when the supply is up" in report.notes
    assert "func: OUT is not low at the end" in report.notes


def test_func_missing_edge_fails(tmp_path, raw_writer):
    report = run_func(tmp_path, raw_writer, func_record(lambda t, out: np.where(t > PERIOD, 0.0, out)))
    assert report.figures["ok"] == 0
    assert report.figures["edges"] == 2
    assert report.figures["vh_mv"] == pytest.approx(32, abs=0.3)
    assert "func: 1 rising OUT edges for 2 INP rises" in report.notes
    assert "func: 1 falling OUT edges for 2 INP falls" in report.notes


def test_func_glitch_fails(tmp_path, raw_writer):
    # OUT pulses high for 3 us while INP is 40 mV below INM
    def glitch(t, out):
        return np.where((t >= 170 * US) & (t < 173 * US), 1.8, out)

    report = run_func(tmp_path, raw_writer, func_record(glitch), binary=False)
    assert report.figures["ok"] == 0
    assert report.figures["edges"] == 6
    assert "func: 3 rising OUT edges for 2 INP rises" in report.notes
    assert any("OUT rises at 170" in note for note in report.notes)


def test_func_edge_in_wrong_phase_fails(tmp_path, raw_writer):
    # 38 us late: counts and order are right, but OUT rises while INP already falls back
    def late(t, out):
        shift = round(38 * US / (0.1 * US))
        return np.concatenate([np.zeros(shift), out[:-shift]])

    report = run_func(tmp_path, raw_writer, func_record(late))
    assert report.figures["ok"] == 0
    assert report.figures["edges"] == 4
    assert any("not while INP rises above INM" in note for note in report.notes)


def test_func_fall_above_inm_fails(tmp_path, raw_writer):
    # OUT falls at INP = INM + 10 mV, before INP has crossed back
    report = run_func(tmp_path, raw_writer, func_record(fall_at=0.010))
    assert report.figures["ok"] == 0
    assert report.figures["edges"] == 4
    assert report.figures["vl_mv"] == pytest.approx(8, abs=0.3)
    assert any("not while INP falls below INM" in note for note in report.notes)


def test_func_ramp_kick_on_inp_is_not_a_crossing(tmp_path, raw_writer):
    # the supply ramp lifts INP 10 mV above INM for 1 us; OUT rightly stays low
    record = func_record(ramp_supply=True)
    kick = (record["time"] >= 5 * US) & (record["time"] < 6 * US)
    record["v(inp)"] = np.where(kick, 0.91, record["v(inp)"])
    report = run_func(tmp_path, raw_writer, record)
    assert report.figures["ok"] == 1
    assert report.figures["edges"] == 4


def test_func_out_edge_during_ramp_fails(tmp_path, raw_writer):
    # OUT pulses high during the supply ramp, with INP below INM
    record = func_record(lambda t, out: np.where((t >= 3 * US) & (t < 6 * US), 1.8, out), ramp_supply=True)
    report = run_func(tmp_path, raw_writer, record)
    assert report.figures["ok"] == 0
    assert report.figures["edges"] == 6


def test_func_without_stimulus_is_an_error(tmp_path, raw_writer):
    record = func_record()
    record["v(inp)"] = np.full_like(record["time"], 0.8)
    raw_writer(tmp_path / "func.raw", [("Transient Analysis", record)])
    with pytest.raises(ValueError, match="INP does not cross INM"):
        post.func(tmp_path)


# command line

def test_main_prints_figures(tmp_path, raw_writer, monkeypatch, capsys):
    raw_writer(tmp_path / "func.raw", [("Transient Analysis", func_record())])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["func"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = figures_of(lines)
    assert figures["ok"] == 1
    assert set(figures) == {"ok", "edges", "vh_mv", "vl_mv"}


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_vector"])
def test_main_fails_on_bad_input(tmp_path, raw_writer, monkeypatch, capsys, damage):
    ramp = bias_record(5 * US, 8 * US, 9 * US, 10.02 * US)
    pd = bias_record(10 * US, 12 * US, 14 * US, 16.02 * US, pd_at=10 * US)
    if damage == "no_vector":
        del pd["i(ileg)"]
    write_biasstart(tmp_path, raw_writer, ramp, pd)
    if damage == "missing":
        (tmp_path / "biasstart_pd.raw").unlink()
    if damage == "garbled":
        path = tmp_path / "biasstart_pd.raw"
        path.write_bytes(path.read_bytes()[:-100])

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["biasstart"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "biasstart_pd.raw" in captured.err


def test_main_needs_signoff_dir_and_a_known_bench(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["func"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert post.main(["hyst"]) == 2
    assert post.main([]) == 2


def test_module_runs_as_a_command(tmp_path, raw_writer):
    raw_writer(tmp_path / "func.raw", [("Transient Analysis", func_record())])
    environment = dict(os.environ, PYTHONPATH=str(PYTHON_DIR), SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "duffel_trip.post"]

    run = subprocess.run(command + ["func"], env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout.splitlines())["edges"] == 4

    run = subprocess.run(command + ["biasstart"], env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "biasstart_ramp.raw" in run.stderr
