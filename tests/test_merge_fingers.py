"""Finger merging of the extracted core netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"
SCRIPT = ROOT / "layout" / "merge_fingers.py"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("xm"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found[(words[1], words[2], words[3])] = values
    return found


def test_known_fingers_are_merged():
    text, before, after = merge_fingers.merge(CASE.read_text())
    assert (before, after) == (5, 2)
    merged = devices(text)

    three = merged[("d", "g", "s")]
    assert three["ng"] == "3"
    assert merge_fingers.number(three["w"]) == pytest.approx(6e-6)
    assert merge_fingers.number(three["l"]) == pytest.approx(0.13e-6)
    # the flipped finger adds its source area to the drain side
    assert float(three["ad"]) == pytest.approx(0.38e-12 * 3)
    assert float(three["as"]) == pytest.approx(0.38e-12 * 2 + 0.5e-12)
    assert float(three["ps"]) == pytest.approx(2.38e-6 * 2 + 3e-6)
    assert three["pre_layout"] == "0"

    two = merged[("d", "g2", "s")]
    assert two["ng"] == "2"
    assert merge_fingers.number(two["w"]) == pytest.approx(2e-6)


def test_capacitors_and_ends_are_kept():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    assert "Cw0 d g 1.5e-15" in text
    assert "Cw1 g s 2e-16" in text
    assert text.rstrip().endswith(".ends pair")


def test_unequal_lengths_stay_apart():
    text = CASE.read_text().replace("X4 d g2 s b sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u",
                                    "X4 d g2 s b sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.26u")
    _, before, after = merge_fingers.merge(text)
    assert (before, after) == (5, 3)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("w=2u l=0.13u pre_layout=0\nX1", "l=0.13u pre_layout=0\nX1"), "no w"),
    (lambda text: text.replace("ad=0.5p", "ad=0.5q"), "cannot read"),
    (lambda text: text.replace("X3 d g2 s b sg13_lv_nmos", "X3 d g2 s"), "four terminals"),
    (lambda text: text.replace(".ends pair", ""), "no .ends"),
    (lambda text: "* empty\n", "no devices"),
])
def test_garbled_netlist_fails(damage, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(damage(CASE.read_text()))


def test_command_line(tmp_path):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "5 fingers in 2 devices" in done.stdout
    assert out.read_text().startswith("* merge_fingers.spice with parallel fingers merged")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not found" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_source_return_is_added_per_gate():
    text, _, after = merge_fingers.merge(CASE.read_text(), 0.25, ["g", "g2"], "s")
    assert after == 2
    merged = devices(text)
    assert set(merged) == {("d", "g", "s_return_g"), ("d", "g2", "s_return_g2")}
    assert "Rreturn_g s_return_g s 0.25" in text
    assert "Rreturn_g2 s_return_g2 s 0.25" in text
    # the bulk stays on its own net
    assert all(line.split()[4] == "b" for line in text.splitlines() if line.startswith("xm"))
    assert text.rstrip().endswith(".ends pair")


def test_source_return_leaves_other_gates_alone():
    text, _, _ = merge_fingers.merge(CASE.read_text(), 0.5, ["g2"], "s")
    assert set(devices(text)) == {("d", "g", "s"), ("d", "g2", "s_return_g2")}
    assert text.count("Rreturn_") == 1
    assert "Rreturn_g2 s_return_g2 s 0.5" in text


@pytest.mark.parametrize("ohm, gates, net, message", [
    (0.25, ["g", "gate_x"], "s", "no device has its gate on gate_x"),
    (0.25, ["g"], "vss", "no terminal on vss"),
    (0.0, ["g"], "s", "above 0"),
    (-0.25, ["g"], "s", "above 0"),
    (0.25, [], "s", "above 0"),
])
def test_bad_source_return_fails(ohm, gates, net, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(CASE.read_text(), ohm, gates, net)


def test_command_line_writes_the_return_header(tmp_path):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), "--return-ohm", "0.2", "--return-gates", "g,g2", "--return-net", "s",
                           str(CASE), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    header = out.read_text().splitlines()[:2]
    assert "hand-calculated" in header[1] and "not extracted" in header[1]
    assert "0.2 ohm" in header[1]


def test_command_line_rejects_a_garbled_return(tmp_path):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), "--return-ohm", "0.2x", "--return-gates", "g", str(CASE), str(out)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not out.exists()
