# EXTBlock over each rppd that Magic wrote without it
import sys
import pya

path = globals().get("gds") or sys.argv[-1]

layout = pya.Layout()
layout.read(path)
poly, body, salicide_block, extension_block = (layout.layer(number, 0) for number in (5, 128, 28, 111))

# The kit's PCell covers the resistor's poly grown by 0.18 um and its SalBlock
grown = int(round(0.18 / layout.dbu))
count = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(body))
    if bodies.is_empty() or not cell.shapes(extension_block).is_empty():
        continue
    poly_parts = (pya.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
    cover = poly_parts.sized(grown) + pya.Region(cell.shapes(salicide_block)).interacting(bodies)
    cell.shapes(extension_block).insert(cover.merged())
    count += 1

layout.write(path)
print(f"{path}: EXTBlock added in {count} resistor cells")
