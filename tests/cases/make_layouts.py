# tiny layouts for tests/kit_rules.test, written into the folder given
# usage: $PYTHON_EXE tests/cases/make_layouts.py FOLDER

import os
import sys

import klayout.db as db

# gds layer and datatype
ACTIV = (1, 0)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, boxes):
    """boxes: (layer, left, bottom, right, top) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for gds, left, bottom, right, top in boxes:
        cell.shapes(layout.layer(*gds)).insert(db.DBox(left, bottom, right, top))
    layout.write(os.path.join(folder, name))


def nplus(left, bottom):
    return [(ACTIV, left, bottom, left + 2, bottom + 2)]


def tie(left, bottom):
    return [(ACTIV, left, bottom, left + 2, bottom + 2), (PSD, left - 0.2, bottom - 0.2, left + 2.2, bottom + 2.2)]


def metal1_pair(space, width):
    """a line of width beside a 0.16 um line, run 2 um"""
    return [(METAL1, 0, 0, 2, width), (METAL1, 0, width + space, 2, width + space + 0.16)]


def main(folder):
    # LU.b, N+ 2 um square, tie 2 um square beside it
    write(folder, "lu_far.gds", nplus(0, 0) + tie(32, 0))  # 30 um gap
    write(folder, "lu_near.gds", nplus(0, 0) + tie(7, 0))  # 5 um gap
    write(folder, "lu_nwell_tie.gds", nplus(0, 0) + tie(7, 0) + [(NWELL, 6, -1, 10, 3)])
    # N+ 30 um long, one end 5 um from the tie
    write(folder, "lu_long.gds", [(ACTIV, 0, 0, 30, 2)] + tie(35, 0))

    # M1.e, 0.5 um line beside a 0.16 um line over 2 um
    write(folder, "m1_close.gds", metal1_pair(0.2, 0.5))
    write(folder, "m1_spaced.gds", metal1_pair(0.25, 0.5))
    # a line exactly 0.3 um wide is not wide
    write(folder, "m1_bar.gds", metal1_pair(0.2, 0.3))

    # TM2.bR, 6 um line beside a 2 um line at 3 um over 60 um
    tm2_pair = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 9, 60, 11)]
    write(folder, "tm2_close.gds", tm2_pair)
    write(folder, "tm2_ind.gds", tm2_pair + [(IND, -1, -1, 61, 7)])

    # files that are not layouts
    with open(os.path.join(folder, "garbage.gds"), "wb") as stream:
        stream.write(b"this is not a layout\n" * 20)
    with open(os.path.join(folder, "cut.gds"), "wb") as stream:
        # a header, then a record longer than the file
        stream.write(b"\x00\x06\x00\x02\x02\x58\xff\xff\x01\x02" + bytes(range(64)))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: $PYTHON_EXE tests/cases/make_layouts.py FOLDER", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1])
