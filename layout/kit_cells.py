"""Kit cells that Magic cannot draw itself, and the EXTBlock layer that it leaves out.

    python3 layout/kit_cells.py npn OUT.gds NX...   npn13G2 cells from the kit's PCell library
    python3 layout/kit_cells.py extblock BLOCK.gds  EXTBlock (111/0) over every rppd
"""

import os
import shutil
import sys
import tempfile

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402

PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def npn_cells(path, counts):
    # the PCell library writes its preprocessed modules under fixed names in the temporary
    # folder, so layout builds that run side by side (the faults checks) need one each
    private = tempfile.mkdtemp(prefix="kit_cells_")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)

    layout = pya.Layout()
    layout.dbu = 0.001
    for count in counts:
        pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
        if pcell is None:
            raise SystemExit("SG13_dev has no npn13G2")
        static = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
        static.name = f"npn13G2_x{count}"
        layout.delete_cell(pcell.cell_index())
    layout.write(path)


def add_extblock(path):
    layout = pya.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    found = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = pya.Region(cell.shapes(psd)) + pya.Region(cell.shapes(salblock))
        if region.is_empty():
            raise SystemExit(f"{cell.name} has neither pSD nor SalBlock")
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(region.bbox())
        found += 1
    layout.write(path)
    print(f"{path}: EXTBlock on {found} rppd cells")


if __name__ == "__main__":
    if len(sys.argv) >= 4 and sys.argv[1] == "npn":
        npn_cells(sys.argv[2], [int(count) for count in sys.argv[3:]])
    elif len(sys.argv) == 3 and sys.argv[1] == "extblock":
        add_extblock(sys.argv[2])
    else:
        raise SystemExit(__doc__)
