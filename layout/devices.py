"""Kit device cells of the drawn core: the kit's KLayout PCells and its npn13G2.

Run with the Python that has the klayout module ($PYTHON_EXE). Writes build/layout/devices.gds, one
cell a device size, which layout/ptat_core.py reads with gdstk. The cells are the kit's own: the
PCell code under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python draws them, and npn13G2 comes from
the kit's sg13g2_pr.gds, because generated npn GDS is refused by the DRC deck (tool notes).
"""
import os
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PCELLS = PDK / "libs.tech/klayout/python"
sys.path[:0] = [str(PCELLS), str(PCELLS / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# cell name: (pcell, parameters); sizes are the netlist's (ip/ptat_core.sp)
DEVICES = {
    "pmos_w10_l8": ("pmosHV", {"w": "10u", "l": "8u", "ng": 1}),     # mirror unit
    "pmos_w10_l1": ("pmosHV", {"w": "10u", "l": "1u", "ng": 1}),     # cascode unit
    "rppd_w2_l40": ("rppd", {"w": "2u", "l": "40u", "b": 0}),        # r1 and r2 unit
    "rppd_w2_l20": ("rppd", {"w": "2u", "l": "20u", "b": 0}),        # rfi
    "rsil_w1_l133p5": ("rsil", {"w": "1u", "l": "133.5u"}),          # r1's rsil part
    "rhigh_w0p5_l60": ("rhigh", {"w": "0.5u", "l": "60u", "b": 0}),  # rf
    "rhigh_w0p5_l40": ("rhigh", {"w": "0.5u", "l": "40u", "b": 0}),  # rsel
    "cmim_30": ("cmim", {"w": "30u", "l": "30u"}),                   # cf
    "cmim_26": ("cmim", {"w": "26u", "l": "26u"}),                   # ctail, csel
    "cmim_18": ("cmim", {"w": "18u", "l": "18u"}),                   # cq
    "cmim_12": ("cmim", {"w": "12u", "l": "12u"}),                   # cfi
    "ptap_w1_l1": ("ptap1", {"w": "1u", "l": "1u"}),
    "ntap_w1_l1": ("ntap1", {"w": "1u", "l": "1u"}),                 # 1 um wide for nbl.a
    "ptap_w1_l60": ("ptap1", {"w": "1u", "l": "60u"}),               # npn ring sides
    "ptap_w1_l55p8": ("ptap1", {"w": "1u", "l": "55.8u"}),           # npn ring top and bottom
    "via12": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 2, "vn_rows": 2}),
    "via23": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 2, "vn_rows": 2}),
    "via34": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal4", "vn_columns": 2, "vn_rows": 2}),
    "via45": ("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
    "via13": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal3", "vn_columns": 2, "vn_rows": 2}),
    "via14": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal4", "vn_columns": 2, "vn_rows": 2}),
    "via4t": ("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}),
}


def build(out):
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (pcell, params) in DEVICES.items():
        cell = layout.create_cell(pcell, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            raise SystemExit(f"devices: the kit's {pcell} PCell drew nothing for {name}")
        holder = layout.create_cell(name)
        holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
        holder.flatten(True)
    kit = pya.Layout()
    kit.read(str(PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    npn = kit.cell("npn13G2")
    if npn is None:
        raise SystemExit("devices: sg13g2_pr.gds has no npn13G2")
    target = layout.create_cell("npn13G2")
    target.copy_tree(npn)
    target.flatten(True)
    # keep only the named cells; the pcell variants were flattened into them
    keep = set(DEVICES) | {"npn13G2"}
    for cell in list(layout.each_cell()):
        if cell.name not in keep:
            layout.delete_cell(cell.cell_index())
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/devices.gds"))
