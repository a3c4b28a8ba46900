# Row-cell GDS cases for tests/rails.test, written into the folder given

import os
import sys

import klayout.db as db

LAYERS = {
    "boundary": (235, 4),
    "standardc": (81, 4),
    "met1": (68, 20),
    "li1": (67, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "diffusion": (65, 20),
    "tap": (65, 44),
}

SITE = 0.46
HEIGHT = 2.72
WIDTH = 4 * SITE


# A four-site cell with the unithd rails, wells and implant strips of the kit's inv_1
def plain(width=WIDTH, height=HEIGHT, rail=0.24):
    return {
        "boundary": [(0, 0, width, height)],
        "met1": [(0, -rail, width, rail), (0, height - rail, width, height + rail),
                 (0.60, 0.20, 0.83, 1.00), (1.10, 0.60, 1.33, 2.12)],
        "li1": [(0, -0.085, width, 0.085), (0, height - 0.085, width, height + 0.085),
                (0.28, 0, 0.45, 0.61), (0.90, 1.075, 1.23, 1.245)],
        "nwell": [(-0.19, 1.305, width + 0.19, 2.91)],
        "nsdm": [(0, -0.19, width, 1.015)],
        "psdm": [(0, 1.355, width, 2.91)],
        "hvtp": [(0, 1.25, width, 2.72)],
        "diffusion": [(0.22, 0.235, 1.30, 0.655), (0.22, 1.735, 1.30, 2.485)],
    }


# Tap column one site wide at x, strips swapped as in the kit's tapvpwrvgnd_1
def tapped(x):
    shapes = plain()
    right = x + SITE
    shapes["nsdm"] = [(0, -0.19, x, 1.015), (right, -0.19, WIDTH, 1.015),
                      (x, -0.19, right, 0.19), (x, 1.395, right, 2.53)]
    shapes["psdm"] = [(0, 1.355, x, 2.91), (right, 1.355, WIDTH, 2.91),
                      (x, 0.19, right, 0.975), (x, 2.53, right, 2.91)]
    shapes["tap"] = [(x + 0.145, 0.32, x + 0.315, 0.845), (x + 0.145, 1.525, x + 0.315, 2.40)]
    shapes["diffusion"] = [(1.0, 0.235, 1.5, 0.655)] if x == 0 else [(0.2, 0.235, 0.7, 0.655)]
    return shapes


def replace(shapes, layer, boxes):
    shapes[layer] = boxes
    return shapes


def cases():
    made = {}
    made["good"] = plain()
    shapes = plain(width=SITE)
    shapes["met1"] = shapes["met1"][:2]
    shapes["li1"] = shapes["li1"][:2]
    shapes["diffusion"] = []
    made["good_narrow"] = shapes
    made["no_hvtp"] = replace(plain(), "hvtp", [])
    made["tap_left"] = tapped(0)
    made["tap_right"] = tapped(WIDTH - SITE)

    # a tap column's diffusion under ordinary strips, and tap strips without one
    shapes = plain()
    shapes["tap"] = tapped(0)["tap"]
    made["tap_plain_strips"] = shapes
    made["plain_tap_strips"] = replace(tapped(0), "tap", [])

    # rails
    made["rail_019"] = plain(rail=0.19)
    shapes = plain()
    shapes["met1"][0] = (0, -0.24, WIDTH, 0.235)
    made["rail_narrow"] = shapes
    shapes = plain()
    shapes["met1"][1] = (0, 2.475, WIDTH, 2.96)
    made["rail_wide"] = shapes
    shapes = plain()
    shapes["li1"][1] = (0, 2.635, WIDTH, 2.80)
    made["li_narrow"] = shapes
    shapes = plain()
    shapes["met1"][0:1] = [(0, -0.24, 0.80, 0.24), (0.94, -0.24, WIDTH, 0.24)]
    made["rail_gap"] = shapes
    shapes = plain()
    shapes["met1"][1] = (0, 2.48, WIDTH - 0.005, 2.96)
    made["rail_short"] = shapes
    shapes = plain()
    shapes["met1"] = shapes["met1"][2:]
    made["no_rail"] = shapes

    # n-well
    made["nwell_left"] = replace(plain(), "nwell", [(-0.185, 1.305, WIDTH + 0.19, 2.91)])
    made["nwell_right"] = replace(plain(), "nwell", [(-0.19, 1.305, WIDTH + 0.185, 2.91)])
    made["nwell_low"] = replace(plain(), "nwell", [(-0.19, 1.30, WIDTH + 0.19, 2.91)])
    made["nwell_notch"] = replace(plain(), "nwell", [(-0.19, 1.305, WIDTH + 0.19, 2.91),
                                                    (-0.24, 1.305, -0.19, 1.50)])

    # implant edges moved on one side only
    made["psdm_left"] = replace(plain(), "psdm", [(0, 1.36, SITE, 2.91),
                                                 (SITE, 1.355, WIDTH, 2.91)])
    made["nsdm_right"] = replace(plain(), "nsdm", [(0, -0.19, WIDTH - SITE, 1.015),
                                                  (WIDTH - SITE, -0.19, WIDTH, 1.02)])
    made["hvtp_low"] = replace(plain(), "hvtp", [(0, 1.245, WIDTH, 2.72)])
    made["nsdm_past"] = replace(plain(), "nsdm", [(-0.005, -0.19, WIDTH, 1.015)])
    made["psdm_high"] = replace(plain(), "psdm", [(0, 1.355, WIDTH, 2.915)])

    # frame
    shapes = plain()
    shapes["boundary"] = [(0, 0, WIDTH, 2.725)]
    made["tall"] = shapes
    made["off_site"] = plain(width=WIDTH + 0.005)
    made["no_psdm"] = replace(plain(), "psdm", [])
    made["no_boundary"] = replace(plain(), "boundary", [])
    made["split_boundary"] = replace(plain(), "boundary", [(0, 0, SITE, HEIGHT),
                                                          (SITE, 0, WIDTH, 1.0)])
    shapes = plain()
    shapes["standardc"] = [(0, 0, WIDTH + SITE, HEIGHT)]
    made["two_boundaries"] = shapes
    shapes = plain()
    shapes["boundary"] = []
    shapes["standardc"] = [(0, 0, WIDTH, HEIGHT)]
    made["standardc_only"] = shapes
    return made


def write(folder, file_name, cells, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    for cell_name, shapes in cells.items():
        cell = layout.create_cell(cell_name)
        for layer, boxes in shapes.items():
            index = layout.layer(*LAYERS[layer])
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(os.path.join(folder, file_name + ".gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in cases().items():
        write(folder, name, {name: shapes})

    # a file whose cell is named otherwise, and one on a finer grid
    write(folder, "wrong_name", {"good": plain()})
    write(folder, "fine_grid", {"fine_grid": plain()}, dbu=0.0005)

    # files that are no GDS, whole or cut short
    with open(os.path.join(folder, "garbled.gds"), "wb") as output:
        output.write(b"\x00\x06\x00\x02\x02\x58 not a stream " * 20)
    with open(os.path.join(folder, "good.gds"), "rb") as source:
        whole = source.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as output:
        output.write(whole[:len(whole) // 2])

    # stand-in kit GDS files: inv_1 alone, a tap cell with other rails, and no GDS
    kit = os.path.join(folder, "kit")
    os.makedirs(kit, exist_ok=True)
    inverter = plain(width=3 * SITE)
    write(kit, "inv_only", {"sky130_fd_sc_hd__inv_1": inverter})
    tap = plain(width=SITE, rail=0.19)
    tap["met1"] = tap["met1"][:2]
    tap["li1"] = tap["li1"][:2]
    write(kit, "disagree", {"sky130_fd_sc_hd__inv_1": inverter,
                            "sky130_fd_sc_hd__tapvpwrvgnd_1": tap})
    with open(os.path.join(kit, "garbled.gds"), "wb") as output:
        output.write(b"no stream here\n" * 20)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
