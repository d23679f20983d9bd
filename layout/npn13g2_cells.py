# npn13G2 cells from the kit's PCell, one GDS per emitter count in the netlist
import os
import pya

counts_path = globals().get("counts", "build/layout/npn13g2_counts.txt")
outdir = globals().get("outdir", "build/layout")

ACTIV = (1, 0)
METAL1_PIN = (8, 2)
METAL2_PIN = (10, 2)


def emitter_counts(path):
    # Written by layout/emitter_counts.tcl with the tool's netlist reader
    counts = sorted(int(word) for word in open(path).read().split())
    if not counts:
        raise RuntimeError(f"no emitter counts in {path}")
    return counts


def pin_box(layout, cell, layer, name):
    # The PCell puts its pin names on the TEXT layer, over the pin shapes
    places = [shape.text.trans.disp.to_p() for index in layout.layer_indexes()
              for shape in cell.shapes(index).each() if shape.is_text() and shape.text.string == name]
    for shape in cell.shapes(layout.layer(*layer)).each():
        if not shape.is_text() and any(shape.bbox().contains(place) for place in places):
            return shape.bbox()
    raise RuntimeError(f"{cell.name}: no pin {name} on {layer[0]}/{layer[1]}")


def tcl_box(box, dbu):
    return "{%s}" % " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))


os.makedirs(outdir, exist_ok=True)
geometry = []
for count in emitter_counts(counts_path):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    name = f"npn13g2_nx{count}"
    top = layout.create_cell(name)
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    if device is None:
        raise RuntimeError("library SG13_dev has no npn13G2: set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(outdir, name + ".gds"))

    # Outline, terminals and substrate ring as the Magic script reads them
    ring = pya.Region(top.shapes(layout.layer(*ACTIV))).bbox()
    boxes = {
        "outline": ring,
        "bbox": top.bbox(),
        "c": pin_box(layout, top, METAL1_PIN, "C"),
        "b": pin_box(layout, top, METAL1_PIN, "B"),
        "e": pin_box(layout, top, METAL2_PIN, "E"),
    }
    fields = " ".join(f"{key} {tcl_box(box, layout.dbu)}" for key, box in boxes.items())
    geometry.append(f"dict set npn_geometry {count} {{cell {name} {fields}}}")

with open(os.path.join(outdir, "npn13g2_cells.tcl"), "w") as out:
    out.write("set npn_geometry [dict create]\n" + "\n".join(geometry) + "\n")
print(f"{len(geometry)} npn13G2 cells in {outdir}")
