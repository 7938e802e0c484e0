import math
import subprocess

import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from duffel_trip import model
from test_model import SUPPLY, real_setup

FIGURES = ("vh_mv", "vl_mv", "rise_us", "fall_us", "rise_overshoot_mv", "fall_overshoot_mv",
           "rise_slope_mv_us", "fall_slope_mv_us")


def run_deck(folder, window, rate):
    setup = real_setup(folder)
    prologue = [f".include {setup.header}", f".include {setup.std_cells}",
                ".control", f"pre_osdi {setup.osdi}", ".endc"]
    params = {"vdd": 1.8, "vth": 0.9, "rate": rate, **model.parameters(window, SUPPLY)}
    text = model.deck_text((model.BENCHES / "ramp_delay.sp").read_text(), prologue,
                           f".include {model.WRAPPER}", params)
    deck = folder / "ramp_delay.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    return result.returncode, result.stdout + result.stderr


def model_delay(window, rate_mv_us, start, threshold, sense):
    """Time in us from V_d passing `threshold` to s = 0, for V_d ramped from `start` with `sense` +1 or -1."""
    slope = sense * rate_mv_us * 1e3
    lower = math.sqrt(1 - 1 / model.K)

    def drive(t):
        return (start + slope * t - window.v_os) / window.v_s

    state = brentq(lambda s: math.tanh(model.K * s + drive(0)) - s, *sorted((-sense, -sense * lower)))

    def crossing(_, s):
        return s[0]

    crossing.terminal = True
    crossing.direction = sense
    solution = solve_ivp(lambda t, s: [(math.tanh(model.K * s[0] + drive(t)) - s[0]) / window.tau],
                         (0, 2e-3), [state], events=crossing, rtol=1e-9, atol=1e-12, max_step=0.1e-6)
    return (solution.t_events[0][0] - (threshold - start) / slope) * 1e6


@pytest.mark.parametrize("rate", [0.25, 5])
def test_delay_on_the_model_matches_its_equation(tmp_path, rate):
    assert model.OSDI.is_file(), "make model first"
    window = model.Window(43.04e-3, 1.5e-3, 0.82e-6)
    status, log = run_deck(tmp_path, window, rate)
    assert status == 0, log[-2000:]
    found = model.figures(log, FIGURES)

    # static thresholds, each a fraction of a mV past its fold at 0.01 mV/us
    fold_mv = model.fold() * window.v_s * 1e3
    offset_mv = window.v_os * 1e3
    assert found["vh_mv"] - (offset_mv + fold_mv) == pytest.approx(0.3, abs=0.2)
    assert (offset_mv - fold_mv) - found["vl_mv"] == pytest.approx(0.3, abs=0.2)

    # the deck's own ramps: 5 mV and 30 us of ramp beyond the window
    past = 5e-3 + rate * 1e3 * 30e-6
    vh, vl = found["vh_mv"] * 1e-3, found["vl_mv"] * 1e-3
    rise = model_delay(window, rate, vl - past, vh, 1)
    fall = model_delay(window, rate, vh + past, vl, -1)
    assert found["rise_us"] == pytest.approx(rise, rel=0.01)
    assert found["fall_us"] == pytest.approx(fall, rel=0.01)
    assert found["rise_slope_mv_us"] == pytest.approx(rate, rel=0.005)
    assert found["fall_slope_mv_us"] == pytest.approx(rate, rel=0.005)
    assert found["rise_overshoot_mv"] == pytest.approx(rate * rise, rel=0.015)
    assert found["fall_overshoot_mv"] == pytest.approx(rate * fall, rel=0.015)


def test_window_out_of_reach_fails(tmp_path):
    window = model.Window(43.04e-3, 0.2, 0.82e-6)
    status, log = run_deck(tmp_path, window, 1)
    assert status != 0
    assert "OUT did not switch during the threshold sweep" in log
    assert "rise_us =" not in log
