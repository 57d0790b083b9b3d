"""XOR of one cell in two GDS files, on every layer and datatype, texts included.

Usage: xor_gds.py A.gds B.gds CELL

We flatten both copies of CELL and merge each layer before the XOR, so only
drawn area counts and not how it is cut into shapes. Texts match when string,
layer and position agree. The exit status is 0 for no difference, 1 for a
difference and 2 when the files cannot be compared.
"""

import sys
from collections import Counter

try:
    import klayout.db as db
except ImportError as error:
    print(f"xor_gds: cannot import klayout.db: {error}")
    sys.exit(2)


class Unusable(Exception):
    pass


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unusable(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise Unusable(f"{path} has no cell {name}")
    return layout, cell


def layer_keys(layout):
    keys = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        keys.add((info.layer, info.datatype))
    return keys


def flat_layer(layout, cell, key, scale):
    """Merged area and text multiset of one layer, in the common database unit."""
    region = db.Region()
    texts = Counter()
    index = layout.find_layer(db.LayerInfo(*key))
    if index is None:
        return region, texts

    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
    region = db.Region(shapes).transformed(scale).merged()

    labels = cell.begin_shapes_rec(index)
    labels.shape_flags = db.Shapes.STexts
    while not labels.at_end():
        text = labels.shape().text.transformed(scale * labels.trans())
        texts[(text.string, text.x, text.y)] += 1
        labels.next()
    return region, texts


def scale_to(layout, unit):
    factor = layout.dbu / unit
    if abs(factor - round(factor)) > 1e-9:
        raise Unusable(f"database units {layout.dbu} and {unit} um have no integer ratio")
    return db.ICplxTrans(round(factor), 0, False, 0, 0)


def describe_texts(texts, unit):
    return ", ".join(
        f"'{string}' at ({x * unit:.4g}, {y * unit:.4g})"
        for (string, x, y), count in sorted(texts.items())
        for _ in range(count)
    )


def compare(path_a, path_b, name):
    layout_a, cell_a = load(path_a, name)
    layout_b, cell_b = load(path_b, name)
    unit = min(layout_a.dbu, layout_b.dbu)
    scale_a = scale_to(layout_a, unit)
    scale_b = scale_to(layout_b, unit)

    compared = 0
    differing = set()
    text_count = 0
    for key in sorted(layer_keys(layout_a) | layer_keys(layout_b)):
        region_a, texts_a = flat_layer(layout_a, cell_a, key, scale_a)
        region_b, texts_b = flat_layer(layout_b, cell_b, key, scale_b)
        if region_a.is_empty() and region_b.is_empty() and not texts_a and not texts_b:
            continue
        compared += 1
        text_count += sum(texts_a.values())
        layer = f"{key[0]}/{key[1]}"

        # area
        difference = region_a ^ region_b
        if not difference.is_empty():
            differing.add(key)
            area = difference.area() * unit * unit
            box = difference.bbox().to_dtype(unit)
            print(
                f"{layer:8} area {area:.6f} um2 in "
                f"({box.left:.4g}, {box.bottom:.4g}; {box.right:.4g}, {box.top:.4g}) um"
            )

        # texts
        only_a = texts_a - texts_b
        only_b = texts_b - texts_a
        if only_a or only_b:
            differing.add(key)
            parts = []
            if only_a:
                parts.append(f"only in A: {describe_texts(only_a, unit)}")
            if only_b:
                parts.append(f"only in B: {describe_texts(only_b, unit)}")
            print(f"{layer:8} texts {'; '.join(parts)}")

    if compared == 0:
        raise Unusable(f"cell {name} is empty in both files")
    print(f"xor_gds: {name}: {len(differing)} of {compared} layers differ, {text_count} texts in A")
    return 1 if differing else 0


def main(arguments):
    if len(arguments) != 3:
        print("usage: xor_gds.py A.gds B.gds CELL")
        return 2
    try:
        return compare(*arguments)
    except Unusable as error:
        print(f"xor_gds: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
