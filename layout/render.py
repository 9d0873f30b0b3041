# layout render for the datasheet
import sys
import klayout.db as db
import klayout.lay as lay

gds, png, title = sys.argv[1], sys.argv[2], sys.argv[3]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 900

# drawn layers, hatched; the capacitor's plates only outlined so that the core shows
layers = [
    ((31, 0), 0x2f8f2f, "NWell"), ((1, 0), 0x3fbf3f, "Activ"), ((14, 0), 0xd0a000, "pSD"),
    ((5, 0), 0xd03030, "GatPoly"), ((6, 0), 0x000000, "Cont"), ((8, 0), 0x3050ff, "Metal1"),
    ((19, 0), 0x202080, "Via1"), ((10, 0), 0xb040b0, "Metal2"), ((29, 0), 0x602060, "Via2"),
    ((30, 0), 0xff8000, "Metal3"), ((49, 0), 0x804000, "Via3"), ((50, 0), 0x00a0a0, "Metal4"),
    ((67, 0), 0x606060, "Metal5"), ((36, 0), 0x804080, "MIM"), ((126, 0), 0x303030, "TopMetal1"),
]
outlined = {"Metal5", "MIM", "TopMetal1"}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
index = view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if name in outlined else 5
    props.width = 2 if name in outlined else 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()

# title above the cell, a 10 um scale bar below it
box = view.cellview(index).cell.dbbox()
title_mark = lay.Annotation()
title_mark.p1 = db.DPoint(box.left, box.top + 1.5)
title_mark.p2 = db.DPoint(box.left, box.top + 1.5)
title_mark.fmt = f"{title}, {box.width():.1f} x {box.height():.1f} um"
title_mark.style = lay.Annotation.StyleLine
view.insert_annotation(title_mark)
scale = lay.Annotation()
scale.p1 = db.DPoint(box.left, box.bottom - 1.0)
scale.p2 = db.DPoint(box.left + 10.0, box.bottom - 1.0)
scale.fmt = "10 um"
scale.style = lay.Annotation.StyleRuler
view.insert_annotation(scale)

framed = box.enlarged(1.0, 3.0)
view.zoom_box(framed)
height = int(width * framed.height() / framed.width()) + 1
view.save_image(png, width, height)
print(f"render: {png} ({width} x {height})")
