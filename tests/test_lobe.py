import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import phasor  # noqa: E402
from test_phasor import polar, window, write_wrdata  # noqa: E402

SCRIPT = ROOT / "measure" / "phasor.py"
HELD_V = 0.4077
OFFSETS_MV = (-120, -100, -80, -60, -45, -30, -15, 0, 15, 35, 60, 90)
MAIN = {"low": polar(1e-5, -166.0), "high": polar(1.2e-5, -174.0)}
SLICE_ZERO_V = 0.6123


def lobe_shape(top_db=2.0, top_mv=10.0, rotation_deg=-8.0, rotation_per_mv=0.4):
    """Ratio in dB falling as a parabola from its top, and a rotation that rises in a straight line."""
    def shape(offset_mv):
        distance = offset_mv - top_mv
        return top_db - 0.004 * distance**2, rotation_deg + rotation_per_mv * distance
    return shape


def relative(shape, offset_mv):
    ratio_db, rotation = shape(offset_mv)
    return 10 ** (ratio_db / 20) * cmath.exp(1j * math.radians(rotation))


def points_of(shapes, offsets=OFFSETS_MV):
    """Point figures as point_figures gives them, for one shape a product."""
    points = []
    for offset in offsets:
        entry = {}
        for product, shape in shapes.items():
            ratio_db, rotation = shape(offset)
            entry[product] = {"ratio_db": ratio_db, "rotation_deg": rotation}
        points.append(entry)
    return points


def true_window(shapes, level=6.0):
    """Edges in V of the worse product's window, on a 1 uV grid of the shapes themselves."""
    offsets = np.arange(OFFSETS_MV[0], OFFSETS_MV[-1], 1e-3)
    worse = np.full(len(offsets), np.inf)
    for shape in shapes.values():
        values = np.array([-20 * math.log10(abs(1 - relative(shape, offset))) for offset in offsets])
        worse = np.minimum(worse, values)
    inside = offsets[worse >= level]
    if not len(inside):
        return None
    return HELD_V + 1e-3 * inside[0], HELD_V + 1e-3 * inside[-1]


def window_of(shapes):
    vb_aux = [HELD_V + 1e-3 * offset for offset in OFFSETS_MV]
    return phasor.lobe_window(phasor.lobe_curves(vb_aux, points_of(shapes)))


def write_lobe_run(folder, shapes, offsets=OFFSETS_MV, codes_step_mv=3.87):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "lobe_off.txt", window(MAIN["low"], MAIN["high"]))
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", "No. of Data Rows : 1"]
    for code in range(8):
        lines.append(f"lobe_code_vb_aux_code{code} = {HELD_V + 1e-3 * codes_step_mv * (code - 4):.6f}")
        lines.append(f"lobe_code_auxmid_code{code} = 0.51")
    lines += [f"lobe_held_vb_aux = {HELD_V}", "lobe_slice_drain = 0.51", "lobe_slice_third_ua = 0.3377"]
    for point, offset in enumerate(offsets):
        on = {product: MAIN[product] * (1 - relative(shape, offset)) for product, shape in shapes.items()}
        write_wrdata(folder / f"lobe_on_{point}.txt", window(on["low"], on["high"]))
        lines += [f"lobe_point{point}_offset_mv = {offset}", f"lobe_point{point}_vb_aux = {HELD_V + 1e-3 * offset:.6f}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")

    # slice current whose third derivative is -48 (v - zero), so gm3 turns negative at the zero
    sweep = np.arange(-300, 401) * 1e-3
    gate = HELD_V + sweep
    current = 1e-4 * gate - 2 * (gate - SLICE_ZERO_V) ** 4
    np.savetxt(folder / "lobe_slice.txt", np.column_stack([sweep, current]), fmt="%.12e")
    return folder


def run(folder, mode="lobe"):
    command = [sys.executable, str(SCRIPT), mode, "--dir", str(folder)]
    if mode == "lobe":
        command += ["--load-ohm", "100"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    if mode != "confirm-at":
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


SHAPES = {"low": lobe_shape(), "high": lobe_shape(top_db=1.0, top_mv=4.0, rotation_deg=-11.0)}


def test_known_window_edges_and_width():
    found = window_of(SHAPES)
    truth = true_window(SHAPES)
    assert found["window"][0] == pytest.approx(truth[0], abs=5e-5)
    assert found["window"][1] == pytest.approx(truth[1], abs=5e-5)
    assert 1e3 * (found["window"][1] - found["window"][0]) > 20


def test_best_point_is_the_worse_products_maximum():
    found = window_of(SHAPES)
    offsets = np.arange(OFFSETS_MV[0], OFFSETS_MV[-1], 1e-3)
    worse = [min(-20 * math.log10(abs(1 - relative(shape, offset))) for shape in SHAPES.values()) for offset in offsets]
    best = HELD_V + 1e-3 * offsets[int(np.argmax(worse))]
    assert found["best_vb_aux"] == pytest.approx(best, abs=1e-4)
    assert found["best_db"] == pytest.approx(max(worse), abs=0.05)


def test_shifted_lobe_shifts_the_window_by_as_much():
    moved = {product: lobe_shape(top_db=2.0 if product == "low" else 1.0, top_mv=(10.0 if product == "low" else 4.0) + 1.0,
                                 rotation_deg=-8.0 if product == "low" else -11.0) for product in SHAPES}
    before = window_of(SHAPES)["window"]
    after = window_of(moved)["window"]
    assert after[0] - before[0] == pytest.approx(1e-3, abs=5e-5)
    assert after[1] - before[1] == pytest.approx(1e-3, abs=5e-5)


def test_rotation_turns_with_the_lead_of_the_contribution():
    main = {"low": 1e-5 + 0j, "high": 1e-5 + 0j}
    leading = -polar(0.5e-5, 20.0)
    point = phasor.point_figures(main, {"low": main["low"] + leading, "high": main["high"] - leading})
    assert point["low"]["rotation_deg"] == pytest.approx(20.0, abs=1e-9)
    assert point["high"]["rotation_deg"] == pytest.approx(-160.0, abs=1e-9)
    assert point["low"]["ratio_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert point["low"]["improvement_db"] == pytest.approx(-20 * math.log10(abs(1 - polar(0.5, 20.0))), abs=1e-9)


def test_windows_of_the_products_meet_in_both_orders():
    wide = lobe_shape(top_db=3.0, top_mv=20.0, rotation_deg=2.0, rotation_per_mv=0.1)
    narrow = lobe_shape(top_db=0.5, top_mv=0.0, rotation_deg=-5.0, rotation_per_mv=0.3)
    first = window_of({"low": wide, "high": narrow})
    second = window_of({"low": narrow, "high": wide})
    assert first["window"] == pytest.approx(second["window"], abs=1e-9)
    assert first["low"] == pytest.approx(second["high"], abs=1e-9)
    assert first["window"][0] == pytest.approx(max(first["low"][0], first["high"][0]), abs=1e-4)
    assert first["window"][1] == pytest.approx(min(first["low"][1], first["high"][1]), abs=1e-4)
    assert first["low"] != pytest.approx(first["high"], abs=1e-3)


def test_lobe_short_of_the_residual_has_an_empty_window():
    short = {product: lobe_shape(top_db=-8.0, rotation_deg=-20.0) for product in SHAPES}
    found = window_of(short)
    assert found["window"] is None
    assert found["low"] is None and found["high"] is None
    assert found["best_db"] < 6


def test_window_reaching_the_end_of_the_sweep_fails():
    flat = {product: lobe_shape(top_db=0.0, top_mv=90.0, rotation_deg=0.0, rotation_per_mv=0.0) for product in SHAPES}
    with pytest.raises(phasor.MeasureError, match="end of the sweep"):
        window_of(flat)


def test_command_line_prints_window_top_codes_and_slice(tmp_path):
    result, figures = run(write_lobe_run(tmp_path / "run", SHAPES))
    assert result.returncode == 0, result.stderr
    truth = true_window(SHAPES)
    assert figures["lobe_window_low_v"] == pytest.approx(truth[0], abs=1e-4)
    assert figures["lobe_window_high_v"] == pytest.approx(truth[1], abs=1e-4)
    assert figures["lobe_window_mv"] == pytest.approx(1e3 * (truth[1] - truth[0]), abs=0.2)
    assert figures["lobe_points"] == len(OFFSETS_MV)
    assert figures["lobe_main_low_deg"] == pytest.approx(-166.0, abs=0.01)
    offsets = np.arange(OFFSETS_MV[0], OFFSETS_MV[-1], 1e-2)
    projection = np.array([relative(SHAPES["low"], offset).real for offset in offsets])
    top = int(np.argmax(projection))
    assert figures["lobe_top_low_db"] == pytest.approx(20 * math.log10(projection[top]), abs=0.01)
    assert figures["lobe_top_low_vb_aux"] == pytest.approx(HELD_V + 1e-3 * offsets[top], abs=2e-4)
    assert figures["lobe_top_low_deg"] == pytest.approx(SHAPES["low"](offsets[top])[1], abs=0.1)
    assert figures["lobe_from_low_mv_code4"] == pytest.approx(1e3 * (HELD_V - truth[0]), abs=0.2)
    assert figures["lobe_to_high_mv_code4"] == pytest.approx(1e3 * (truth[1] - HELD_V), abs=0.2)
    assert figures["lobe_from_low_mv_code5"] - figures["lobe_from_low_mv_code4"] == pytest.approx(3.87, abs=0.01)
    assert figures["lobe_slice_zero_v"] == pytest.approx(SLICE_ZERO_V, abs=1e-6)
    assert figures["lobe_slice_third_ua"] == pytest.approx(0.3377)

    edges = subprocess.run([sys.executable, str(SCRIPT), "confirm-at", "--dir", str(tmp_path)],
                           cwd=ROOT, capture_output=True, text=True)
    assert edges.returncode != 0 and "post.log: file not found" in edges.stderr
    (tmp_path / "post.log").write_text(result.stdout)
    edges = subprocess.run([sys.executable, str(SCRIPT), "confirm-at", "--dir", str(tmp_path)],
                           cwd=ROOT, capture_output=True, text=True)
    assert edges.returncode == 0, edges.stderr
    assert f"--at confirm_low={figures['lobe_window_low_v']:.5f}" in edges.stdout
    assert f"--at confirm_best={figures['lobe_best_vb_aux']:.5f}" in edges.stdout


def test_command_line_prints_an_empty_window_without_edges(tmp_path):
    short = {product: lobe_shape(top_db=-8.0, rotation_deg=-20.0) for product in SHAPES}
    result, figures = run(write_lobe_run(tmp_path / "run", short))
    assert result.returncode == 0, result.stderr
    assert figures["lobe_window_mv"] == 0
    assert "lobe_window_low_v" not in figures and "lobe_from_low_mv_code4" not in figures
    assert figures["lobe_top_low_db"] == pytest.approx(-8.0 + 20 * math.log10(math.cos(math.radians(20.0))), abs=0.05)

    (tmp_path / "post.log").write_text(result.stdout)
    edges = subprocess.run([sys.executable, str(SCRIPT), "confirm-at", "--dir", str(tmp_path)],
                           cwd=ROOT, capture_output=True, text=True)
    assert "--at confirm_low=0.00000 --at confirm_high=0.00000" in edges.stdout


@pytest.mark.parametrize("offsets, words", [
    ((-40,) + OFFSETS_MV[5:], "sweep starts at"),
    (OFFSETS_MV[:7], "not past it"),
])
def test_sweep_that_misses_the_lobe_fails(tmp_path, offsets, words):
    result, _ = run(write_lobe_run(tmp_path / "run", SHAPES, offsets=offsets))
    assert result.returncode != 0
    assert words in result.stderr


def test_missing_point_window_fails(tmp_path):
    folder = write_lobe_run(tmp_path / "run", SHAPES)
    (folder / "lobe_on_3.txt").unlink()
    result, _ = run(folder)
    assert result.returncode != 0
    assert "lobe_on_3.txt: file not found" in result.stderr


@pytest.mark.parametrize("old, new, words", [
    ("lobe_point3_vb_aux = 0.347700", "lobe_point3_vb_aux = 0.34x", "unparsed value"),
    ("lobe_point3_vb_aux = 0.347700", "lobe_point3_vb_aux 0.3477", "unparsed line"),
    ("lobe_point3_vb_aux = 0.347700", "lobe_point3_vb_aux = 0.3490", "not at the forced"),
    ("lobe_point3_vb_aux = 0.347700\n", "", "lacks its offset or its vb_aux"),
    ("lobe_held_vb_aux = 0.4077\n", "", "missing lobe_held_vb_aux"),
])
def test_garbled_deck_log_fails(tmp_path, old, new, words):
    folder = write_lobe_run(tmp_path / "run", SHAPES)
    text = (folder / "run.log").read_text()
    assert old in text
    (folder / "run.log").write_text(text.replace(old, new))
    result, _ = run(folder)
    assert result.returncode != 0
    assert words in result.stderr


def test_missing_slice_sweep_fails(tmp_path):
    folder = write_lobe_run(tmp_path / "run", SHAPES)
    (folder / "lobe_slice.txt").unlink()
    result, _ = run(folder)
    assert result.returncode != 0
    assert "lobe_slice.txt: file not found" in result.stderr


def test_slice_zero_in_both_directions_of_the_sweep_step():
    sweep = np.arange(-300, 401) * 1e-3
    gate = HELD_V + sweep
    current = -2 * (gate - SLICE_ZERO_V) ** 4
    assert phasor.slice_zero(sweep, current, HELD_V) == pytest.approx(SLICE_ZERO_V, abs=1e-6)
    with pytest.raises(phasor.MeasureError, match="not positive"):
        phasor.slice_zero(sweep, -current, HELD_V)


def write_confirm_run(folder, requests, forced=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "confirm_off.txt", window(MAIN["low"], MAIN["high"]))
    lines = [f"confirm_{name}_request = {value}" for name, value in requests.items()]
    for name, value in requests.items():
        if value > 0:
            on = {product: MAIN[product] * (1 - 0.5 * (1 if product == "low" else 0.25)) for product in MAIN}
            write_wrdata(folder / f"confirm_{name}.txt", window(on["low"], on["high"]))
            lines.append(f"confirm_{name}_vb_aux = {(forced or {}).get(name, value)}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_confirm_reads_the_worse_product(tmp_path):
    result, figures = run(write_confirm_run(tmp_path / "run", {"low": 0.39, "high": 0.42, "best": 0.405}), "confirm")
    assert result.returncode == 0, result.stderr
    assert figures["confirm_best_low_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert figures["confirm_best_high_db"] == pytest.approx(-20 * math.log10(0.875), abs=1e-3)
    assert figures["confirm_best_db"] == figures["confirm_best_high_db"]
    assert figures["confirm_low_vb_aux"] == pytest.approx(0.39)


def test_confirm_of_an_empty_window_runs_the_best_point_alone(tmp_path):
    result, figures = run(write_confirm_run(tmp_path / "run", {"low": 0, "high": 0, "best": 0.31}), "confirm")
    assert result.returncode == 0, result.stderr
    assert "confirm_low_db" not in figures
    assert "confirm_best_db" in figures


@pytest.mark.parametrize("requests, forced, words", [
    ({"low": 0.39, "high": 0.42, "best": 0.405}, {"high": 0.43}, "did not run at its requested"),
    ({"low": 0.39, "high": 0, "best": 0.405}, None, "one window edge without the other"),
    ({"low": 0, "high": 0, "best": 0}, None, "no vb_aux* to confirm"),
    ({"low": 0.39, "best": 0.405}, None, "missing confirm_high_request"),
])
def test_confirm_with_a_bad_request_fails(tmp_path, requests, forced, words):
    result, _ = run(write_confirm_run(tmp_path / "run", requests, forced), "confirm")
    assert result.returncode != 0
    assert words in result.stderr
