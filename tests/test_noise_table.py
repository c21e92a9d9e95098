import math

import pytest

from auccfd_measure import noise_table
from auccfd_measure.wave import MeasureError

INPUT = "n.xpix.xcsa.xcore.xinput.nsg13_lv_pmos"
RESET = "n.xpix.xcsa.xfeedback.xreset.nsg13_lv_pmos"
CFD = "n.xpix.xcfd.xr1.nr1"


def write_raw(path, entries):
    lines = ["Title: noise", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(entries)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(entries)]
    lines.append("Values:")
    for index, (_, value) in enumerate(entries):
        lines.append(f" 0\t{value!r}" if index == 0 else f"\t{value!r}")
    path.write_text("\n".join(lines) + "\n")


def sources(reset=300e-6, thermal=240e-6, gate=120e-6, flicker=70e-6):
    """Output noise of a reset, an input device in three parts, a filter resistor and a bench
    resistor, with the total that they add up to."""
    device = math.sqrt(thermal**2 + gate**2 + flicker**2)
    entries = [
        (f"v(onoise_total_{RESET})", reset),
        (f"v(onoise_total_{RESET}_idid)", reset),
        (f"v(onoise_total_{INPUT})", device),
        (f"v(onoise_total_{INPUT}_flicker)", 0.0),
        (f"v(onoise_total_{INPUT}_flicker)", flicker),
        (f"v(onoise_total_{INPUT}_idid)", thermal),
        (f"v(onoise_total_{INPUT}_igig)", gate),
        (f"v(onoise_total_{CFD})", 50e-6),
        (f"v(onoise_total_{CFD}_body thermal noise)", 50e-6),
        ("v(onoise_total_rthr0)", 4e-6),
        ("v(onoise_total_rthr0_thermal)", 4e-6),
        ("i(inoise_total)", 1e-9),
    ]
    total = math.sqrt(reset**2 + device**2 + 50e-6**2 + 4e-6**2)
    return entries + [("v(onoise_total)", total)], total


def test_rows_by_device(tmp_path):
    entries, total = sources()
    write_raw(tmp_path / "noise.raw", entries)
    found, found_total = noise_table.output_sources(noise_table.read_raw(tmp_path / "noise.raw"))
    assert found_total == pytest.approx(total)
    rows = noise_table.table(found, found_total)
    by_name = {row[0]: row[1:] for row in rows}
    assert by_name["xreset"][0] == pytest.approx(300e-6)
    assert by_name["xinput"][1:] == pytest.approx((240e-6, 120e-6, 70e-6))
    assert by_name["block xcfd"][0] == pytest.approx(50e-6)
    assert by_name["bench"][0] == pytest.approx(4e-6)
    assert [row[0] for row in rows][:2] == ["xreset", "xinput"]


def test_largest_first_either_order(tmp_path):
    for reset in (200e-6, 400e-6):
        entries, total = sources(reset=reset)
        found, found_total = noise_table.output_sources(entries)
        rows = noise_table.table(found, found_total)
        largest = "xreset" if reset > 300e-6 else "xinput"
        assert rows[0][0] == largest


def test_markdown_electrons():
    entries, total = sources()
    rows = noise_table.table(*noise_table.output_sources(entries))
    text = noise_table.markdown(rows, total, 2.0)
    line = next(line for line in text.split("\n") if line.startswith("| xreset "))
    assert line.split("|")[2].strip() == "300.0"
    assert line.split("|")[3].strip() == "150.0"


def test_sum_must_match_total():
    entries, total = sources()
    entries[-1] = ("v(onoise_total)", 2 * total)
    with pytest.raises(MeasureError):
        noise_table.table(*noise_table.output_sources(entries))


def test_missing_total():
    entries, _ = sources()
    with pytest.raises(MeasureError):
        noise_table.output_sources(entries[:-1])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        noise_table.read_raw(tmp_path / "absent.raw")


def test_garbled_file(tmp_path):
    entries, _ = sources()
    write_raw(tmp_path / "noise.raw", entries)
    lines = (tmp_path / "noise.raw").read_text().split("\n")
    lines[lines.index("Values:") + 3] = "\tgarbled"
    (tmp_path / "noise.raw").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        noise_table.read_raw(tmp_path / "noise.raw")


def test_short_values(tmp_path):
    entries, _ = sources()
    write_raw(tmp_path / "noise.raw", entries)
    text = (tmp_path / "noise.raw").read_text().rstrip("\n").rsplit("\n", 1)[0]
    (tmp_path / "noise.raw").write_text(text + "\n")
    with pytest.raises(MeasureError):
        noise_table.read_raw(tmp_path / "noise.raw")
