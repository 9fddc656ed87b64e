# Run as: klayout -zz -r layout/pcell.py -rd pcell=NAME -rd params=JSON -rd output=FILE.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder, so that the SG13_dev library is loaded.
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcell: the SG13_dev library is not loaded (check KLAYOUT_PATH)")

declaration = library.layout().pcell_declaration(pcell)
if declaration is None:
    raise SystemExit(f"pcell: SG13_dev has no PCell {pcell}")

layout = pya.Layout()
layout.dbu = 0.001
variant = layout.add_pcell_variant(library, declaration.id(), json.loads(params))
top = layout.create_cell(cellname)
top.insert(pya.CellInstArray(variant, pya.Trans()))
top.flatten(True)

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(output, options)
