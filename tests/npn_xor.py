# npn13G2 against the kit's PCell
# Run as: klayout -zz -r tests/npn_xor.py -rd ours=FILE -rd out=FILE
import sys

import pya

ours_path = globals().get("ours")
out_path = globals().get("out")
if not ours_path or not out_path:
    print("usage: klayout -zz -r npn_xor.py -rd ours=GDS -rd out=REPORT")
    sys.exit(2)

ours = pya.Layout()
ours.read(ours_path)
report = []
for nx in range(1, 11):
    name = f"clatch_npn13G2_{nx}"
    mine = ours.cell(name)
    if mine is None:
        report.append(f"Nx={nx} FAIL missing cell {name}")
        continue

    # draw the kit's PCell in its own layout
    kit = pya.Layout()
    kit.technology_name = "sg13g2"
    device = kit.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if device is None:
        report.append(f"Nx={nx} FAIL the kit's PCell library is not loaded")
        continue

    # compare every layer of either side
    infos = {(i.layer, i.datatype) for layout in (ours, kit) for i in
             (layout.get_info(index) for index in layout.layer_indexes())}
    problems = []
    for layer, datatype in sorted(infos):
        regions = []
        for layout, cell in ((ours, mine), (kit, device)):
            index = layout.find_layer(layer, datatype)
            region = pya.Region()
            if index is not None:
                region = pya.Region(cell.begin_shapes_rec(index))
                region.merge()
            regions.append(region.transformed(pya.ICplxTrans(layout.dbu / 0.001)))
        difference = regions[0] ^ regions[1]
        if not difference.is_empty():
            problems.append(f"layer {layer}/{datatype} differs by {difference.area() / 1e6:.4f} um2")

        # compare texts by string and place
        texts = []
        for layout, cell in ((ours, mine), (kit, device)):
            index = layout.find_layer(layer, datatype)
            found = set()
            if index is not None:
                for shape in cell.shapes(index).each(pya.Shapes.STexts):
                    text = shape.text
                    found.add((text.string, round(text.x * layout.dbu, 3), round(text.y * layout.dbu, 3)))
            texts.append(found)
        if texts[0] != texts[1]:
            problems.append(f"layer {layer}/{datatype} texts differ: ours {sorted(texts[0])} kit {sorted(texts[1])}")
    report.append(f"Nx={nx} " + ("PASS" if not problems else "FAIL " + "; ".join(problems)))

with open(out_path, "w") as handle:
    handle.write("\n".join(report) + "\n")
print("\n".join(report))
