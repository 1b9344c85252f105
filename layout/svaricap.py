# The kit's own SVaricap PCell as a flat GDS cell, for Magic to read as it is:
#   klayout -b -r layout/svaricap.py -rd target=OUT.gds -rd w=9.74u -rd l=0.8u -rd nx=9 -rd cell=NAME
import os
import sys

import pya

# The library writes preprocessed copies of its modules to TMPDIR, so a run in parallel needs its own.
root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [root, os.path.join(root, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(cell)
device = layout.create_cell("SVaricap", "SG13_dev", {"w": w, "l": l, "Nx": int(nx)})
if device is None:
    sys.exit("the SG13_dev library has no SVaricap")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(target)
