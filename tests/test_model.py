import math
import os
from pathlib import Path

import pytest

from duffel_trip import model

CASES = Path(__file__).parent / "cases"
HYST_LOG = (CASES / "model_hyst.log").read_text()
DELAY_LOG = (CASES / "model_delay.log").read_text()
SUPPLY = model.Supply(270e-9, 210e-9, 0.15e-9)


# window and step response

def test_fold_of_k_2():
    assert model.fold(2) == pytest.approx(0.5328, abs=1e-4)
    assert model.static_width(40e-3) == pytest.approx(1.0657 * 40e-3, rel=1e-4)


def test_step_time_of_a_large_step_is_ln_2():
    # far beyond the folds ds/dt = 1 - s, from s = -1 to 0
    assert model.step_time(100) == pytest.approx(math.log(2), rel=1e-3)


def test_step_time_grows_as_the_overdrive_falls():
    times = [model.step_time(overdrive) for overdrive in (0.1, 0.3, 1, 3)]
    assert times == sorted(times, reverse=True)


# search, on a stand-in for the two model decks

def stand_in(window: model.Window) -> model.Reading:
    """Readings with a sweep lag that grows with tau, and a delay with a fixed part."""
    lag_mv = 1.2 * window.tau / 1e-6
    delay_us = window.tau * 1e6 * model.step_time(model.OVERDRIVE / window.v_s) + 0.05
    return model.Reading(model.static_width(window.v_s) * 1e3 + lag_mv, window.v_os * 1e3 - 0.001,
                         delay_us * 0.99, delay_us * 1.01)


@pytest.mark.parametrize("truth", [
    model.Window(41.7e-3, -0.03e-3, 0.81e-6),
    model.Window(26e-3, 1.5e-3, 1.4e-6),
    model.Window(55e-3, -2e-3, 0.4e-6),
])
def test_search_recovers_known_parameters(truth):
    target = stand_in(truth)
    fit = model.search(target, stand_in, model.first_guess(target))
    assert fit.runs <= model.RUNS
    assert fit.window.v_s == pytest.approx(truth.v_s, rel=3e-3)
    assert fit.window.v_os == pytest.approx(truth.v_os, abs=0.05e-3)
    assert fit.window.tau == pytest.approx(truth.tau, rel=1e-2)
    assert model.converged(fit.reading, target)


def test_first_guess_leaves_the_lag_to_the_search():
    truth = model.Window(41.7e-3, 0, 0.81e-6)
    assert model.first_guess(stand_in(truth)).v_s > truth.v_s * 1.01


def test_search_that_does_not_converge_fails():
    target = stand_in(model.Window(41.7e-3, 0, 0.81e-6))
    stuck = model.Reading(target.width_mv * 1.05, target.centre_mv, target.rise_us, target.fall_us)
    with pytest.raises(model.ModelError, match="does not converge"):
        model.search(target, lambda window: stuck, model.first_guess(target))


# reading the logs

def test_reads_the_hyst_and_delay_logs():
    hyst = model.read_log("hyst", HYST_LOG)
    delay = model.read_log("delay", DELAY_LOG)
    assert hyst["width_mv"] == pytest.approx(45.0881)
    assert hyst["centre_mv"] == pytest.approx(-0.03175)
    assert model.reading(hyst, delay).delay_us == pytest.approx(1.88285)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("width_mv = 4.508810000e+01", "width_mv = 4.5088x"),
    lambda text: text.replace("width_mv = 4.508810000e+01", "width_mv = nan"),
    lambda text: text.replace("width_mv = 4.508810000e+01", "width_mv ="),
    lambda text: text.split("vh_mv")[0],
    lambda text: "",
    lambda text: text.replace("width_mv = 4.508810000e+01", "width_mv = 0.000000000e+00"),
    lambda text: text + "Error: circuit not parsed.\n",
    lambda text: text.replace("Note:", "doAnalyses: TRAN:  Timestep too small\nNote:"),
])
def test_garbled_truncated_or_failed_hyst_log_fails(edit):
    with pytest.raises(model.ModelError):
        model.read_log("hyst", edit(HYST_LOG))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("rise_us = 1.882700000e+00", "rise_us = 1.000000000e+03"),
    lambda text: text.replace("fall_us = 1.883000000e+00", "fall_us = 1.88e+"),
    lambda text: text.split("fall_us")[0],
])
def test_garbled_truncated_or_unswitched_delay_log_fails(edit):
    with pytest.raises(model.ModelError):
        model.read_log("delay", edit(DELAY_LOG))


def test_failed_run_fails_even_with_its_figures():
    with pytest.raises(model.ModelError, match="exited 1"):
        model.read_log("hyst", HYST_LOG, returncode=1)


def test_negative_current_fails():
    with pytest.raises(model.ModelError, match="not a positive current"):
        model.read_log("pd", "ipd_na = -1.2e-02\n")


# decks

def test_deck_replaces_the_include_and_sets_parameters_last():
    bench = (model.BENCHES / "hyst.sp").read_text()
    text = model.deck_text(bench, [".include header.spice"], ".include model.spice", {"vth": 1.1})
    lines = text.splitlines()
    assert lines[0] == bench.splitlines()[0]
    assert lines[1] == ".include header.spice"
    assert model.MACRO_INCLUDE not in text
    assert lines.count(".include model.spice") == 1
    assert lines[-2:] == [".param vth=1.1", ".end"]
    assert lines.index(".param vth=1.1") > max(index for index, line in enumerate(lines[:-2])
                                               if line.startswith(".param"))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(model.MACRO_INCLUDE, "* no macro"),
    lambda text: text.replace(model.MACRO_INCLUDE, model.MACRO_INCLUDE + "\n" + model.MACRO_INCLUDE),
    lambda text: text.replace("\n.end", "\n"),
])
def test_deck_without_one_include_or_end_fails(edit):
    bench = (model.BENCHES / "hyst.sp").read_text()
    with pytest.raises(model.ModelError):
        model.deck_text(edit(bench), [], ".include model.spice", {})


# one real run of the model

def typical_header(pdk):
    """The kit's tt section with its includes made absolute, since .lib itself takes seconds to read."""
    combined = pdk / "sky130A" / "libs.tech" / "combined"
    text = (combined / "sky130.lib.spice").read_text()
    section = text.split("\n.lib tt\n")[1].split("\n.endl tt")[0]
    lines = [line.replace(".include ", f".include {combined}/") for line in section.splitlines()]
    return "\n".join(["* tt", *lines, ".temp 27", ".param vdd=1.8"]) + "\n"


def real_setup(folder, osdi=model.OSDI):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    header = folder / "header.spice"
    header.write_text(typical_header(pdk))
    setup = model.Setup(folder, header, header, pdk / model.STD_CELLS, 1.8, osdi, jobs=1)
    model.prepare(setup)
    return setup


def test_model_hyst_deck_reads_the_fitted_width(tmp_path):
    assert model.OSDI.is_file(), "make model first"
    window = model.Window(41.69e-3, -0.0315e-3, 0.812e-6)
    found = model.simulate(model.Job("hyst", 0.9, window, SUPPLY), real_setup(tmp_path))
    assert found["width_mv"] == pytest.approx(45.09, abs=0.1)
    assert found["centre_mv"] == pytest.approx(-0.032, abs=0.02)


def test_model_run_without_its_osdi_fails(tmp_path):
    window = model.Window(41.69e-3, 0, 0.812e-6)
    setup = real_setup(tmp_path, osdi=tmp_path / "missing.osdi")
    with pytest.raises(model.ModelError, match="Error opening osdi lib"):
        model.simulate(model.Job("pd", 0.9, window, SUPPLY), setup)
