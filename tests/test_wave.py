import numpy as np
import pytest

from auccfd_measure.wave import MeasureError, count_edges, crossings, first_crossing, read_wrdata, slope_at


def write(path, text):
    path.write_text(text)
    return path


# CROSSINGS

def test_rising_crossing_of_a_ramp():
    t = np.linspace(0, 1e-9, 11)
    v = 2e9 * t                                    # 2 V/ns
    assert first_crossing(t, v, 0.5, "rise") == pytest.approx(0.25e-9, rel=1e-9)


def test_falling_edge_is_not_taken_for_a_rising_one():
    t = np.linspace(0, 2e-9, 201)
    v = np.where(t < 1e-9, 1.2, 0.0)              # one falling step at 1 ns
    with pytest.raises(MeasureError):
        first_crossing(t, v, 0.6, "rise")
    assert first_crossing(t, v, 0.6, "fall") == pytest.approx(1e-9, abs=1e-11)


def test_crossing_after_a_time():
    t = np.linspace(0, 4, 401)
    v = np.sin(2 * np.pi * t / 2)                 # rises through 0 at 0, 2 and 4
    assert first_crossing(t, v, 0.0, "rise", after=0.5) == pytest.approx(2.0, abs=1e-3)


def test_slope_of_a_known_line():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.3 - 0.115e9 * t                         # -115 mV/ns
    assert slope_at(t, v, 5e-9, 50e-12) == pytest.approx(-0.115e9, rel=1e-6)


def test_edges_counted_in_a_window():
    t = np.linspace(0, 10, 1001)
    v = (np.sin(2 * np.pi * t) > 0).astype(float)
    assert count_edges(t, v, 0.5, "rise", 0.5, 3.5) == 3


def test_unknown_edge_is_refused():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "both")


def test_time_running_back_fails():
    with pytest.raises(MeasureError):
        crossings([0, 2, 1], [0, 1, 2], 0.5, "rise")


# READING

def test_wrdata_is_read_by_name(tmp_path):
    path = write(tmp_path / "a.txt", " time v(hit)\n 0 0\n 1e-9 1.2\n")
    table = read_wrdata(path)
    assert list(table) == ["time", "v(hit)"]
    assert table["v(hit)"][1] == pytest.approx(1.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    " time v(hit)\n 0 0\n 1e-9 1.2x\n",           # garbled number
    " time v(hit)\n 0 0\n 1e-9\n",                # short row
    " time v(hit)\n",                              # header only
    " time v(hit)\n 0 nan\n 1e-9 1.2\n",          # not a number
])
def test_malformed_file_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "a.txt", text))
