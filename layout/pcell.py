# Kit PCell export
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", kit)
sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401

INTEGERS = ("Nx", "NumberOfSegments", "nr_r")


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: pcell.py CELL PCELL OUT.gds [NAME=VALUE ...]")
    name, pcell, out = sys.argv[1:4]
    params = dict(word.split("=", 1) for word in sys.argv[4:])
    for key in INTEGERS:
        if key in params:
            params[key] = int(params[key])

    # Make the variant and keep it as a plain cell
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None or variant.bbox().empty():
        sys.exit(f"pcell.py: {pcell} {params} drew nothing")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    layout.delete_cell(variant.cell_index())
    layout.write(out)
    print(f"pcell.py: {name} from {pcell} {' '.join(sys.argv[4:])}")


if __name__ == "__main__":
    main()
