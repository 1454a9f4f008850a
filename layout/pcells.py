"""Kit PCell export"""

import os
import sys

import pya


# Load the kit's PCell library
KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
technology = pya.Technology.create_technology("sg13g2")
technology.load(os.path.join(KLAYOUT, "tech", "sg13g2.lyt"))
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    kind, output = sys.argv[1], sys.argv[2]
    parameters = dict(word.split("=", 1) for word in sys.argv[3:])

    # Draw one device and write it as a top cell of the device's own name
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(kind, "SG13_dev", parameters)
    if device is None or device.bbox().empty():
        sys.exit(f"pcells: {kind} {parameters} drew nothing")
    top = layout.create_cell(os.path.splitext(os.path.basename(output))[0])
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(output)
    print(f"pcells: {kind} {' '.join(sys.argv[3:])} -> {output}, {top.dbbox()}")


main()
