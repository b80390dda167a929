import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    pass


def read(path):
    if not Path(path).is_file():
        raise LayoutError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if not layout.top_cells():
        raise LayoutError(f"{path} holds no cell")
    return layout


def layers(layout):
    return {(info.layer, info.datatype): index
            for index, info in zip(layout.layer_indexes(), layout.layer_infos())}


def shapes(cell, index):
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(cell, index):
    found = Counter()
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        if iterator.shape().is_text():
            text = iterator.shape().text.transformed(iterator.trans())
            found[(text.string, text.x, text.y)] += 1
        iterator.next()
    return found


def compare(first, second):
    """Printed lines and the list of differences between two layouts."""
    lines, differences = [], []

    # CELLS
    names = [sorted(cell.name for cell in layout.each_cell()) for layout in (first, second)]
    lines.append(f"cells: {', '.join(names[0])} against {', '.join(names[1])}")
    if names[0] != names[1]:
        differences.append("cell names")
    if first.dbu != second.dbu:
        lines.append(f"database unit: {first.dbu} against {second.dbu}")
        differences.append("database unit")
        return lines, differences
    tops = sorted({cell.name for cell in first.top_cells()} & {cell.name for cell in second.top_cells()})
    if not tops:
        differences.append("top cell")

    # LAYERS
    first_layers, second_layers = layers(first), layers(second)
    for top in tops:
        cells = first.cell(top), second.cell(top)
        for key in sorted(set(first_layers) | set(second_layers)):
            name = f"{key[0]}/{key[1]}"
            regions = (shapes(cells[0], first_layers.get(key)),
                       shapes(cells[1], second_layers.get(key)))
            only_first = (regions[0] - regions[1]).count()
            only_second = (regions[1] - regions[0]).count()
            found = (labels(cells[0], first_layers.get(key)),
                     labels(cells[1], second_layers.get(key)))
            line = (f"{top} {name}: {regions[0].count()} and {regions[1].count()} shapes, "
                    f"{only_first} polygons only in the first, {only_second} only in the second")
            if only_first or only_second:
                differences.append(name)
            if found[0] or found[1]:
                line += f", {sum(found[0].values())} and {sum(found[1].values())} labels"
                if found[0] != found[1]:
                    differences.append(f"{name} labels")
                    for text, x, y in sorted(found[0] - found[1]):
                        line += f"\n  only in the first: {text} at ({x * first.dbu:g}, {y * first.dbu:g})"
                    for text, x, y in sorted(found[1] - found[0]):
                        line += f"\n  only in the second: {text} at ({x * second.dbu:g}, {y * second.dbu:g})"
            lines.append(line)
    return lines, differences


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares two GDS files layer by layer, with their labels and "
                                                 "cell names.")
    parser.add_argument("first", type=Path)
    parser.add_argument("second", type=Path)
    arguments = parser.parse_args(argv)
    try:
        first, second = read(arguments.first), read(arguments.second)
    except LayoutError as error:
        print(f"layout_xor: {error}", file=sys.stderr)
        return 2
    lines, differences = compare(first, second)
    print("\n".join(lines))
    if differences:
        print(f"layout_xor: differ on {', '.join(differences)}")
        return 1
    print("layout_xor: no difference")
    return 0


if __name__ == "__main__":
    sys.exit(main())
