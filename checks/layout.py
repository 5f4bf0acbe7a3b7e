# Layers, cell loading and report helpers shared by the own geometric checks

import klayout.db as kdb

# GDS layers of the SG13G2 layer table
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# every limit is on this grid, so it is exact in database units
GRID = 0.005


class CheckError(Exception):
    pass


def load_cell(path, name):
    if not path.is_file():
        raise CheckError(f"no file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} ({str(error).strip()})")
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} has no cell {name}")
    if cell.bbox().empty():
        raise CheckError(f"cell {name} in {path} holds no shapes")
    return layout, cell


def grid_step(dbu):
    step = round(GRID / dbu)
    if step < 1 or abs(step * dbu - GRID) > 1e-9:
        raise CheckError(f"database unit {dbu} um does not divide the {GRID} um grid")
    return step


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# report text
def um(value):
    return f"{value:.3f}"


def point_text(point, dbu):
    return f"({um(point.x * dbu)}, {um(point.y * dbu)})"


def box_text(box, dbu):
    return f"{point_text(box.p1, dbu)} to {point_text(box.p2, dbu)}"


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def check_files(tool, paths, check_cell):
    # A crash in one cell is reported as its failure, and the other files
    # are still checked.
    passed = failed = 0
    for path in paths:
        try:
            good, lines = check_cell(path)
        except Exception as error:
            good, lines = False, [f"{path.stem}: FAIL, check crashed ({type(error).__name__}: {error})"]
        print("\n".join(lines), flush=True)
        if good:
            passed += 1
        else:
            failed += 1

    print(f"{tool}: {passed} passed, {failed} failed")
    return failed
