import klayout.db as kdb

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
