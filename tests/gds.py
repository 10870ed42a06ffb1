import klayout.db as kdb

from kaot.geometry import check_cell
from kaot.tech.layers import DRAWING


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def layers_of(layout, cell):
    """(layer, datatype) of every layer with a shape in the cell itself"""
    return {(layout.get_info(i).layer, layout.get_info(i).datatype)
            for i in layout.layer_indexes() if not cell.shapes(i).is_empty()}


def labels_of(layout, cell):
    """(layer, datatype) of every label in the cell itself, by its text"""
    found = {}
    for i in layout.layer_indexes():
        for shape in cell.shapes(i).each():
            if shape.is_text():
                info = layout.get_info(i)
                found[shape.text_string] = (info.layer, info.datatype)
    return found


def flat(layout, cell, layer):
    """the merged shapes of one drawing layer in the cell and everything below it"""
    index = layout.find_layer(*DRAWING[layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def assert_rings_guard_their_blocks(layout, cell_name, pfet_cells, nfet_cells):
    """the top cell places two blocks and no device, each block one ring with the devices of its kind"""
    top = layout.cell(cell_name)
    placed = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert len(placed) == 2 and all(name.startswith(f"{cell_name}_") for name in placed)
    kinds = {}
    for instance in top.each_inst():
        block = layout.cell(instance.cell_index)
        children = [layout.cell(child.cell_index).name for child in block.each_inst()]
        rings = [name for name in children if name.startswith("ring_")]
        assert len(rings) == 1, block.name
        kind = rings[0].split("_")[1]
        devices = {name for name in children if name.startswith("mos_")}
        assert devices and {name.split("_")[1] for name in devices} == {"p" if kind == "nwell" else "n"}
        kinds[kind] = devices
    assert kinds["nwell"] == set(pfet_cells)
    assert kinds["psub"] == set(nfet_cells)


def assert_two_ring_cell_builds(cell, folder, gds, ports):
    """a built cell of two guarded blocks passes the geometry check with both rings, alone at the top,
    with every port labelled"""
    assert check_cell(folder, cell.name) == ([], sorted([cell.nwell_ring.cellname, cell.psub_ring.cellname]))
    layout = read(gds)
    assert [top.name for top in layout.top_cells()] == [cell.name]
    assert set(labels_of(layout, layout.cell(cell.name))) == set(ports)
