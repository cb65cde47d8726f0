import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
RESISTOR_CELLS = ("rppd", "rhigh")

# Extents of the kit's PCells: implant and EXTBlock 0.18 um around the whole poly,
# EXTBlock also follows the SalBlock 0.2 um beside the body
HEAD_MARGIN = 0.18
SIDE_MARGIN = 0.20


def fail(message):
    sys.stderr.write("marks.py: " + message + "\n")
    sys.exit(1)


def device_type(name):
    stem, _, index = name.rpartition("_")
    return stem if stem in RESISTOR_CELLS and index.isdigit() else None


def main(argv):
    if len(argv) != 2:
        fail("usage: marks.py FILE.gds")
    path = argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail("cannot read %s: %s" % (path, error))
    if layout.cells() == 0:
        fail("%s holds no cell" % path)

    dbu = layout.dbu
    polyres = layout.find_layer(*POLYRES)
    gatpoly = layout.find_layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    marked = 0

    for cell in layout.each_cell():
        kind = device_type(cell.name)
        body = db.Region()
        if polyres is not None:
            body = db.Region(cell.shapes(polyres))
        if kind is None:
            if not body.is_empty():
                fail("cell %s holds a PolyRes body but is not named rppd_N or rhigh_N" % cell.name)
            continue
        if body.is_empty():
            fail("resistor cell %s holds no PolyRes body" % cell.name)

        # resistor poly: body and the contact heads that touch it
        poly = body.dup()
        if gatpoly is not None:
            poly += db.Region(cell.shapes(gatpoly)).interacting(body)
        poly.merge()

        head = int(round(HEAD_MARGIN / dbu))
        side = int(round(SIDE_MARGIN / dbu))
        implant = poly.sized(head)
        block = (implant + body.sized(side, 0)).merged()

        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(block)
        if kind == "rhigh":
            cell.shapes(nsd).clear()
            cell.shapes(nsd).insert(implant)
        marked += 1

    try:
        layout.write(path)
    except Exception as error:
        fail("cannot write %s: %s" % (path, error))
    print("marks.py: %d resistor cell(s) marked in %s" % (marked, path))


if __name__ == "__main__":
    main(sys.argv)
