import pytest

from checkercell.cells import diffpair
from checkercell.magic import Rect
from checkercell.rows import CUT_WIDTH, Track


def shapes(script):
    """Painted and labelled rectangles of a layout script, as (layer, text, rect)."""
    found = []
    box = None
    for line in script.lines:
        words = line.split()
        if words[0] == "box":
            box = Rect(*map(float, words[1:5]))
        elif words[0] == "paint":
            found.append((words[1], None, box))
        elif words[0] == "label":
            found.append((words[3], words[1], box))
    return found


def painted(script, layer):
    return [rect for kind, text, rect in shapes(script) if kind == layer and text is None]


def label(script, net):
    [(layer, rect)] = [(kind, rect) for kind, text, rect in shapes(script) if text == net]
    return layer, rect


def layout(tmp_path_factory, **fields):
    params = diffpair.DiffpairParams(name="strap", **fields)
    return params, diffpair.layout(params, tmp_path_factory.mktemp("run")).script


@pytest.fixture(scope="module")
def abba(tmp_path_factory):
    return layout(tmp_path_factory, style="abba")


@pytest.fixture(scope="module")
def abba_four(tmp_path_factory):
    return layout(tmp_path_factory, style="abba", units=4)


@pytest.fixture(scope="module")
def quad(tmp_path_factory):
    return layout(tmp_path_factory)


def placed(script):
    """Unit name to the x of its origin, from the placements of the script."""
    origins = {}
    lines = script.lines
    for index, line in enumerate(lines):
        if line.startswith("identify "):
            origins[line.split()[1]] = float(lines[index - 2].split()[1])
    return origins


def gaps(params, script):
    # the device cell is symmetric about its origin, so a gap's middle lies halfway between origins
    units = diffpair.rows(params)[0].units[1:-1]
    origins = placed(script)
    return units, [(origins[a.name] + origins[b.name]) / 2 for a, b in zip(units, units[1:])]


def within_rows(script, layer):
    """Rectangles of a layer between the first and last unit, which leaves out the spines."""
    origins = placed(script).values()
    return [rect for rect in painted(script, layer) if min(origins) < rect.cx < max(origins)]


def test_abba_tail_fed_between_each_pair(abba):
    params, script = abba
    units, middles = gaps(params, script)
    feeds = [rect.cx for rect in within_rows(script, "via3")]
    assert [u.gate for u in units] == ["inp", "inn", "inn", "inp"]
    assert sorted(feeds) == pytest.approx([middles[0], middles[2]])


def test_abba_feeds_mirror_about_the_port(abba):
    _, script = abba
    layer, port = label(script, "tail")
    feeds = sorted(rect.cx for rect in within_rows(script, "via3"))
    assert layer == "metal4"
    assert feeds[0] + feeds[1] == pytest.approx(2 * port.cx)
    assert any(rect.x0 < feeds[0] and rect.x1 > feeds[1] for rect in painted(script, "metal4"))


def test_abba_tail_track_split_between_pairs(abba_four):
    params, script = abba_four
    units, middles = gaps(params, script)
    _, port = label(script, "tail")
    pieces = sorted((rect for rect in painted(script, "metal3")
                     if rect.y0 == port.y0 and rect.y1 == port.y1 and rect.width > 1.0),
                    key=lambda rect: rect.x0)
    assert [u.gate for u in units] == ["inp", "inn", "inp", "inn", "inn", "inp", "inn", "inp"]
    assert len(pieces) == 4
    cuts = [(left.x1 + right.x0) / 2 for left, right in zip(pieces, pieces[1:])]
    assert cuts == pytest.approx([middles[1], middles[3], middles[5]])
    feeds = [rect.cx for rect in within_rows(script, "via3")]
    assert sorted(feeds) == pytest.approx([middles[0], middles[2], middles[4], middles[6]])


def test_quad_tail_unchanged(quad):
    _, script = quad
    layer, _ = label(script, "tail")
    assert layer == "metal3"
    assert within_rows(script, "via3") == []
    assert within_rows(script, "metal4") == []


def test_row_that_is_not_in_pairs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(diffpair, "centroid_pattern", lambda a, b: "AABB")
    with pytest.raises(ValueError, match="A B pairs"):
        diffpair.layout(diffpair.DiffpairParams(name="strap", style="abba"), tmp_path)


@pytest.mark.parametrize("cuts", [[3.0, 7.0], [7.0, 3.0]], ids=["sorted", "reversed"])
def test_track_pieces_skip_each_cut(cuts):
    track = Track("tail", Rect(0.0, 0.0, 10.0, 0.8), list(cuts))
    edges = [x for piece in track.pieces() for x in (piece.x0, piece.x1)]
    half = CUT_WIDTH / 2
    assert edges == pytest.approx([0.0, 3.0 - half, 3.0 + half, 7.0 - half, 7.0 + half, 10.0])


def test_track_without_cuts_is_one_piece():
    track = Track("tail", Rect(0.0, 0.0, 10.0, 0.8))
    assert track.pieces() == [track.rect]
