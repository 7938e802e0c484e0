import numpy as np
import pytest

from duffel_trip import records

US = 1e-6
MS = 1e-3
V_H = 0.022
V_L = -0.022


# seeded noise

def test_noise_repeats_for_a_seed():
    first = records.unit_noise(1, 2000)
    assert np.array_equal(first, records.unit_noise(1, 2000))
    assert not np.allclose(first, records.unit_noise(2, 2000))


def test_noise_has_zero_mean_and_unit_rms():
    samples = records.unit_noise(1, 2000)
    assert samples.mean() == pytest.approx(0, abs=1e-12)
    assert np.sqrt(np.mean(samples ** 2)) == pytest.approx(1, abs=1e-12)


def test_noise_source_is_the_same_file_twice_and_reads_back():
    samples = records.unit_noise(1, 50)
    text = records.noise_source(samples, 10 * US, 1)
    assert text == records.noise_source(records.unit_noise(1, 50), 10 * US, 1)

    body = " ".join(line[1:] for line in text.splitlines() if line.startswith("+"))
    numbers = [float(value) for value in body.replace(")", "").split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.allclose(times, np.arange(50) * 10 * US)
    assert np.allclose(values, samples, atol=1e-6)


def test_noise_reaches_past_the_stop():
    count = records.noise_count(20.1 * MS, 10 * US)
    assert (count - 1) * 10 * US > 20.1 * MS


def test_too_little_noise_fails():
    with pytest.raises(records.RecordError):
        records.unit_noise(1, 1)


# chatter edges per crossing

def chatter_record(first_direction):
    """Ramp of INM +- 50 mV one way then back, with OUT edges placed by hand.

    The first crossing chatters (three edges) and the second is clean.
    """
    t = np.linspace(0, 20 * MS, 20001)
    ramp = first_direction * np.interp(t, [0, 10 * MS, 20 * MS], [-0.05, 0.05, -0.05])
    start_high = first_direction < 0
    out = np.full(len(t), 1.8 if start_high else 0.0)
    toggles = [4.5 * MS, 4.7 * MS, 4.9 * MS, 15.3 * MS]
    for when in toggles:
        out = np.where(t >= when, 1.8 - out, out)
    return t, ramp, out


@pytest.mark.parametrize("first_direction", [1, -1])
def test_edges_per_crossing_in_both_orders(first_direction):
    t, ramp, out = chatter_record(first_direction)
    crossings = records.crossing_edges(t, ramp, out, 0.9)
    assert [crossing.direction for crossing in crossings] == [first_direction, -first_direction]
    assert [len(crossing.edges.times) for crossing in crossings] == [3, 1]
    assert list(crossings[0].edges.senses) == [first_direction, -first_direction, first_direction]
    assert list(crossings[1].edges.senses) == [-first_direction]
    assert not crossings[0].clean and crossings[1].clean

    # ramp values at the first and last edge of the chattering crossing
    first_mv = np.interp(4.5 * MS, t, ramp) * 1e3
    last_mv = np.interp(4.9 * MS, t, ramp) * 1e3
    assert crossings[0].first_mv == pytest.approx(first_mv, abs=0.05)
    assert crossings[0].last_mv == pytest.approx(last_mv, abs=0.05)


def test_flats_belong_to_the_run_before():
    t = np.linspace(0, 4, 401)
    ramp = np.interp(t, [0, 0.5, 2, 2.2, 3.5, 4], [0, 0, 1, 1, 0, 0])
    segments = records.ramp_segments(t, ramp)
    assert [direction for direction, _, _ in segments] == [1, -1]
    assert segments[0][2] == pytest.approx(2.2, abs=0.011)
    assert segments[1][1:] == (segments[0][2], 4.0)


def test_a_ramp_that_never_moves_fails():
    with pytest.raises(records.RecordError):
        records.ramp_segments(np.arange(10.0), np.zeros(10))


# expected edges of the cycling record

def cycling_record(swap=False):
    """Two frames of 1 ms, enabled from 100 to 300 us, with a crossing in one of them.

    With `swap` the crossing is in the second frame and the first wakes above the window.
    """
    t = np.arange(0, 2 * MS + 0.5 * US, 0.5 * US)
    vdd = np.full(len(t), 1.8)
    enabled = ((t % MS) >= 100 * US) & ((t % MS) < 300 * US)
    pd = np.where(enabled, 0.0, 1.8)
    inm = np.full(len(t), 0.9)
    drive = np.full(len(t), -0.05)
    crossing = MS if swap else 0.0
    drive[(t >= crossing + 150 * US) & (t < crossing + 250 * US)] = 0.05
    if swap:
        drive[(t >= 50 * US) & (t < 500 * US)] = 0.05
    state = records.ideal_out(drive, pd < 0.9, V_H, V_L)
    out = np.where(state, 1.8, 0.0)
    out = np.interp(t - 1.5 * US, t, out)
    idd = -np.where(enabled, np.where(state, 210e-9, 270e-9), 0.15e-9)
    return {"time": t, "pd": pd, "inp": inm + drive, "inm": inm, "out": out, "vdd": vdd, "idd": idd}


@pytest.mark.parametrize("swap", [False, True])
def test_cycling_frames_in_both_orders(swap):
    wave = cycling_record(swap)
    cut = records.frames(wave, V_H, V_L)
    assert len(cut) == 2
    assert [frame.start for frame in cut] == pytest.approx([0, MS], abs=1 * US)
    crossing, quiet = (cut[1], cut[0]) if swap else (cut[0], cut[1])
    assert list(crossing.expected.senses) == [1, -1]
    assert list(crossing.found.senses) == [1, -1]
    assert crossing.ok
    assert np.all((crossing.lags > 1 * US) & (crossing.lags < 2 * US))
    if swap:
        # awake above the window: OUT rises at the release and falls at PD entry
        assert list(quiet.expected.senses) == [1, -1]
        assert quiet.expected.times == pytest.approx([100 * US, 300 * US], abs=1 * US)
    else:
        assert len(quiet.expected.times) == 0
    assert quiet.ok

    # 200 us enabled in each 1 ms, with OUT high for 100 us of one frame
    assert crossing.idd == pytest.approx((100 * 270 + 100 * 210 + 800 * 0.15) * 1e-12, rel=0.02)


def test_a_missing_edge_fails_its_frame():
    wave = cycling_record()
    wave["out"] = np.zeros(len(wave["time"]))
    cut = records.frames(wave, V_H, V_L)
    assert not cut[0].ok and cut[1].ok


def test_a_late_edge_fails_its_frame():
    wave = cycling_record()
    wave["out"] = np.interp(wave["time"] - 30 * US, wave["time"], wave["out"])
    assert not records.frames(wave, V_H, V_L)[0].ok


def test_ideal_out_holds_inside_the_window_and_drops_in_pd():
    drive = np.array([-0.05, 0.01, 0.05, 0.01, 0.01, 0.05, -0.05])
    enabled = np.array([True, True, True, True, False, True, True])
    assert list(records.ideal_out(drive, enabled, V_H, V_L)) == [False, False, True, True, False, True, False]


# PD and wake readings

def wake_record():
    t = np.arange(0, 300 * US + 0.05 * US, 0.1 * US)
    pd = np.where((t >= 100 * US) & (t < 200 * US), 0.0, 1.8)
    ready = np.where((t >= 104 * US) & (t < 200 * US), 1.8, 0.0)
    inm = np.full(len(t), 0.9)
    inp = np.where(t >= 150 * US, 0.945, 0.83)
    out = np.where((t >= 152 * US) & (t < 200.5 * US), 1.8, 0.0)
    idd = np.where(pd < 0.9, np.where(t < 120 * US, 400e-9, 265e-9), 0.2e-9)
    idd = np.where((t >= 200 * US) & (t < 205 * US), 5e-9, idd)
    return {"time": t, "pd": pd, "inp": inp, "inm": inm, "out": out, "ready": ready, "vdd": np.full(len(t), 1.8),
            "idd": -idd}


def test_pd_wake_timing_reads_known_times():
    timing = {name: value for name, (value, _, _) in records.pd_wake_timing(wake_record()).items()}
    assert timing["ready_us"] == pytest.approx(4, abs=0.1)
    assert timing["idd_settle_us"] == pytest.approx(20, abs=0.1)
    assert timing["detect_us"] == pytest.approx(2, abs=0.1)
    assert timing["pd_entry_ns"] == pytest.approx(500, abs=100)
    assert timing["pd_10na_us"] == pytest.approx(0, abs=0.1)
    assert timing["pd_1na_us"] == pytest.approx(5, abs=0.1)
    assert timing["idd_low_na"] == pytest.approx(265, rel=1e-3)
    assert timing["ipd_before_na"] == pytest.approx(0.2, rel=1e-3)
    assert timing["idd_high_na"] == pytest.approx(265, rel=1e-3)
    assert timing["ipd_end_na"] == pytest.approx(0.2, rel=1e-3)


def test_pd_wake_without_a_detection_fails():
    wave = wake_record()
    wave["out"] = np.zeros(len(wave["time"]))
    with pytest.raises(records.RecordError, match="OUT rise"):
        records.pd_wake_timing(wave)


def test_decimate_keeps_the_charge():
    t = np.linspace(0, 10 * US, 10001)
    current = np.where((t > 2 * US) & (t < 2.1 * US), 1e-6, 1e-9)
    points = records.decimate(t, 0, 10 * US, 10, {"v": t / US}, {"i": current})
    assert points["time"] == pytest.approx(np.arange(10) * US + 0.5 * US)
    assert points["v"] == pytest.approx(np.arange(10) + 0.5)
    assert points["i"][2] == pytest.approx(1e-9 + 0.1 * (1e-6 - 1e-9), rel=0.02)
    assert np.sum(points["i"]) * US == pytest.approx(np.trapezoid(current, t), rel=1e-3)


# decks, missing and truncated results

def test_deck_stop_reads_the_one_transient(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\nset num_threads=1\ntran 0.1u 20.1m 0 0.5u\n.endc\n.end\n")
    assert records.deck_stop(deck) == pytest.approx(20.1e-3)
    deck.write_text("title\n.control\ntran 0.1u 1m\ntran 0.1u 2m\n.endc\n.end\n")
    with pytest.raises(records.RecordError):
        records.deck_stop(deck)


@pytest.mark.parametrize("text, value", [("10m", 1e-2), ("300u", 3e-4), ("1meg", 1e6), ("2.5e-6", 2.5e-6),
                                         ("41.69mV", 41.69e-3)])
def test_spice_numbers(text, value):
    assert records.spice_number(text) == pytest.approx(value)


def test_the_committed_decks_have_one_transient():
    assert records.deck_stop(records.ROOT / "benches" / "records_cycling.sp") == pytest.approx(10e-3)
    assert records.deck_stop(records.ROOT / "benches" / "records_chatter.sp") == pytest.approx(20.1e-3)
    assert records.deck_stop(records.ROOT / "benches" / "pd_wake.sp") == pytest.approx(300e-6)


def test_the_wrapper_gives_the_window():
    v_s, v_os, tau = records.wrapper_window(records.ROOT / records.WRAPPER)
    v_h, v_l = records.thresholds(v_s, v_os)
    assert 0.015 < v_h < 0.03 and -0.03 < v_l < -0.015
    assert v_h - v_l == pytest.approx(1.0657 * v_s, rel=1e-3)
    assert 0.1e-6 < tau < 10e-6


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.load(tmp_path, "records_cycling.raw", ("time", "out"), 1e-3)


def test_truncated_record_fails(tmp_path, raw_writer):
    t = np.linspace(0, 0.6e-3, 601)
    raw_writer(tmp_path / "short.raw", [("Transient Analysis", {"time": t, "v(out)": np.zeros_like(t)})])
    with pytest.raises(records.RecordError, match="short of"):
        records.load(tmp_path, "short.raw", ("time", "out"), 1e-3)
    assert len(records.load(tmp_path, "short.raw", ("time", "out"), 0.6e-3)["time"]) == 601


def test_cut_raw_file_fails(tmp_path, raw_writer):
    t = np.linspace(0, 1e-3, 1001)
    path = raw_writer(tmp_path / "whole.raw", [("Transient Analysis", {"time": t, "v(out)": np.zeros_like(t)})])
    data = path.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) - 100])
    with pytest.raises(records.RecordError):
        records.load(tmp_path, "cut.raw", ("time", "out"), 1e-3)


def fake_signoff(tmp_path, body):
    script = tmp_path / "fake_signoff"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


def test_a_failed_run_keeps_its_record_and_fails(tmp_path):
    signoff = fake_signoff(tmp_path, "echo 'pd_wake tt: ngspice error'; exit 1")
    plots = tmp_path / "plots"
    plots.mkdir()
    (plots / "pd_wake_waveform.png").write_bytes(b"stale")
    status = records.main(["pd_wake", "--runs", str(tmp_path / "runs"), "--csv", str(tmp_path / "csv"),
                           "--plots", str(plots), "--signoff", signoff])
    assert status == 1
    for name in ("pd_wake_waveform.csv", "pd_wake_timing.csv"):
        lines = (tmp_path / "csv" / name).read_text().splitlines()
        assert lines[0].startswith(f"# python -m duffel_trip.records pd_wake, from {signoff} sim "
                                   "records/duffel_trip_records.toml pd_wake --corner tt")
        assert lines[1].startswith("# failed: ") and "exited 1" in lines[1]
    assert not (plots / "pd_wake_waveform.png").exists()


def test_a_run_that_writes_nothing_fails(tmp_path):
    signoff = fake_signoff(tmp_path, "exit 0")
    status = records.main(["cycling", "--runs", str(tmp_path / "runs"), "--csv", str(tmp_path / "csv"),
                           "--plots", str(tmp_path / "plots"), "--signoff", signoff])
    assert status == 1
    assert "# failed: " in (tmp_path / "csv" / "pd_cycling.csv").read_text()


def test_an_unknown_record_is_refused():
    with pytest.raises(SystemExit):
        records.main(["nothing"])


# which view a record ran on

def view_folder(tmp_path, cells, deck=".include spice/duffel_trip.spice\n"):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(deck)
    return tmp_path


def test_a_record_on_both_extracted_leaves_passes(tmp_path):
    cells = "* dt_bias, extracted by Magic\n.subckt dt_bias\n.ends\n* dt_core, extracted by Magic\n.subckt dt_core\n.ends\n"
    records.check_view(view_folder(tmp_path, cells), extracted=True)


@pytest.mark.parametrize("schematic", ["dt_bias", "dt_core"])
def test_a_leaf_from_its_schematic_fails(tmp_path, schematic):
    lines = [f"* {leaf}, extracted by Magic" if leaf != schematic else f"* {leaf}" for leaf in ("dt_bias", "dt_core")]
    with pytest.raises(records.RecordError, match=schematic):
        records.check_view(view_folder(tmp_path, "\n".join(lines) + "\n"), extracted=True)


def test_a_model_record_with_transistors_fails(tmp_path):
    deck = ".include spice/duffel_trip_model.spice\nncomparator a b c d e f g duffel_trip_va\n"
    with pytest.raises(records.RecordError):
        records.check_view(view_folder(tmp_path, ".subckt dt_core VDD\n.ends\n", deck), extracted=False)
