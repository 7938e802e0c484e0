import math

import pytest

from duffel_trip import characterise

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
