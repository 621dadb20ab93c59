import sys

import klayout.lay as lay

# drawn bottom to top, contacts and implants left out
STYLE = [
    ((64, 20), 0xe8e0b0, 0),
    ((65, 20), 0x3a9a3a, 0),
    ((65, 44), 0x2a6a2a, 0),
    ((66, 20), 0xc03030, 0),
    ((68, 20), 0x4060d0, 5),
    ((69, 20), 0xd070d0, 0),
    ((70, 20), 0x30b0b0, 5),
    ((89, 44), 0xe0a030, 0),
    ((71, 20), 0x505050, 1),
]


def render(source, target, style, width, height, prepare=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    if prepare:
        prepare(view.cellview(index).layout())
    view.clear_layers()
    for (layer, datatype), colour, pattern in style:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)


PLOTS = [("build/layout/integrator.gds", "doc/core_layout.png", 1000, 500),
         ("build/layout/channel.gds", "doc/channel_layout.png", 1000, 520)]


def main():
    if len(sys.argv) > 2:
        render(sys.argv[1], sys.argv[2], STYLE, 1000, 500)
        return
    for source, target, width, height in PLOTS:
        render(source, target, STYLE, width, height)


if __name__ == "__main__":
    main()
