import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

from plot import render  # noqa: E402

# outline layers of the placed cells, not in the kit's layer map
LOGIC_BOXES = (1000, 0)
FILLER_BOXES = (1001, 0)
FILLERS = ("sky130_fd_sc_hd__fill_", "sky130_fd_sc_hd__tapvpwrvgnd_", "sky130_fd_sc_hd__decap_")

# drawn bottom to top
STYLE = [
    (FILLER_BOXES, 0xd8d8d8, 1),
    ((66, 20), 0xc03030, 0),
    ((67, 20), 0xe8c8e8, 0),
    (LOGIC_BOXES, 0x404040, 1),
    ((68, 20), 0x4060d0, 5),
    ((69, 20), 0xd070d0, 0),
    ((70, 20), 0x30b0b0, 5),
    ((71, 20), 0xe0a030, 0),
    ((72, 20), 0x505050, 1),
]


def add_cell_boxes(layout):
    top = layout.top_cell()
    logic = top.shapes(layout.layer(*LOGIC_BOXES))
    filler = top.shapes(layout.layer(*FILLER_BOXES))
    for instance in top.each_inst():
        name = instance.cell.name
        if not name.startswith("sky130_fd_sc_hd__"):
            continue
        (filler if name.startswith(FILLERS) else logic).insert(instance.bbox())


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/sequencer/base/6_final.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/sequencer_layout.png"
    render(source, target, STYLE, 800, 800, prepare=add_cell_boxes)


if __name__ == "__main__":
    main()
