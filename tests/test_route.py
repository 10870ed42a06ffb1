import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from kaot.route import first_track, row_index, track_index, tracks_inside, vertical_link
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
