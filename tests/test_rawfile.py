import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from duffel_trip import rawfile
from duffel_trip.rawfile import RawFileError

CASES = Path(__file__).parent / "cases"


def two_plots():
    time = np.linspace(0, 1e-6, 11)
    frequency = np.logspace(3, 6, 4)
    transient = {
        "time": time,
        "v(out)": 1.8 * time / time[-1],
        "v(inp)": np.full_like(time, 0.9),
        "i(ileg)": 80e-9 * (1 - time / time[-1]),
    }
    response = {
        "frequency": frequency.astype(complex),
        "v(out)": 1 / (1 + 1j * frequency / 1e4),
    }
    return [("Transient Analysis", transient), ("AC Analysis", response)]


@pytest.fixture(params=["binary", "ascii"])
def written(request, tmp_path, raw_writer):
    binary = request.param == "binary"
    path = raw_writer(tmp_path / f"two.{request.param}.raw", two_plots(), binary=binary)
    return path, binary


# reading

def test_reads_every_plot_whole(written):
    path, _ = written
    transient, response = rawfile.read(path)
    expected = two_plots()

    assert transient.name == "Transient Analysis"
    assert transient.title == "duffel-trip test"
    assert not transient.is_complex
    assert transient.variables == list(expected[0][1])
    assert transient.types == ["time", "voltage", "voltage", "current"]
    for name, value in expected[0][1].items():
        np.testing.assert_allclose(transient[name], value, rtol=1e-14, atol=0)

    assert response.name == "AC Analysis"
    assert response.is_complex
    assert response.points == 4
    np.testing.assert_allclose(response["v(out)"], expected[1][1]["v(out)"], rtol=1e-14)


def test_lookup_ignores_case_and_accepts_bare_nodes(written):
    path, _ = written
    transient = rawfile.read(path)[0]
    out = transient["v(out)"]

    assert transient["OUT"] is out
    assert transient["V(Out)"] is out
    assert transient["out"] is out
    assert transient["TIME"] is transient.scale
    assert transient["ileg"] is transient["i(ileg)"]
    assert "inp" in transient
    assert "inm" not in transient


def test_bare_name_in_file_is_found_as_voltage(tmp_path, raw_writer):
    time = np.arange(3.0)
    path = raw_writer(tmp_path / "bare.raw", [("Transient Analysis", {"time": time, "vdd": time + 1})])
    plot = rawfile.read(path)[0]
    np.testing.assert_array_equal(plot["v(vdd)"], time + 1)


def test_unknown_vector_raises(written):
    path, _ = written
    transient = rawfile.read(path)[0]
    with pytest.raises(RawFileError, match="no vector 'inm'"):
        transient["inm"]
    with pytest.raises(ValueError):
        transient["v(vdd)"]


def test_read_plot_picks_by_name(written):
    path, _ = written
    assert rawfile.read_plot(path, "ac").name == "AC Analysis"
    with pytest.raises(RawFileError, match="expected one plot"):
        rawfile.read_plot(path)


# files that must not be read

def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("content", [b"", b"\n  \n"])
def test_empty_file_raises(tmp_path, content):
    path = tmp_path / "empty.raw"
    path.write_bytes(content)
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(path)


@pytest.mark.parametrize("cut", [1, 3, 8, 16, 8 * 4, 8 * 4 + 5])
def test_truncated_binary_raises(tmp_path, raw_writer, cut):
    # a single real plot, so every cut lands in its data
    plot = two_plots()[:1]
    data = raw_writer(tmp_path / "whole.raw", plot).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)


def test_truncated_second_plot_gives_no_first_plot(written):
    path, binary = written
    data = path.read_bytes()
    path.write_bytes(data[: -(20 if binary else 30)])
    with pytest.raises(RawFileError, match="plot 2: truncated"):
        rawfile.read(path)


def test_truncated_ascii_raises(tmp_path, raw_writer):
    plot = two_plots()[:1]
    text = raw_writer(tmp_path / "whole.raw", plot, binary=False).read_text()
    last_point = text.rindex(" 10\t")

    cases = {
        "whole_point": text[:last_point],
        "partial_point": text[: text.index("\n", last_point) + 1],
        "inside_number": text[: text.rindex("e") - 3],
        "missing_newline": text.rstrip("\n"),
    }
    for name, content in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(content)
        with pytest.raises(RawFileError, match="truncated"):
            rawfile.read(path)


def test_file_cut_in_header_raises(tmp_path, raw_writer):
    data = raw_writer(tmp_path / "whole.raw", two_plots()).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: data.index(b"Variables:") + 14])
    with pytest.raises(RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("No. Points: 11", "No. Points: 1l", "garbled 'no. points'"),
        ("No. Variables: 4", "No. Variables: four", "garbled 'no. variables'"),
        ("Flags: real", "Flags: reel", "garbled flags"),
        ("Flags: real", "Flags: real complex", "garbled flags"),
        ("Flags: real", "Flags: real unpadded", "unpadded"),
        ("Plotname: Transient Analysis", "Plotname Transient Analysis", "garbled header line"),
        ("Plotname: Transient Analysis", "Plotnam: Transient Analysis", "garbled header line"),
        ("No. Variables: 4\n", "", "no 'no. variables'"),
        ("\t2\tv(inp)", "\t7\tv(inp)", "garbled variable line"),
        ("\t1\tv(out)\tvoltage", "\t1\tv(out)", "garbled variable line"),
    ],
)
def test_garbled_header_raises(tmp_path, raw_writer, old, new, message):
    for binary in (True, False):
        data = raw_writer(tmp_path / "whole.raw", two_plots(), binary=binary).read_bytes()
        assert old.encode() in data
        path = tmp_path / "garbled.raw"
        path.write_bytes(data.replace(old.encode(), new.encode(), 1))
        with pytest.raises(RawFileError, match=message):
            rawfile.read(path)


def test_garbled_ascii_numbers_raise(tmp_path, raw_writer):
    text = raw_writer(tmp_path / "whole.raw", two_plots(), binary=False).read_text()
    number = f"{0.9:.15e}"
    bad_value = text.replace(number, number[:-1] + "x", 1)
    bad_index = text.replace(" 3\t", " 4\t", 1)
    bad_complex = text.replace(",", ";", 1)

    for name, content, message in [
        ("value", bad_value, "garbled number"),
        ("index", bad_index, "garbled point index"),
        ("complex", bad_complex, "garbled complex value"),
    ]:
        path = tmp_path / f"{name}.raw"
        path.write_text(content)
        with pytest.raises(RawFileError, match=message):
            rawfile.read(path)


@pytest.mark.parametrize("binary", [True, False])
def test_more_data_than_header_raises(tmp_path, raw_writer, binary):
    data = raw_writer(tmp_path / "whole.raw", two_plots()[:1], binary=binary).read_bytes()
    path = tmp_path / "short_header.raw"
    path.write_bytes(data.replace(b"No. Points: 11", b"No. Points: 10", 1))
    with pytest.raises(RawFileError):
        rawfile.read(path)


# files written by ngspice itself

@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("rc")
    run = subprocess.run(
        [ngspice, "-b", str(CASES / "rc_step.sp")],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "rc_ascii.raw", folder / "rc_binary.raw"


def test_ngspice_rc_step_matches_analytic(ngspice_files):
    tau = 10e3 * 100e-12
    start, edge = 1e-6, 10e-9
    for path in ngspice_files:
        transient, response = rawfile.read(path)
        assert transient.name == "Transient Analysis"
        time, out = transient["time"], transient["out"]
        assert time[-1] == pytest.approx(8e-6)

        before = time <= start
        after = time >= start + edge
        expected = 1 - (tau / edge) * np.expm1(edge / tau) * np.exp(-(time[after] - start) / tau)
        assert np.max(np.abs(out[before])) < 1e-9
        np.testing.assert_allclose(out[after], expected, atol=2e-5)
        assert np.interp(start + tau, time, out) == pytest.approx(1 - np.exp(-1), abs=2e-3)

        frequency = response["frequency"].real
        np.testing.assert_allclose(response["out"], 1 / (1 + 2j * np.pi * frequency * tau), rtol=1e-9)


def test_ngspice_ascii_and_binary_agree(ngspice_files):
    ascii_plots, binary_plots = (rawfile.read(path) for path in ngspice_files)
    for ascii_plot, binary_plot in zip(ascii_plots, binary_plots):
        assert ascii_plot.variables == binary_plot.variables
        for ascii_vector, binary_vector in zip(ascii_plot.vectors, binary_plot.vectors):
            np.testing.assert_allclose(ascii_vector, binary_vector, rtol=1e-13, atol=1e-300)


def test_ngspice_binary_truncated_raises(ngspice_files, tmp_path):
    data = ngspice_files[1].read_bytes()
    first_plot_end = data.index(b"Title:", 10)
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: first_plot_end - 4])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)
