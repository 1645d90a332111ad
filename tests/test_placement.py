import math
import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "layout")]

import placement  # noqa: E402
from placement import PlacementError  # noqa: E402
from trim.procedure import CODES, SPAN, ratio  # noqa: E402

SCRIPT = ROOT / "layout" / "shrike_core.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
SWAP = ROOT / "tests" / "faults" / "pair_half_swap.patch"
WRONG_LEG = ROOT / "tests" / "faults" / "layout_wrong_leg.patch"

# LIMITS
# The trim-step row allows 2.5 mV and 100 mismatch samples reach 2.38 mV at tt, which
# leaves about 0.1 LSB of a 1.25 mV step, and a gradient may take half of it.
STEP_LSB = 0.05
# A tenth of the half LSB that the core's own row allows at code 16.
RATIO_LSB = 0.05
# A tenth of the 0.7 mV pair offset sigma.
PAIR_MV = 0.07
# The error budget leaves 0.43 mV at ss_cold (3.57 of 4 mV), and the bow may take under half.
BOW_MV = 0.2


def draw(script, path):
    subprocess.run([PYTHON, str(script), str(path)], cwd=script.parent, check=True)
    return path


def patched_copy(patch, folder):
    (folder / "layout").mkdir(parents=True)
    shutil.copy(SCRIPT, folder / "layout" / "shrike_core.py")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return draw(folder / "layout" / "shrike_core.py", folder / "shrike_core.gds")


@pytest.fixture(scope="module")
def gds_path(tmp_path_factory):
    return draw(SCRIPT, tmp_path_factory.mktemp("gds") / "shrike_core.gds")


@pytest.fixture(scope="module")
def drawn(gds_path):
    return placement.read(gds_path)


@pytest.fixture(scope="module")
def found(drawn):
    return placement.figures(drawn)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    return placement.read(patched_copy(SWAP, tmp_path_factory.mktemp("swap")))


def offset_failures(layout_placement):
    """(direction, pair) of every pair offset beyond the limit."""
    return {(name, n) for name, gradient in placement.directions(placement.VTH_GRADIENT).items()
            for n, pair in layout_placement.pairs.items()
            if abs(placement.pair_offset(pair["A"], pair["B"], gradient)) * 1e3 > PAIR_MV}


def counts(layout_placement):
    return ({group: len(points) for group, points in layout_placement.mirror.items()},
            {n: (len(pair["A"]), len(pair["B"])) for n, pair in layout_placement.pairs.items()},
            len(layout_placement.string), layout_placement.dummies)


# DRAWN ROLES
def test_counts_match_the_schematic(drawn):
    mirror, pairs, string, dummies = counts(drawn)
    assert mirror == {"D": 49, "O": 48, "LEG0": 1, "LEG1": 2, "LEG2": 4, "LEG3": 8, "LEG4": 16}
    assert pairs == {n: (2, 2) for n in range(8)}
    assert string == 14
    # ring of 52 around the mirror, two per pair row, one at each end of the string
    assert dummies == 52 + 16 + 2


def test_every_pair_is_drawn_abba(drawn):
    for n, pair in drawn.pairs.items():
        row = sorted([(x, "A") for x, _ in pair["A"]] + [(x, "B") for x, _ in pair["B"]])
        assert "".join(role for _, role in row) == "ABBA", n
        assert len({y for _, y in pair["A"] + pair["B"]}) == 1, n


def test_string_runs_in_order_at_one_pitch(drawn):
    assert drawn.nodes[0] == "STRLO" and drawn.nodes[7] == "VREF" and drawn.nodes[14] == "STRHI"
    steps = [(b[0] - a[0], b[1] - a[1]) for a, b in zip(drawn.string, drawn.string[1:])]
    assert all(step == pytest.approx(steps[0]) for step in steps)
    assert steps[0][1] > 0


def test_nominal_ratio_follows_the_trim_law(drawn):
    for code in range(CODES):
        assert placement.mirror_ratio(drawn.mirror, code) == pytest.approx(ratio(code), rel=1e-12)


# GRADIENT FIGURES
def test_mirror_ratio_error_within_limit(found):
    for name, figures in found.items():
        codes, steps = figures["codes"], figures["steps"]
        assert all(abs(codes[code]) < RATIO_LSB for code in (15, 16, 17)), name
        assert abs(placement.worst(codes)[1]) < RATIO_LSB, name
        assert abs(placement.worst(steps)[1]) < STEP_LSB, name


def test_pair_offsets_within_limit(drawn):
    assert offset_failures(drawn) == set()


def test_string_bow_within_limit(found):
    for name, figures in found.items():
        assert max(abs(bow) for bow in figures["bow"].values()) * 1e3 < BOW_MV, name


# PLANTED SWAP
def test_swapped_halves_fail_the_offset_check_for_their_pair_alone(drawn, swapped):
    assert counts(swapped) == counts(drawn)
    assert {n for _, n in offset_failures(swapped)} == {3}
    offset = placement.pair_offset(swapped.pairs[3]["A"], swapped.pairs[3]["B"], (placement.VTH_GRADIENT, 0))
    assert offset == pytest.approx(placement.VTH_GRADIENT * 9.8, rel=0.01)


# KNOWN ANSWERS
G = 0.05e-3


def test_split_pair_offset_has_the_gradient_sign_in_both_orders():
    left, right = [(0.0, 0.0)] * 2, [(10.0, 0.0)] * 2
    assert placement.pair_offset(left, right, (G, 0)) == pytest.approx(-0.5e-3, rel=1e-9)
    assert placement.pair_offset(right, left, (G, 0)) == pytest.approx(0.5e-3, rel=1e-9)
    assert placement.pair_offset(left, right, (0, G)) == 0


def test_cross_quad_pair_has_no_offset():
    a, b = [(0.0, 0.0), (10.0, 10.0)], [(10.0, 0.0), (0.0, 10.0)]
    for gradient in ((G, 0), (0, G), (-G, 0)):
        assert placement.pair_offset(a, b, gradient) == pytest.approx(0, abs=1e-15)


def test_abba_row_leaves_only_the_exponential_curvature():
    pitch, n_ut = 9.8, placement.PAIR_N_UT
    a, b = [(-1.5 * pitch, 0), (1.5 * pitch, 0)], [(-0.5 * pitch, 0), (0.5 * pitch, 0)]
    half = G * pitch / n_ut
    expected = -n_ut * (math.log(math.cosh(1.5 * half)) - math.log(math.cosh(0.5 * half)))
    assert placement.pair_offset(a, b, (G, 0)) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(-(G * pitch) ** 2 / n_ut, rel=0.01)


def mirror_at(places):
    """Schematic counts, every group at the origin except those given in places."""
    return {group: [places.get(group, (0.0, 0.0))] * count for group, count in placement.MIRROR_COUNTS.items()}


def test_mirror_at_one_point_has_no_error():
    codes, steps = placement.mirror_errors(mirror_at({}), (G, G))
    assert max(map(abs, codes + steps)) < 1e-12


def test_mirror_side_moved_away_gives_a_signed_error_in_both_orders():
    distance = 36.0
    weight = math.exp(-G * distance / placement.MIRROR_N_UT)
    slope = (ratio(17) - ratio(15)) / 2
    errors = {}
    for group, moved_ratio in (("O", (48 * weight + 16) / 64), ("D", 64 / (49 * weight + 15))):
        codes, _ = placement.mirror_errors(mirror_at({group: (distance, 0.0)}), (G, 0))
        assert codes[16] == pytest.approx((moved_ratio - 1) / slope, rel=1e-9)
        errors[group] = codes[16]
    assert errors["O"] < -0.9 and errors["D"] > 0.9


def test_moved_top_leg_spoils_the_middle_step_with_either_sign():
    for sign in (1, -1):
        weight = math.exp(-sign * G * 36.0 / placement.MIRROR_N_UT)
        _, steps = placement.mirror_errors(mirror_at({"LEG4": (36.0, 0.0)}), (sign * G, 0))
        expected = ((48 + 16 * weight) / 64 - 63 / (49 + 16 * weight)) / (ratio(16) - ratio(15)) - 1
        assert placement.worst(steps) == (15, pytest.approx(expected, rel=1e-9))
        assert math.copysign(1, expected) == -sign


def test_worst_picks_the_largest_magnitude_in_both_orders():
    values = [0.1, -0.3, 0.2, 0.25]
    assert placement.worst(values) == (1, -0.3)
    assert placement.worst(values[::-1]) == (2, -0.3)
    assert placement.worst([-0.1, 0.3, -0.2]) == (1, 0.3)


def test_string_bow_of_a_linear_gradient():
    pitch, gradient = 4.8, 1e-4
    units = [(0.0, pitch * k) for k in range(14)]
    bow = placement.string_bow(units, (0, gradient))
    # R_k = 1 + e (k - 6.5) bends node j by SPAN e j (j - 14) / 28
    for node in range(15):
        assert bow[node] == pytest.approx(SPAN * gradient * pitch * node * (node - 14) / 28, abs=1e-12)
    assert bow[7] == pytest.approx(-75.6e-6, rel=1e-3)
    assert placement.string_bow(units[::-1], (0, gradient))[7] == pytest.approx(-bow[7], rel=1e-9)
    assert max(map(abs, placement.string_bow(units, (gradient, 0)))) < 1e-15


# BAD INPUT
def test_missing_gds_fails(tmp_path):
    with pytest.raises(PlacementError, match="no layout"):
        placement.read(tmp_path / "none.gds")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "placement.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no layout" in result.stderr


@pytest.mark.parametrize("cut", [None, 2000])
def test_garbled_gds_fails(gds_path, tmp_path, cut):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 50 if cut is None else gds_path.read_bytes()[:cut])
    with pytest.raises(PlacementError, match="not a readable GDS"):
        placement.read(path)


@pytest.mark.parametrize("name, message", [("shrike_core", "pins missing"), ("other", "not shrike_core alone")])
def test_gds_without_the_core_fails(tmp_path, name, message):
    layout = db.Layout()
    layout.create_cell(name)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(PlacementError, match=message):
        placement.read(path)


@pytest.mark.parametrize("role, message", [
    ("O", r"mirror units .*'O': 47"),
    ("A5", r"pair 5 has 1 A and 2 B halves"),
    ("string 9", r"string units continue from"),
])
def test_a_missing_device_fails(drawn, gds_path, tmp_path, role, message):
    x, y = next((x, y) for _, x, y, name in drawn.roles if name == role)
    layout = db.Layout()
    layout.read(str(gds_path))
    point = db.DPoint(x, y)
    top = layout.top_cell()
    hits = [inst for inst in top.each_inst()
            if inst.cell.name.startswith(("nmosHV", "pmosHV", "rppd")) and inst.dbbox().contains(point)]
    assert len(hits) == 1
    hits[0].delete()
    path = tmp_path / "cut.gds"
    layout.write(str(path))
    with pytest.raises(PlacementError, match=message):
        placement.read(path)


def test_leg_on_the_wrong_track_fails_the_count(tmp_path):
    with pytest.raises(PlacementError, match=r"'LEG1': 0, 'LEG2': 6"):
        placement.read(patched_copy(WRONG_LEG, tmp_path))


def test_roles_cover_every_device(drawn):
    roles = Counter(name.split()[0] if name.startswith(("string", "switch")) else name
                    for _, _, _, name in drawn.roles)
    assert roles["switch"] == 10 and roles["string"] == 14
    assert sum(roles.values()) == 128 + 32 + 14 + 10 + 70
