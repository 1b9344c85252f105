# Adds EXTBlock (111/0) over each rppd, which Magic's GDS lacks:
#   klayout -b -r layout/extblock.py -rd source=IN.gds -rd target=OUT.gds
import klayout.db as db

layout = db.Layout()
layout.read(source)
poly, polyres, extblock = (layout.layer(number, 0) for number in (5, 128, 111))
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    heads = db.Region(cell.shapes(poly)).interacting(bodies)
    cell.shapes(extblock).insert((bodies + heads).merged().sized(180).merged())
layout.write(target)
