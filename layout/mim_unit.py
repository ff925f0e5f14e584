import os

import klayout.db as db

from vdta_core import MARGIN, UNIT, Pen, mim_plates


# one c0 unit as the bank draws it, on a met3 plate of the bank's margin, for extraction on its own
def mim_unit(layout):
    cell = layout.create_cell("mim_unit")
    pen = Pen(cell)
    mim_plates(pen, 0, 0)
    pen.box("met3", -MARGIN, -MARGIN, UNIT + MARGIN, UNIT + MARGIN)
    pen.label("met4", "top", UNIT / 2, UNIT / 2)
    pen.label("met3", "bottom", -MARGIN / 2, -MARGIN / 2)
    return cell


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "gds")
    os.makedirs(out, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    mim_unit(layout)
    layout.write(os.path.join(out, "mim_unit.gds"))


if __name__ == "__main__":
    main()
