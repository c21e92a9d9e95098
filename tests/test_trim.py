import re
import subprocess
from pathlib import Path

import pytest

from auccfd_measure import post
from auccfd_measure.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "build" / "trim" / "auccfd_trim.so"


def run_deck(text, folder):
    deck = folder / "case.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in values.items()}


# SEARCH IN THE BENCHES' CONTROL SECTIONS

@pytest.mark.parametrize("known", [0, 1, 7, 13, 16, 24, 31, 32])
def test_bench_search_finds_the_highest_firing_code(known, tmp_path):
    text = (CASES / "trim_search_known.sp").read_text()
    text = text.replace("known=13", f"known={known}")
    text = text.replace("../../benches/trim_search.inc", str(ROOT / "benches" / "trim_search.inc"))
    values = run_deck(text, tmp_path)
    assert values["trim_code"] == min(max(known - 1, 0), 31)


def known_deck(**params):
    text = (CASES / "trim_search_known.sp").read_text()
    for name, value in params.items():
        text = re.sub(rf"\b{name}=-?\d+", f"{name}={value}", text, count=1)
    return text.replace("../../benches/trim_search.inc", str(ROOT / "benches" / "trim_search.inc"))


@pytest.mark.parametrize("known", [0, 13, 32])
def test_bench_search_records_five_valid_trials(known, tmp_path):
    values = run_deck(known_deck(known=known), tmp_path)
    assert values["trim_valid_trials"] == 5
    assert post.trim_code(tmp_path / "trim.txt", 1.2) == values["trim_code"]


# With known = 13 the trials are 16, 8, 12, 14 and 13; each case spoils one of them.
@pytest.mark.parametrize("spoil, message", [
    ({"abort": 8}, "stopped"),
    ({"abort": 14}, "stopped"),
    ({"early": 12}, "high before the strobe"),
])
def test_bench_search_with_a_spoilt_trial_fails(spoil, message, tmp_path):
    values = run_deck(known_deck(known=13, **spoil), tmp_path)
    assert values["trim_valid_trials"] == 4
    with pytest.raises(MeasureError, match=message):
        post.trim_code(tmp_path / "trim.txt", 1.2)


# TRIM LOGIC IN D_COSIM

@pytest.mark.parametrize("known", [0, 1, 13, 16, 17, 31, 32])
def test_logic_finds_the_highest_firing_code(known, tmp_path):
    assert LIBRARY.exists(), "build the trim logic first: make rtl"
    text = (CASES / "trim_logic_known.sp").read_text()
    text = text.replace("known=13", f"known={known}").replace("TRIM_LIBRARY", str(LIBRARY))
    values = run_deck(text, tmp_path)
    assert values["code"] == min(max(known - 1, 0), 31)
    assert values["done"] == 1
    assert values["code_at_reset"] == 16
    # five decisions at the falling strobe edges of 700, 1200, ... 2700 ns
    assert 2.7e-6 < values["done_at"] < 2.75e-6
