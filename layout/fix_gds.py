# Add EXTBlock over rppd resistors

import sys

import klayout.db as db

RES_MARK = (128, 0)
SAL_BLOCK = (28, 0)
EXT_BLOCK = (111, 0)


def add_extblock(source, target, top):
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"fix_gds: no cell {top} in {source}")
    dbu = layout.dbu
    marks = db.Region(cell.begin_shapes_rec(layout.layer(*RES_MARK)))
    if marks.is_empty():
        layout.write(target)
        print(f"fix_gds: no rppd unit in {top}, wrote {target} unchanged")
        return

    # Cover each resistor body, its heads and the implant margin around them
    # The kit's own rppd cell draws EXTBlock over its pSD and SalBlock, which
    # reach 0.18 um beside the body and 0.61 um beyond each end.
    block = db.Region()
    for polygon in marks.each():
        box = polygon.bbox()
        block.insert(box.enlarged(round(0.18 / dbu), round(0.61 / dbu)))
    salblock = db.Region(cell.begin_shapes_rec(layout.layer(*SAL_BLOCK)))
    block = (block + salblock.interacting(marks)).merged()
    cell.shapes(layout.layer(*EXT_BLOCK)).insert(block)
    layout.write(target)
    print(f"fix_gds: EXTBlock over {marks.count()} resistor units, wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: fix_gds.py SOURCE TARGET TOP")
    add_extblock(*sys.argv[1:])
