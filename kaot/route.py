import numpy as np
from laygo2.object.physical import Pin

from kaot.tech.grids import VIAS


def _span(pin):
    xy = np.sort(np.asarray(pin.xy), axis=0)
    return xy[0], xy[1]


def _pitch_offset(axis):
    """pitch and first track of a one-element OneDimGrid"""
    return int(axis.range[1] - axis.range[0]), int(axis.elements[0]) + int(axis.range[0])


def track_index(axis, value):
    """index of the track at value, or None when value is off the tracks"""
    pitch, offset = _pitch_offset(axis)
    index, rest = divmod(int(value) - offset, pitch)
    return None if rest else index


def track_below(axis, value):
    """index of the last track at or below value"""
    pitch, offset = _pitch_offset(axis)
    return (int(value) - offset) // pitch


def track_above(axis, value):
    """index of the first track at or above value"""
    pitch, offset = _pitch_offset(axis)
    return -((offset - int(value)) // pitch)


def coordinate(axis, index):
    """position in nm of the track index of a one-element OneDimGrid"""
    pitch, offset = _pitch_offset(axis)
    return offset + index * pitch


def tracks_inside(grid, low, high, margin):
    """indices of the grid's vertical tracks whose centre lies in [low + margin, high - margin]"""
    pitch, _ = _pitch_offset(grid.vgrid)
    first = (int(low) + margin - coordinate(grid.vgrid, 0)) // pitch
    found = []
    m = first - 1
    while coordinate(grid.vgrid, m) <= high - margin:
        if coordinate(grid.vgrid, m) >= low + margin:
            found.append(m)
        m += 1
    return found


def first_track(grid, pin):
    """the leftmost vertical track of the grid under a horizontal bar"""
    (x0, _), (x1, _) = _span(pin)
    return tracks_inside(grid, x0, x1, 0)[0]


def row_index(grid, pin):
    """horizontal track index of a bar pin, which must sit centred on a track"""
    low, high = _span(pin)
    centre = (low[1] + high[1]) // 2
    n = track_index(grid.hgrid, centre)
    if n is None:
        raise ValueError(f"pin {pin.netname} at y = {centre} nm is not centred on a track of {grid.name}")
    return n


def vertical_link(design, grid, pin_a, pin_b, choose=0):
    """join two horizontal bars by a wire on the grid's vertical layer, with a via at each end"""
    (ax0, _), (ax1, _) = _span(pin_a)
    (bx0, _), (bx1, _) = _span(pin_b)
    cut = _via(grid)
    margin = VIAS[cut][2] // 2 + VIAS[cut][3][0]
    tracks = tracks_inside(grid, max(ax0, bx0), min(ax1, bx1), margin)
    if not tracks:
        raise ValueError(f"bars {pin_a.netname} and {pin_b.netname} share no track of {grid.name}")
    m = tracks[choose if choose >= 0 else len(tracks) + choose]
    na, nb = row_index(grid, pin_a), row_index(grid, pin_b)
    return design.route(grid=grid, mn=[[m, na], [m, nb]], via_tag=[True, True])


def horizontal_link(design, grid, pin, m_to, via_end=True):
    """extend a horizontal bar along its track to vertical track m_to, with a via there"""
    (x0, _), (x1, _) = _span(pin)
    n = row_index(grid, pin)
    inside = tracks_inside(grid, x0, x1, 0)
    if not inside:
        raise ValueError(f"bar {pin.netname} covers no vertical track of {grid.name}")
    x_to = coordinate(grid.vgrid, m_to)
    if x0 <= x_to <= x1:
        raise ValueError(f"track {m_to} of {grid.name} lies under bar {pin.netname}, so there is nothing to extend")
    m_from = inside[0] if x_to < x0 else inside[-1]
    return design.route(grid=grid, mn=[[m_from, n], [m_to, n]], via_tag=[False, via_end])


def side_link(design, bars, joins, pin_a, pin_b, column):
    """join two bars through a vertical wire on column, a track of the joins grid beside both

    Each bar is extended along its own track on the bars grid, whose vertical tracks must
    include the column, and the vertical wire drops a via onto each extension.
    """
    x = coordinate(joins.vgrid, column)
    m = track_index(bars.vgrid, x)
    if m is None:
        raise ValueError(f"column {column} of {joins.name} is not a vertical track of {bars.name}")
    for pin in (pin_a, pin_b):
        horizontal_link(design, bars, pin, m, via_end=False)
    na, nb = row_index(joins, pin_a), row_index(joins, pin_b)
    return design.route(grid=joins, mn=[[column, na], [column, nb]], via_tag=[True, True])


def _via(grid):
    return grid.viamap[0, 0].name.replace("via_", "", 1)


def label(design, net, pin, layer=None):
    """a port of the top cell, labelled on the metal of the given pin shape"""
    metal = layer or pin.layer[0]
    design.append(Pin(xy=np.asarray(pin.xy), layer=[metal, "pin"], netname=net, name=f"port_{net}"))
