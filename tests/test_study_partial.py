import math

import klayout.db as db
import pytest

from welgen import tech
from welgen.blocks.sizing import POINTS
from welgen.study import partial as pt
from welgen.study import spiral as sp
from welgen.study.partial import PartialError, Segment
from welgen.study.spiral import Spiral


def bar(start, end, width=10.0, thickness=3.0):
    return Segment(start, end, width, thickness, "TopMetal2")


def point_sizes(design, inductor):
    return sp.for_point(POINTS[design][inductor])


def write_gds(spiral, folder):
    """The spiral's inductor2 alone in a GDS file, without PCell context."""
    spiral.drawn()
    layout = tech.new_layout()
    cell = layout.create_cell("inductor2", "SG13_dev", {
        "w": sp._um_text(spiral.width), "s": sp._um_text(spiral.space), "d": sp._um_text(spiral.diameter),
        "nr_r": int(spiral.turns)})
    assert cell is not None, "the SG13_dev library has no inductor2 PCell"
    path = folder / f"inductor2_w{spiral.width}_s{spiral.space}_d{spiral.diameter}_n{spiral.turns}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def read_top(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spirals")
    paths = {}

    def gds(spiral):
        if spiral not in paths:
            paths[spiral] = write_gds(spiral, folder)
        return paths[spiral]
    return gds


# CLOSED FORMS OF GROVER, WORKED IN THE COMMENTS

def test_single_bar():
    # l = 100 um, w = 10 um, t = 3 um
    # L = (mu0 / 2 pi) l [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]
    #   = 2e-7 (100e-6) [ln(200 / 13) + 0.5 + 0.2235 (0.13)]
    #   = 2e-11 [2.7333680 + 0.5 + 0.0290550] = 2e-11 (3.2624230) = 6.5248460e-11 H
    assert pt.bar_inductance(100.0, 10.0, 3.0) == pytest.approx(6.5248460e-11, rel=1e-7, abs=0)
    single = [bar((0.0, 0.0, 0.0), (100.0, 0.0, 0.0))]
    assert pt.loop_inductance(single) == pytest.approx(6.5248460e-11, rel=1e-7, abs=0)


def test_two_parallel_bars():
    # Equal filaments of l = 100 um at d = 20 um
    # M = (mu0 / 2 pi) l [asinh(l / d) - sqrt(1 + d^2 / l^2) + d / l]
    #   = 2e-11 [asinh(5) - sqrt(1.04) + 0.2] = 2e-11 [2.3124383 - 1.0198039 + 0.2] = 2.9852689e-11 H
    # Same way:     2 L + 2 M = 2 (6.5248460e-11) + 2 (2.9852689e-11) = 1.9020230e-10 H
    # Opposite way: 2 L - 2 M = 2 (6.5248460e-11) - 2 (2.9852689e-11) = 7.0791542e-11 H
    first = bar((0.0, 0.0, 0.0), (100.0, 0.0, 0.0))
    same = bar((0.0, 20.0, 0.0), (100.0, 20.0, 0.0))
    back = bar((100.0, 20.0, 0.0), (0.0, 20.0, 0.0))
    assert pt.mutual_inductance(first, same) == pytest.approx(2.9852689e-11, rel=1e-7, abs=0)
    assert pt.mutual_inductance(first, back) == pytest.approx(-2.9852689e-11, rel=1e-7, abs=0)
    assert pt.mutual_inductance(same, first) == pytest.approx(2.9852689e-11, rel=1e-7, abs=0)
    assert pt.loop_inductance([first, same]) == pytest.approx(1.9020230e-10, rel=1e-7, abs=0)
    assert pt.loop_inductance([first, back]) == pytest.approx(7.0791542e-11, rel=1e-7, abs=0)


def test_collinear_bars_sharing_an_end():
    # l = 100 um then m = 150 um on one line
    # M = (mu0 / 4 pi) [(l + m) ln(l + m) - l ln l - m ln m]
    #   = 1e-13 [1380.36523 - 460.51702 - 751.59529] = 1e-13 (168.25292) = 1.6825292e-11 H
    first = bar((0.0, 0.0, 0.0), (100.0, 0.0, 0.0))
    second = bar((100.0, 0.0, 0.0), (250.0, 0.0, 0.0))
    assert pt.mutual_inductance(first, second) == pytest.approx(1.6825292e-11, rel=1e-7, abs=0)


def test_bend_of_45_degrees():
    # Filaments of l = 100 um and m = 60 um meeting at a point, the current turning by 45 degrees,
    # so the two make 135 degrees and the far ends are R apart
    # R^2 = 100^2 + 60^2 + 2 (100)(60) cos 45 = 22085.28, R = 148.61118
    # M = (mu0 / 4 pi) 2 cos 45 [l atanh(m / (l + R)) + m atanh(l / (m + R))]
    #   = 1e-13 (1.4142136) [100 atanh(0.2413407) + 60 atanh(0.4793607)]
    #   = 1e-13 (1.4142136) [24.619727 + 31.329235] = 7.9123781e-12 H
    into = bar((100.0, 0.0, 0.0), (0.0, 0.0, 0.0))
    out = bar((0.0, 0.0, 0.0), (-60 * math.cos(math.pi / 4), 60 * math.sin(math.pi / 4), 0.0))
    assert pt.mutual_inductance(into, out) == pytest.approx(7.9123781e-12, rel=1e-6, abs=0)
    assert pt.mutual_inductance(out, into) == pytest.approx(7.9123781e-12, rel=1e-6, abs=0)


def test_crossing_at_right_angles_has_no_mutual():
    across = bar((50.0, -20.0, -5.3), (50.0, 20.0, -5.3))
    assert pt.mutual_inductance(bar((0.0, 0.0, 0.0), (100.0, 0.0, 0.0)), across) == 0.0


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, None, True])
def test_garbled_bar_raises(bad):
    with pytest.raises(PartialError):
        pt.bar_inductance(bad, 10.0, 3.0)
    with pytest.raises(PartialError):
        pt.bar_inductance(100.0, bad, 3.0)


def test_overlapping_filaments_raise():
    with pytest.raises(PartialError, match="overlap"):
        pt.mutual_inductance(bar((0.0, 0.0, 0.0), (100.0, 0.0, 0.0)), bar((50.0, 0.0, 0.0), (150.0, 0.0, 0.0)))
    with pytest.raises(PartialError, match="no length"):
        pt.mutual_inductance(bar((0.0, 0.0, 0.0), (0.0, 0.0, 0.0)), bar((0.0, 5.0, 0.0), (10.0, 5.0, 0.0)))
    with pytest.raises(PartialError, match="no segments"):
        pt.loop_inductance([])


# SQUARE LOOP

def test_square_loop():
    # Square of side a = 200 um on the centre line, bars of w = 10 um and t = 3 um, from Grover's
    # square of rectangular section: L = (2 mu0 / pi) a [ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726]
    #   = 8e-7 (200e-6) [ln(200 / 13) + 0.2235 (13 / 200) + 0.726]
    #   = 1.6e-10 [2.7333680 + 0.0145275 + 0.726] = 1.6e-10 (3.4738955) = 5.5582328e-10 H
    # The constant 0.726 is ln 2 + 1/2 - (ln(1 + sqrt 2) - sqrt 2 + 1) = 0.7259872 rounded, 4e-6 of the sum
    corners = [(0.0, 0.0, 0.0), (0.0, 200.0, 0.0), (200.0, 200.0, 0.0), (200.0, 0.0, 0.0)]
    sides = [bar(corners[index], corners[(index + 1) % 4]) for index in range(4)]
    assert pt.loop_inductance(sides) == pytest.approx(5.5582328e-10, rel=1e-5, abs=0)


# DRAWN SPIRALS

def test_path_of_a_drawn_spiral(drawn):
    spiral = point_sizes("classe_base", "l0")
    segments = pt.spiral_segments(drawn(spiral))

    assert {segment.layer for segment in segments} == {"TopMetal2", "TopMetal1"}
    for segment in segments:
        assert segment.width == pytest.approx(spiral.width, abs=0.02)
        assert segment.start[2] == (0.0 if segment.layer == "TopMetal2" else -pt.UNDERPASS_DEPTH)
    for before, after in zip(segments, segments[1:]):
        assert math.dist(before.end[:2], after.start[:2]) < 1e-6

    # Both ends are where the leads meet the inner turn, at the leads' centre lines
    first, last = segments[0], segments[-1]
    assert first.start[1] == last.end[1] == pytest.approx(
        30 + spiral.turns * spiral.width + (spiral.turns - 1) * spiral.space - spiral.width / 2, abs=0.01)
    assert first.start[0] == pytest.approx(-last.end[0])

    # Three crossings, each with a TopMetal1 underpass of three pieces
    assert sum(segment.layer == "TopMetal1" for segment in segments) == 3 * (spiral.turns - 1)


def test_cell_and_file_agree(drawn):
    spiral = point_sizes("classe_base", "l1")
    layout = db.Layout()
    layout.read(str(drawn(spiral)))
    assert pt.spiral_segments(layout.top_cell()) == pt.spiral_segments(drawn(spiral))


def test_placed_turned_and_mirrored(drawn):
    layout, child = read_top(drawn(point_sizes("classe_base", "l0")))
    parent = layout.create_cell("parent")
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.M45, db.Vector(12345, -6789))))
    assert pt.spiral_inductance(parent) == pytest.approx(pt.spiral_inductance(child), rel=1e-9, abs=0)


BASE_FIGURES = {
    "l0": "partial sum 23.942 nH against Wheeler 24.330 nH, ratio 0.984 (run ST3)",
    "l1": "partial sum 0.0710 nH against the loop 0.0731 nH, ratio 0.972 (run ST3)",
}


@pytest.mark.parametrize("inductor", ["l0", "l1"])
def test_classe_base_within_ten_percent(drawn, inductor, record_property):
    spiral = point_sizes("classe_base", inductor)
    partial = pt.spiral_inductance(drawn(spiral))
    model = spiral.inductance()
    record_property("partial_nH", partial * 1e9)
    record_property("model_nH", model * 1e9)
    print(f"classe_base {inductor}: partial {partial * 1e9:.4f} nH, model {model * 1e9:.4f} nH, "
          f"ratio {partial / model:.3f}")
    assert partial == pytest.approx(model, rel=0.10, abs=0), BASE_FIGURES[inductor]


# One turn as the search drew classe_l1, where Wheeler gave 0.1287 nH against the partial sum's 0.1074 nH,
# and two turns of other sizes. Wheeler misses the first two by more than 10%.
@pytest.mark.parametrize("sizes, wheeler_misses", [
    ((8.84, 5.0, 58.03, 1), True),
    ((5.0, 2.1, 60.0, 1), True),
    ((10.0, 5.0, 200.0, 1), False),
])
def test_single_turn_within_ten_percent(drawn, sizes, wheeler_misses, record_property):
    spiral = Spiral(*sizes)
    partial = pt.spiral_inductance(drawn(spiral))
    record_property("partial_nH", partial * 1e9)
    record_property("loop_nH", spiral.loop_inductance() * 1e9)
    record_property("wheeler_nH", spiral.wheeler_inductance() * 1e9)
    print(f"single turn {sizes}: partial {partial * 1e9:.4f} nH, loop {spiral.loop_inductance() * 1e9:.4f} nH, "
          f"Wheeler {spiral.wheeler_inductance() * 1e9:.4f} nH")
    assert spiral.inductance() == spiral.loop_inductance()
    assert partial == pytest.approx(spiral.inductance(), rel=0.10, abs=0)
    assert (partial != pytest.approx(spiral.wheeler_inductance(), rel=0.10, abs=0)) == wheeler_misses


def test_single_turn_check_catches_a_factor_of_two(drawn):
    spiral = point_sizes("classe_base", "l1")
    partial = pt.spiral_inductance(drawn(spiral))
    assert partial != pytest.approx(2 * spiral.inductance(), rel=0.10, abs=0)
    assert partial != pytest.approx(spiral.inductance() / 2, rel=0.10, abs=0)


@pytest.mark.parametrize("inductor", ["l0", "l1"])
def test_classe_bypass_for_information(drawn, inductor, record_property):
    spiral = point_sizes("classe_bypass", inductor)
    partial = pt.spiral_inductance(drawn(spiral))
    model = spiral.inductance()
    record_property("partial_nH", partial * 1e9)
    record_property("model_nH", model * 1e9)
    print(f"classe_bypass {inductor}: partial {partial * 1e9:.4f} nH, model {model * 1e9:.4f} nH, "
          f"ratio {partial / model:.3f}")
    assert math.isfinite(partial) and partial > 0


# WHEELER, WORKED IN THE COMMENTS

def test_wheeler_of_classe_base_l0(drawn):
    # w = 11.01, s = 5, d = 195.67, n = 8, diameters across flats
    # d_in = 195.67 um
    # d_out = 195.67 + 2 (8 - 1)(5 + 11.01 + 0.01) + 2 (11.01) = 195.67 + 224.28 + 22.02 = 441.97 um
    # d_avg = (195.67 + 441.97) / 2 = 318.82 um, rho = 246.30 / 637.64 = 0.3862681
    # L = 2.25 (4e-7 pi)(64)(318.82e-6) / (1 + 3.55 (0.3862681)) = 5.7692308e-8 / 2.3712518 = 2.4329895e-8 H
    spiral = point_sizes("classe_base", "l0")
    assert spiral.outer_diameter == pytest.approx(441.97)
    assert spiral.inductance() == pytest.approx(2.4329895e-8, rel=1e-6, abs=0)

    # The same diameters from the drawn centre lines of the inner and outer sides
    sides = [abs(segment.start[0]) for segment in pt.spiral_segments(drawn(spiral))
             if segment.layer == "TopMetal2" and segment.start[0] == segment.end[0]]
    assert 2 * min(sides) - spiral.width == pytest.approx(195.67, abs=0.01)
    assert 2 * max(sides) + spiral.width == pytest.approx(441.97, abs=0.01)


# INPUTS

def test_missing_gds_raises(tmp_path):
    with pytest.raises(PartialError, match="missing"):
        pt.spiral_inductance(tmp_path / "nothing.gds")


def test_gds_without_top_metal2_raises(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("inductor2")
    cell.shapes(layout.layer(*tech.TOPMETAL1)).insert(db.Box(0, 0, 10000, 100000))
    cell.shapes(layout.layer(*pt.IND)).insert(db.Box(-50000, -50000, 50000, 150000))
    path = tmp_path / "no_top_metal2.gds"
    layout.write(str(path))
    with pytest.raises(PartialError, match="no TopMetal2"):
        pt.spiral_inductance(path)


def test_garbled_gds_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a GDS file\n")
    with pytest.raises(PartialError, match="cannot be read"):
        pt.spiral_inductance(path)


@pytest.mark.parametrize("source", [None, 42, ["a.gds"]])
def test_source_of_wrong_kind_raises(source):
    with pytest.raises(PartialError, match="neither"):
        pt.spiral_inductance(source)


def test_gds_without_marker_raises(drawn):
    layout, cell = read_top(drawn(point_sizes("classe_base", "l1")))
    cell.clear(layout.find_layer(*pt.IND))
    with pytest.raises(PartialError, match="IND"):
        pt.spiral_inductance(cell)


def test_broken_turn_raises(drawn):
    layout, cell = read_top(drawn(point_sizes("classe_base", "l0")))
    index = layout.find_layer(*tech.TOPMETAL2)
    cut = db.Region(cell.shapes(index)) - db.Region(db.Box(100000, 0, 300000, 600000))
    cell.clear(index)
    cell.shapes(index).insert(cut)
    with pytest.raises(PartialError, match="one path"):
        pt.spiral_inductance(cell)


def test_lost_underpass_raises(drawn):
    layout, cell = read_top(drawn(point_sizes("classe_base", "l0")))
    index = layout.find_layer(*tech.TOPMETAL1)
    leads = db.Region(cell.shapes(index)).interacting(db.Region(db.Box(-600000, -1000, 600000, 0)))
    assert leads.count() == 2
    cell.clear(index)
    cell.shapes(index).insert(leads)
    with pytest.raises(PartialError, match="one path"):
        pt.spiral_inductance(cell)
