import csv
import math
import subprocess
from pathlib import Path

import pytest

from duffel_trip import characterise

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/duffel_trip.toml"

DELAY = (f"signoff sim {CONFIG} delay --corner tt,ss_cold --at vth=0.9 "
         "--at overdrive=0.005,0.02 --samples 0 -j 2 --out build/characterise/delay_overdrive")

DELAY_LOG = """\
delay tt overdrive=0.005 vth=0.9: swept_rise=0.001282, upper=0.022509, rise_us=3.5356, fall_us=3.431
delay tt overdrive=0.02 vth=0.9: swept_rise=0.001282, upper=0.022509, rise_us=1.8356, fall_us=1.931
delay ss_cold overdrive=0.005 vth=0.9: ngspice: Error: RHS "vecmax(v(out))" invalid; see build/run.log
row delay_rise, met on the schematic: 3.5356 us (at most 5) at tt overdrive=0.005 vth=0.9
Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, dt_bias; runs in build/characterise/delay_overdrive/spec
"""


def points_by_place(sweep, text):
    return {(point.corner, point.conditions): point for point in characterise.sweep_points(sweep, text)}


def test_command_gives_every_point():
    sweep = characterise.parse_command(DELAY)
    assert sweep.bench == "delay"
    assert sweep.corners == ["tt", "ss_cold"]
    assert sweep.at == {"vth": [0.9], "overdrive": [0.005, 0.02]}
    assert sweep.samples == 0
    assert sweep.points() == [
        ("tt", (("overdrive", 0.005), ("vth", 0.9))),
        ("tt", (("overdrive", 0.02), ("vth", 0.9))),
        ("ss_cold", (("overdrive", 0.005), ("vth", 0.9))),
        ("ss_cold", (("overdrive", 0.02), ("vth", 0.9))),
    ]


@pytest.mark.parametrize("command", [
    "make characterise",
    f"signoff sim {CONFIG} loop --corner tt",
    f"signoff sim {CONFIG} hyst --at vth=0.9",
    f"signoff sim {CONFIG} hyst --corner tt --samples 30",
    f"signoff sim {CONFIG} hyst --corner tt --verbose 1",
])
def test_command_refused(command):
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_command(command)


def test_printed_figures_are_read():
    points = points_by_place(characterise.parse_command(DELAY), DELAY_LOG)
    point = points[("tt", (("overdrive", 0.005), ("vth", 0.9)))]
    assert not point.failed
    assert point.figures == {"rise_us": 3.5356, "fall_us": 3.431}
    assert points[("tt", (("overdrive", 0.02), ("vth", 0.9)))].figures["fall_us"] == 1.931


def test_failed_run_is_kept_with_its_message():
    point = points_by_place(characterise.parse_command(DELAY), DELAY_LOG)[
        ("ss_cold", (("overdrive", 0.005), ("vth", 0.9)))]
    assert point.failed
    assert point.failure.startswith("ngspice: Error")
    assert point.figures == {}


def test_point_without_a_line_fails():
    point = points_by_place(characterise.parse_command(DELAY), DELAY_LOG)[
        ("ss_cold", (("overdrive", 0.02), ("vth", 0.9)))]
    assert point.failed
    assert point.failure == "no result printed"


def test_missing_log_fails_every_point():
    points = characterise.sweep_points(characterise.parse_command(DELAY), None)
    assert len(points) == 4
    assert all(point.failure == "no log" for point in points)


def test_missing_figure_fails():
    log = "delay tt overdrive=0.005 vth=0.9: swept_rise=0.001282, rise_us=3.5356\n"
    point = points_by_place(characterise.parse_command(DELAY), log)[
        ("tt", (("overdrive", 0.005), ("vth", 0.9)))]
    assert point.failed
    assert point.failure == "fall_us not printed"
    assert point.figures == {"rise_us": 3.5356}


def test_value_of_a_switch_that_never_came_fails():
    log = "delay tt overdrive=0.005 vth=0.9: rise_us=1000, fall_us=2.1\n"
    point = points_by_place(characterise.parse_command(DELAY), log)[
        ("tt", (("overdrive", 0.005), ("vth", 0.9)))]
    assert point.failed
    assert point.failure == "rise_us not measured"


def test_figure_printed_twice_fails():
    log = "delay tt overdrive=0.005 vth=0.9: rise_us=1.2..1.5, fall_us=2.1\n"
    point = points_by_place(characterise.parse_command(DELAY), log)[
        ("tt", (("overdrive", 0.005), ("vth", 0.9)))]
    assert point.failed
    assert "several values" in point.failure


def test_mismatch_summary_and_other_benches_are_skipped():
    sweep = characterise.parse_command(f"signoff sim {CONFIG} hyst --corner tt --at vth=0.9")
    log = ("hyst tt mismatch: width_mv=38.959..51.909(sigma 3.2), centre_mv=-4.29..5.91(sigma 2.58)\n"
           "delay tt vth=0.9: rise_us=1.8, fall_us=1.9\n")
    assert characterise.parse_log(log, sweep) == {}


def test_figures_line_with_spread():
    pairs = characterise.parse_figures("width_mv=38.959..51.909(sigma 3.2), centre_mv=-4.29..5.91(sigma 2.58)")
    assert pairs == {"width_mv": "38.959..51.909(sigma 3.2)", "centre_mv": "-4.29..5.91(sigma 2.58)"}
    assert characterise.parse_figures("ngspice: Error: x=1 failed") is None


def write_sample(folder, centre, width):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        "static_rise         =  5.237429e-04\n"
        f"vh_mv = {centre + width / 2}\nvl_mv = {centre - width / 2}\n"
        f"width_mv = {width}\ncentre_mv = {centre}\nwidth_swept_mv = {width + 0.9}\n"
        "Note: Simulation executed from .control section\n")


def test_samples_are_read_from_their_run_logs(tmp_path):
    sweep = characterise.parse_command(f"signoff sim {CONFIG} hyst --corner tt --samples 3 --out runs")
    runs = tmp_path / "runs" / "spec" / "hyst"
    write_sample(runs / "tt_sample_1", 1.5, 44.0)
    write_sample(runs / "tt_sample_3", 1000.0, 0.0)
    points = characterise.sample_points(sweep, tmp_path)
    assert [point.conditions for point in points] == [(("sample", 1),), (("sample", 2),), (("sample", 3),)]
    assert not points[0].failed
    assert points[0].figures["width_mv"] == 44.0
    assert points[1].failure == "no run log"
    assert points[2].failure == "centre_mv not measured"


def test_ideality_recovers_n():
    temperatures = [0, 27, 70]
    widths = [characterise.ideal_width_mv(temperature, 1.31) for temperature in temperatures]
    assert characterise.ideality(temperatures, widths) == pytest.approx(1.31)
    assert characterise.ideal_width_mv(27, 1.0) == pytest.approx(35.86, abs=0.01)


def test_table_names_its_command_and_keeps_failed_rows():
    sweep = characterise.parse_command(DELAY)
    points = characterise.sweep_points(sweep, DELAY_LOG)
    text = characterise.table(sweep, points, DELAY, "dt_bias schematic, extracted dt_core", "1")
    lines = text.splitlines()
    assert lines[0] == f"# {DELAY}"
    assert lines[1] == "# dt_bias schematic, extracted dt_core; signoff sim exit status 1; written by make characterise"
    assert lines[2] == "corner,overdrive,vth,rise_us,fall_us,status,note"
    assert lines[3] == "tt,0.005,0.9,3.5356,3.431,ok,"
    assert lines[5].startswith('ss_cold,0.005,0.9,,,failed,"ngspice: Error: RHS ""vecmax')
    assert lines[6] == "ss_cold,0.02,0.9,,,failed,no result printed"


def test_temperature_table_carries_the_ideal_width():
    command = f"signoff sim {CONFIG} hyst --corner tt --at vth=0.9 --at temp=0,70 --samples 0"
    widths = {0: characterise.ideal_width_mv(0, 1.3), 70: characterise.ideal_width_mv(70, 1.3)}
    log = "".join(f"hyst tt temp={temp:.1f} vth=0.9: vh_mv={w / 2}, vl_mv={-w / 2}, width_mv={w}, "
                  f"centre_mv=0.1, width_swept_mv={w + 1}\n" for temp, w in widths.items())
    sweep = characterise.parse_command(command)
    text = characterise.table(sweep, characterise.sweep_points(sweep, log), command, "cells", "0")
    assert "n = 1.3," in text.splitlines()[2]
    assert text.splitlines()[3].endswith("ideal_width_mv,status,note")


def test_temperature_table_fits_each_code():
    command = f"signoff sim {CONFIG} hyst --corner tt --at vth=0.9 --at temp=0,70 --at hys=0,3 --samples 0"
    n_by_code = {0: 1.3, 3: 1.4}
    log = ""
    for code, n in n_by_code.items():
        for temp in (0, 70):
            w = characterise.ideal_width_mv(temp, n, code)
            log += (f"hyst tt hys={code:.1f} temp={temp:.1f} vth=0.9: vh_mv={w / 2}, vl_mv={-w / 2}, width_mv={w}, "
                    f"centre_mv=0.1, width_swept_mv={w + 1}\n")
    sweep = characterise.parse_command(command)
    text = characterise.table(sweep, characterise.sweep_points(sweep, log), command, "cells", "0")
    lines = text.splitlines()
    assert "code 0 (r_h 2) n = 1.3, code 3 (r_h 4) n = 1.4" in lines[2]
    assert lines[3] == "corner,hys,temp,vth,vh_mv,vl_mv,width_mv,centre_mv,width_swept_mv,ideal_width_mv,status,note"
    assert characterise.ideal_width_mv(27, 1.0, 3) == pytest.approx(2 * characterise.ideal_width_mv(27, 1.0, 0))


def test_netlist_words():
    log = "Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, dt_bias; runs in build/x/spec\n"
    assert characterise.netlist_words(log, ["dt_bias", "dt_core"]) == "dt_bias schematic, extracted dt_core"
    assert characterise.netlist_words(None, ["dt_core"]) == "no log"


def test_sigma_table(tmp_path):
    path = tmp_path / "offset_4.csv"
    path.write_text("# signoff sim ...\n# cells\n"
                    "corner,sample,vh_mv,vl_mv,width_mv,centre_mv,width_swept_mv,status,note\n"
                    "tt,1,23,-21,44,1,45,ok,\n"
                    "tt,2,21,-23,44,-1,45,ok,\n"
                    "tt,3,24,-22,46,1,47,ok,\n"
                    "tt,4,,,0,1000,,failed,centre_mv not measured\n")
    lines = characterise.sigma_table([path], "command").splitlines()
    assert lines[0] == "# command"
    cells = lines[3].split(",")
    assert cells[:3] == ["offset_4.csv", "4", "1"]
    assert float(cells[4]) == pytest.approx(math.sqrt(4 / 3))
    assert float(cells[7]) == 44
    assert float(cells[8]) == pytest.approx(50)


def test_sigma_table_refuses_an_empty_run(tmp_path):
    path = tmp_path / "offset_1.csv"
    path.write_text("# c\n# n\ncorner,sample,width_mv,centre_mv,status,note\ntt,1,,,failed,no run log\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.sigma_table([path], "command")


# oscillator sweeps

CF = "signoff/duffel_trip_cf.toml"
OSC = f"signoff sim {CF} osc --corner tt,ss_cold --at cs=5,100 --samples 0 -j 2 --out build/characterise/cf_period"
OSC_LOG = """\
osc tt cs=5.0: periods=9, first_edge_us=20.113, period_us=35.527, duty_pct=50.412, idd_na=314.2, \
swing_mv=59.9, rate_up_mv_us=1.7, rate_down_mv_us=1.72
osc tt cs=100.0: periods=5, first_edge_us=117.4, period_us=402.81, duty_pct=49.93, idd_na=315.3, \
swing_mv=47.9, rate_up_mv_us=0.085, rate_down_mv_us=0.086
osc ss_cold cs=5.0: periods=0, first_edge_us=24.8, idd_na=0
Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, dt_osc; runs in build/characterise/cf_period/spec
"""
RAMP = (f"signoff sim {CF} ramp_delay --corner tt --at vth=0.9 --at rate=0.25,5 --samples 0 -j 2 "
        "--out build/characterise/ramp_delay")
RAMP_LOG = """\
ramp_delay tt rate=0.25 vth=0.9: vdd_end=1.8, t_h=0.00026544..0.000524, vh_mv=23.244, vl_mv=-23.291, \
rise_us=6.1712, fall_us=6.1856, rise_overshoot_mv=1.5311, fall_overshoot_mv=1.5514, \
rise_slope_mv_us=0.2481, fall_slope_mv_us=0.2508
ramp_delay tt rate=5.0 vth=0.9: ngspice: exit code 1; see build/characterise/ramp_delay/spec/run.log
Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, dt_osc; runs in build/characterise/ramp_delay/spec
"""


def test_oscillator_periods_are_read():
    points = points_by_place(characterise.parse_command(OSC), OSC_LOG)
    small = points[("tt", (("cs", 5.0),))]
    large = points[("tt", (("cs", 100.0),))]
    assert not small.failed and not large.failed
    assert small.figures["period_us"] == 35.527
    assert large.figures["period_us"] == 402.81
    assert large.figures["periods"] == 5
    assert small.figures["duty_pct"] == 50.412


def test_oscillator_without_a_whole_period_fails():
    points = points_by_place(characterise.parse_command(OSC), OSC_LOG)
    assert points[("ss_cold", (("cs", 5.0),))].failure == ("period_us not printed; duty_pct not printed; "
                                                           "swing_mv not printed; rate_up_mv_us not printed; "
                                                           "rate_down_mv_us not printed")
    assert points[("ss_cold", (("cs", 100.0),))].failure == "no result printed"


def test_ramp_delay_figures_and_failed_run():
    sweep = characterise.parse_command(RAMP)
    assert sweep.at == {"vth": [0.9], "rate": [0.25, 5.0]}
    points = points_by_place(sweep, RAMP_LOG)
    slow = points[("tt", (("rate", 0.25), ("vth", 0.9)))]
    assert not slow.failed
    assert (slow.figures["rise_us"], slow.figures["fall_us"]) == (6.1712, 6.1856)
    assert slow.figures["vl_mv"] == -23.291
    assert slow.figures["fall_slope_mv_us"] == 0.2508
    fast = points[("tt", (("rate", 5.0), ("vth", 0.9)))]
    assert fast.failed and fast.failure.startswith("ngspice: exit code 1")


def make_table(tmp_path, monkeypatch, capsys, command, log):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "sweep.log"
    path.write_text(log)
    status = characterise.main(["run", "--command", command, "--log", str(path)])
    return status, capsys.readouterr().out.splitlines()


def test_ramp_delay_table_names_the_comparator_cells_alone(tmp_path, monkeypatch, capsys):
    status, lines = make_table(tmp_path, monkeypatch, capsys, RAMP, RAMP_LOG)
    assert status == 1
    assert lines[1].startswith("# extracted dt_bias, extracted dt_core; signoff sim exit status unknown")
    assert lines[2] == ("corner,rate,vth,vh_mv,vl_mv,rise_us,fall_us,rise_overshoot_mv,fall_overshoot_mv,"
                        "rise_slope_mv_us,fall_slope_mv_us,status,note")


def test_oscillator_table_names_the_pump_schematic(tmp_path, monkeypatch, capsys):
    _, lines = make_table(tmp_path, monkeypatch, capsys, OSC, OSC_LOG)
    assert lines[1].startswith("# extracted dt_bias, extracted dt_core, dt_osc schematic;")
    assert lines[3] == "tt,5,35.527,50.412,20.113,9,314.2,59.9,1.7,1.72,ok,"


def test_model_oscillator_table_names_the_model(tmp_path, monkeypatch, capsys):
    command = ("signoff sim records/duffel_trip_cf_model.toml model_osc --corner tt --at cs=22 --samples 0 "
               "-j 2 --out build/characterise/cf_period_model")
    log = ("model_osc tt cs=22.0: periods=6, first_edge_us=30.1, period_us=91.3, duty_pct=50.01, idd_na=264.2, "
           "swing_mv=51.0, rate_up_mv_us=0.38, rate_down_mv_us=0.38\n")
    status, lines = make_table(tmp_path, monkeypatch, capsys, command, log)
    assert status == 0
    assert lines[1].startswith("# duffel_trip_va model (fit at tt) with an ideal pump;")
    assert lines[2] == ("corner,cs,period_us,duty_pct,first_edge_us,periods,swing_mv,rate_up_mv_us,"
                        "rate_down_mv_us,status,note")
    assert lines[3] == "tt,22,91.3,50.01,30.1,6,51,0.38,0.38,ok,"


@pytest.mark.parametrize("sweep, config", [
    ("cf_period", "signoff/duffel_trip_cf.toml osc"),
    ("ramp_delay", "signoff/duffel_trip_cf.toml ramp_delay"),
    ("cf_period_model", "records/duffel_trip_cf_model.toml model_osc"),
    ("hyst_threshold", "signoff/duffel_trip.toml hyst"),
    ("offset_30", "signoff/duffel_trip.toml hyst"),
])
def test_each_sweep_runs_on_its_own_configuration(sweep, config):
    result = subprocess.run(["make", "-n", f"sweep-{sweep}"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    commands = [line for line in result.stdout.splitlines() if line.startswith("signoff sim")]
    assert len(commands) == 1
    assert commands[0].startswith(f"signoff sim {config} --corner ")


# terms of the oscillator's period

PERIODS = """\
# made up for the test
corner,cs,preset,vth,whole,period_us,duty_pct,first_edge_us,periods,idd_na,swing_mv,rate_up_mv_us,rate_down_mv_us,status,note
tt,10,0,0.9,2,{period},50,30,4,270,55,0.5,0.25,ok,
"""
DELAYS = """\
# made up for the test
corner,rate,vth,vh_mv,vl_mv,rise_us,fall_us,status
tt,0.1,0.9,25,-25,4,4,ok
tt,1,0.9,25,-25,2,2,ok
"""


def write_terms(tmp_path, period=320.0, delays=DELAYS):
    (tmp_path / "cf_period.csv").write_text(PERIODS.format(period=period))
    (tmp_path / "ramp_delay.csv").write_text(delays)
    text = characterise.terms_table(tmp_path / "cf_period.csv", tmp_path / "ramp_delay.csv", "command")
    return next(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))


def test_period_terms(tmp_path):
    row = write_terms(tmp_path)
    # 50 mV at 0.5 and at 0.25 mV/us takes 100 + 200 us
    assert float(row["window_term_us"]) == pytest.approx(300)
    assert float(row["delay_term_us"]) == pytest.approx(20)
    assert float(row["i_up_na"]) == pytest.approx(10.12 * 0.5)
    assert float(row["i_down_na"]) == pytest.approx(10.12 * 0.25)
    # 2 (t_r + t_f) at 0.375 mV/us, between 16 us at 0.1 and 8 us at 1 mV/us in log-log
    assert float(row["ramp_delay_term_us"]) == pytest.approx(16 * 0.375 ** (-math.log10(2)) / 2 ** 1, rel=1e-3)


def test_log_interpolation_in_either_order():
    assert characterise.log_interpolate(2, [1, 4], [8, 2]) == pytest.approx(4)
    assert characterise.log_interpolate(2, [4, 1], [2, 8]) == pytest.approx(4)
    with pytest.raises(characterise.CharacteriseError):
        characterise.log_interpolate(2, [1], [8])


def test_terms_need_two_ramp_rates(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="fewer than two"):
        write_terms(tmp_path, delays=DELAYS.rsplit("\n", 2)[0] + "\n")
