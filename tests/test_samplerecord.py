import pytest

from auccfd_measure import samplerecord
from auccfd_measure.wave import MeasureError


def make_run(folder, corner, number, post=None, run=None):
    path = folder / f"{corner}_sample_{number}"
    path.mkdir(parents=True)
    if post is not None:
        (path / "post.log").write_text(post)
    if run is not None:
        (path / "run.log").write_text(run)
    return path


def test_samples_in_numeric_order_with_their_figures(tmp_path):
    make_run(tmp_path, "tt", 10, post="walk_ps = 120.5\ntrim_code = 12\n")
    make_run(tmp_path, "tt", 2, post="walk_ps = 1011\ntrim_code = 13\n")
    text = samplerecord.page(tmp_path, ["walk_ps", "trim_code"])
    lines = text.splitlines()
    assert lines[0] == "| corner | sample | walk_ps | trim_code |"
    assert lines[2] == "| tt | 2 | 1011 | 13 |"
    assert lines[3] == "| tt | 10 | 120.5 | 12 |"


def test_sample_without_figures_gives_its_reason(tmp_path):
    make_run(tmp_path, "tt", 1, post="walk_ps = 50\n")
    make_run(tmp_path, "tt", 18, run="Note: x\nError: Transient op failed, timestep too small\n")
    make_run(tmp_path, "tt", 3, post="post walk: arm was high before the strobe\n")
    text = samplerecord.page(tmp_path, ["walk_ps"])
    assert "| tt | 18 | no value: Error: Transient op failed, timestep too small |" in text
    assert "| tt | 3 | no value: post walk: arm was high before the strobe |" in text
    assert "| tt | 1 | 50 |" in text


def test_missing_figure_is_no_value(tmp_path):
    make_run(tmp_path, "tt", 1, post="walk_ps = 50\n")
    assert "no value" in samplerecord.page(tmp_path, ["walk_ps", "arm_lead_2fc_ns"])


def test_folder_without_samples_fails(tmp_path):
    with pytest.raises(MeasureError):
        samplerecord.page(tmp_path, ["walk_ps"])


def test_usage_without_figures(capsys):
    assert samplerecord.main(["samplerecord", "folder"]) == 2
