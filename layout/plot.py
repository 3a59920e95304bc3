# Layout plot
# Run by KLayout: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import pya

HEIGHT = 720

# drawn layers, bottom to top: (layer, datatype, colour, dither pattern)
STYLE = [
    (64, 20, 0xc8b400, 2),    # nwell
    (65, 20, 0x00c000, 5),    # diff
    (65, 44, 0x80c080, 5),    # tap
    (66, 20, 0xe00000, 9),    # poly
    (67, 20, 0x4080ff, 7),    # li1
    (68, 20, 0x0000c0, 10),   # met1
    (69, 20, 0xc000c0, 11),   # met2
    (70, 20, 0x00a0a0, 12),   # met3
    (71, 20, 0xa06000, 13),   # met4
    (66, 44, 0x000000, 0),    # licon
    (67, 44, 0x000000, 0),    # mcon
    (68, 44, 0x000000, 0),    # via
    (69, 44, 0x404040, 0),    # via2
    (70, 44, 0x808080, 0),    # via3
    (68, 5, 0x000000, 1),     # met1 labels
    (69, 5, 0x000000, 1),     # met2 labels
    (70, 5, 0x000000, 1),     # met3 labels
    (71, 5, 0x000000, 1),     # met4 labels
]

print(f"plot: {gds} to {png}", flush=True)
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.3")
index = view.load_layout(gds, True)
view.clear_layers()

# one entry for each drawn layer that holds shapes
layout = view.cellview(index).layout()
used = {(info.layer, info.datatype) for info in layout.layer_infos()}
for layer, datatype, colour, pattern in STYLE:
    if (layer, datatype) not in used:
        continue
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)

# keep the cell's aspect ratio
box = view.cellview(index).cell.dbbox()
width = round(HEIGHT * box.width() / box.height())

view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, width, HEIGHT, 0, 0, 0, pya.DBox(), False)
print(f"plot: wrote {png}", flush=True)
