import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge_fingers_magic.spice"
SCRIPT = ROOT / "layout" / "merge_fingers.py"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = words
    return found


def test_fingers_become_one_device_with_m(tmp_path):
    done = run(CASE, tmp_path / "merged.spice")
    assert done.returncode == 0, done.stderr
    assert "6 MOS fingers as 3 devices" in done.stdout
    merged = devices((tmp_path / "merged.spice").read_text())
    assert set(merged) == {"X0", "X3", "X5", "X6"}
    nmos = merged["X0"]
    assert nmos[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert nmos[-2:] == ["m=3", "mult=3"]
    sizes = dict(word.split("=") for word in nmos[6:-2])
    # junctions summed in X0's orientation (X1's drain is X0's source), then shared out
    # (sizes are written to six digits)
    assert float(sizes["ad"]) * 3 == pytest.approx(0.3 + 0.3 + 0.3, rel=1e-5)
    assert float(sizes["as"]) * 3 == pytest.approx(0.6 + 0.3 + 0.6, rel=1e-5)
    assert float(sizes["ps"]) * 3 == pytest.approx(5.2 + 2.6 + 5.2, rel=1e-5)
    assert float(sizes["pd"]) * 3 == pytest.approx(2.6 + 2.6 + 2.6, rel=1e-5)
    assert (sizes["w"], sizes["l"]) == ("2", "0.5")
    assert merged["X3"][-2:] == ["m=2", "mult=2"]
    # a single device keeps its sizes and no m; a continuation line is read with its card
    assert "m=" not in " ".join(merged["X5"]) and "l=1" in merged["X5"]


def test_other_lines_kept_and_header_says_so(tmp_path):
    run(CASE, tmp_path / "merged.spice")
    text = (tmp_path / "merged.spice").read_text()
    assert text.startswith("* cell_x, extracted by Magic, fingers merged by layout/merge_fingers.py")
    assert "X6 a b sky130_fd_pr__cap_mim_m3_1 l=11 w=11" in text
    assert "Cw0 a b 1.5e-15" in text
    assert ".ends cell_x" in text


def refused(tmp_path, text, message):
    source = tmp_path / "source.spice"
    source.write_text(text)
    done = run(source, tmp_path / "merged.spice")
    assert done.returncode == 1
    assert message in done.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_only_a_magic_extraction_is_taken(tmp_path):
    refused(tmp_path, CASE.read_text().replace("extracted by Magic", "schematic"),
            "is not a Magic extraction")


def test_unknown_parameter_stops_the_merge(tmp_path):
    refused(tmp_path, CASE.read_text().replace("w=4 l=0.15\nX4", "w=4 l=0.15 nf=2\nX4"),
            "unexpected parameters")
