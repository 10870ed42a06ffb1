import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from kaot.route import (first_track, horizontal_link, row_index, side_link, track_above, track_below, track_index,
                        tracks_inside, vertical_link)
from kaot.tech import grids


def bar(x0, x1, y, net="N"):
    return Pin(xy=np.array([[x0, y - 150], [x1, y + 150]]), layer=["met2", "pin"], netname=net)


def test_tracks_and_rows():
    grid = grids.routing()["met3_met2"]
    assert tracks_inside(grid, 0, 4000, 0) == [0, 1, 2, 3, 4]
    assert tracks_inside(grid, 300, 3900, 0) == [1, 2, 3]
    assert row_index(grid, bar(0, 2000, 230 + 3 * 460)) == 3
    assert track_index(grid.hgrid, 231) is None
    assert first_track(grid, bar(300, 4000, 230)) == 1


def test_bar_off_track_refused():
    with pytest.raises(ValueError, match="not centred on a track"):
        row_index(grids.routing()["met3_met2"], bar(0, 2000, 240))


def test_link_needs_a_shared_track():
    design = Design(name="t", libname="kaot")
    grid = grids.routing()["met3_met2"]
    with pytest.raises(ValueError, match="share no track"):
        vertical_link(design, grid, bar(0, 900, 230), bar(1400, 3000, 1150))
    vertical_link(design, grid, bar(0, 2000, 230), bar(0, 2000, 1150))
    wires = [obj for _, obj in design.items() if getattr(obj, "layer", [None])[0] == "met3"]
    assert len(wires) == 1


def wires(design, layer):
    """centre lines of the routed wires on a layer"""
    found = []
    for _, obj in design.items():
        if getattr(obj, "layer", [None])[0] == layer and not hasattr(obj, "native_elements"):
            xy = np.sort(np.asarray(obj.xy), axis=0)
            found.append((int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1])))
    return sorted(found)


def vias(design):
    return sorted((int(obj.xy[0]), int(obj.xy[1])) for _, obj in design.items() if hasattr(obj, "native_elements"))


@pytest.mark.parametrize("value, below, above", [(229, -1, 0), (230, 0, 0), (231, 0, 1), (1150, 1, 1), (1151, 1, 2)])
def test_track_below_and_above(value, below, above):
    axis = grids.routing()["met3_met2"].vgrid
    assert track_below(axis, value) == below
    assert track_above(axis, value) == above


@pytest.mark.parametrize("m_to, start", [(8, 2990), (0, 690)])
def test_horizontal_link_extends_either_way(m_to, start):
    # the bar covers the tracks at 690 to 2990, and the wire starts at the one nearest the target
    design = Design(name="t", libname="kaot")
    grid = grids.routing()["met1_met2"]
    horizontal_link(design, grid, bar(600, 3300, 690), m_to, via_end=True)
    end = 230 + 460 * m_to
    assert wires(design, "met2") == [(min(start, end), 690, max(start, end), 690)]
    assert vias(design) == [(end, 690)]


def test_horizontal_link_refuses_a_track_under_the_bar():
    design = Design(name="t", libname="kaot")
    with pytest.raises(ValueError, match="nothing to extend"):
        horizontal_link(design, grids.routing()["met1_met2"], bar(600, 3300, 690), 3)


def test_horizontal_link_refuses_a_bar_between_tracks():
    design = Design(name="t", libname="kaot")
    with pytest.raises(ValueError, match="covers no vertical track"):
        horizontal_link(design, grids.routing()["met1_met2"], bar(240, 680, 690), 5)


def test_side_link_joins_bars_that_share_no_track():
    design = Design(name="t", libname="kaot")
    routing = grids.routing()
    low, high = bar(2000, 2400, 230, "A"), bar(5000, 5400, 1610, "A")
    side_link(design, routing["met1_met2"], routing["met3_met2"], low, high, 0)
    assert wires(design, "met3") == [(230, 230, 230, 1610)]
    assert wires(design, "met2") == [(230, 230, 2070, 230), (230, 1610, 5290, 1610)]
    assert vias(design) == [(230, 230), (230, 1610)]


def test_side_link_column_must_be_a_bar_track():
    design = Design(name="t", libname="kaot")
    routing = grids.routing()
    with pytest.raises(ValueError, match="not a vertical track"):
        side_link(design, routing["met3_met2"], routing["met1_met2"], bar(0, 900, 230), bar(0, 900, 690), 1)
