import pytest

from duffel_trip import crossings

LIMITS = """
kind = "models"
kit = "sky130"

[[spec]]
name = "hysteresis"
figure = "hyst.width_mv"
min = 30
max = 80

[[spec]]
name = "offset"
figure = "hyst.centre_mv"
max = 8
samples = 30

[[spec]]
name = "delay_rise_stretch"
figure = "delay.rise_us"
max = 2
stretch = true

[[spec]]
name = "iq_row"
figure = "iq.idd_na"
max = 600
"""

CONFIG = """
include = "signoff/demo.limits.toml"

[library]
cells = ["dt_bias", "dt_core"]

[[spec]]
name = "ramp_glitch"
figure = "hyst.peak_pct"
max = 10

[[corner]]
name = "slow"
process = "ss"
vdd = 1.98
temp = 0
res = "high"
cap = "high"
"""

MET = "row hysteresis, met on the schematic: 44.67078 mV (at least 30, at most 80) at slow vth=1.1; 2 values from 44.671 to 45.572"
GLITCH = "row ramp_glitch, met on the schematic: 4.6472 % of VDD (at most 10) at slow"
STRETCH = "row delay_rise_stretch, missed on the schematic: 4.23548 us (at most 2) at slow"
UNMEASURED = "row ramp_glitch, not measured: 1 of 1 runs gave no value: at slow, ngspice: exit code 1; see run.log"


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "demo.toml").write_text(CONFIG)
    (tmp_path / "runs").mkdir()
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(project, capsys, log, status="0"):
    if log is not None:
        (project / "runs" / "slow.log").write_text(log)
    if status is not None:
        (project / "runs" / "slow.rc").write_text(status + "\n")
    code = crossings.main(["--config", "demo.toml", "--runs", "runs", "--benches", "hyst delay",
                           "--command", "signoff sim demo.toml --corner CORNER", "slow"])
    return code, capsys.readouterr().out


def test_rows_of_the_benches_without_samples(project):
    files = crossings.load_config(project / "demo.toml", project)
    rows = crossings.judged_rows(files, ["hyst", "delay"])
    assert [row.name for row in rows] == ["ramp_glitch", "hysteresis", "delay_rise_stretch"]
    assert [row.own for row in rows] == [True, False, False]


def test_judged_line_with_a_spaced_unit_and_threshold():
    rows = [crossings.Row("hysteresis", "hyst", False, False), crossings.Row("ramp_glitch", "hyst", False, True)]
    hysteresis, glitch = crossings.parse_log(f"{MET}\n{GLITCH}\n", "slow", rows)
    assert (hysteresis.value, hysteresis.unit, hysteresis.at) == ("44.67078", "mV", "vth=1.1")
    assert hysteresis.limit == "at least 30, at most 80"
    assert (glitch.value, glitch.unit, glitch.at) == ("4.6472", "% of VDD", "")
    assert hysteresis.passed and glitch.passed


SCHEMATIC = "Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, dt_bias; runs in runs/slow/spec"


def test_every_row_met(project, capsys):
    code, text = run(project, capsys, "\n".join([SCHEMATIC, MET, GLITCH, STRETCH]))
    assert code == 0
    assert "44.67 mV" in text and "missed on the schematic (stretch)" in text
    assert "from the schematic of dt_bias and the extracted layout of dt_core" in " ".join(text.split())
    assert "Every binding row was met" in text


def test_unmeasured_row_fails_and_is_listed(project, capsys):
    code, text = run(project, capsys, "\n".join([MET, UNMEASURED, STRETCH]), status="1")
    assert code == 1
    assert "not measured" in text and "exited with 1" in text
    assert "ramp_glitch at slow" in text


def test_row_missing_from_the_log_fails(project, capsys):
    code, text = run(project, capsys, "\n".join([MET, STRETCH]))
    assert code == 1
    assert "signoff sim printed no line for this row" in text


def test_missing_log_fails(project, capsys):
    code, text = run(project, capsys, None, status=None)
    assert code == 1
    assert "left no exit status" in text
    assert text.count("no result") == 3


def test_unknown_corner_is_refused(project, capsys):
    code = crossings.main(["--config", "demo.toml", "--runs", "runs", "--benches", "hyst",
                           "--command", "x", "fast"])
    assert code == 2


def test_missed_binding_row_fails(project, capsys):
    missed = MET.replace("met on", "missed on").replace("44.67078", "28.1")
    code, text = run(project, capsys, "\n".join([missed, GLITCH, STRETCH]))
    assert code == 1
    assert "not met at a crossing are hysteresis at slow" in text


def test_corners_from_an_included_file(project, capsys):
    corner = CONFIG[CONFIG.index("[[corner]]"):]
    (project / "corners.toml").write_text(corner)
    (project / "demo.toml").write_text(CONFIG.replace(corner, "").replace(
        'include = "signoff/demo.limits.toml"', 'include = ["signoff/demo.limits.toml", "corners.toml"]'))
    code, text = run(project, capsys, "\n".join([MET, GLITCH, STRETCH]))
    assert code == 0
    assert any(line.split()[:3] == ["slow", "ss", "1.98"] for line in text.splitlines())


def test_failed_run_names_its_own_log(project, capsys):
    code, text = run(project, capsys, "\n".join([MET, GLITCH, STRETCH]), status="1")
    assert code == 1
    assert "(log in runs/slow.log)" in text
