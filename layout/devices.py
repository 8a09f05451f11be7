"""Kit device cells of the drawn blocks: the kit's KLayout PCells and its npn13G2.

Run with the Python that has the klayout module ($PYTHON_EXE). Writes build/layout/devices.gds, one
cell a device size, which layout/ptat_core.py and layout/trim_mux.py read with gdstk. The cells are
the kit's own: the PCell code under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python draws them, and
npn13G2 comes from the kit's sg13g2_pr.gds, because generated npn GDS is refused by the DRC deck
(tool notes).
"""
import os
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PCELLS = PDK / "libs.tech/klayout/python"
sys.path[:0] = [str(PCELLS), str(PCELLS / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# cell name: (pcell, parameters); sizes are the netlists' (ip/ptat_core.sp, ip/trim_mux.sp)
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
    # loop_ota (ip/loop_ota.sp)
    "pmos_w180_l10_ng18": ("pmosHV", {"w": "180u", "l": "10u", "ng": 18}),  # input pair row
    "pmos_w27_l10_ng3": ("pmosHV", {"w": "27u", "l": "10u", "ng": 3}),       # tail, lower
    "pmos_w27_l10_ng2": ("pmosHV", {"w": "27u", "l": "10u", "ng": 2}),       # tail, upper
    "pmos_w2_l4": ("pmosHV", {"w": "2u", "l": "4u", "ng": 1}),               # load mirror
    "pmos_w5_l10": ("pmosHV", {"w": "5u", "l": "10u", "ng": 1}),             # pbias diode
    "pmos_w6p6_l10": ("pmosHV", {"w": "6.6u", "l": "10u", "ng": 1}),         # ncas source
    "pmos_w2p4_l1": ("pmosHV", {"w": "2.4u", "l": "1u", "ng": 1}),           # pcas diode, bottom
    "pmos_w2_l22": ("pmosHV", {"w": "2u", "l": "22u", "ng": 1}),             # pcas diode, top
    "nmos_w12_l10_ng2": ("nmosHV", {"w": "12u", "l": "10u", "ng": 2}),       # folding sink
    "nmos_w22_l10_ng2": ("nmosHV", {"w": "22u", "l": "10u", "ng": 2}),       # bota diode
    "nmos_w20_l1": ("nmosHV", {"w": "20u", "l": "1u", "ng": 1}),             # nmos cascode
    "nmos_w1p5_l10": ("nmosHV", {"w": "1.5u", "l": "10u", "ng": 1}),         # pbias, ncas and pcas sinks
    "nmos_w1_l0p5": ("nmosHV", {"w": "1u", "l": "0.5u", "ng": 1}),           # power-down
    # trim_mux (ip/trim_mux.sp)
    "rppd_w2_l3p91": ("rppd", {"w": "2u", "l": "3.91u", "b": 0}),       # string segment
    "rhigh_w0p5_l100": ("rhigh", {"w": "0.5u", "l": "100u", "b": 0}),   # quarter of a trim pull-down
    "nmos_w0p3_l12": ("nmosHV", {"w": "0.3u", "l": "12u", "ng": 1}),    # input inverter
    "nmos_w0p5_l1": ("nmosHV", {"w": "0.5u", "l": "1u", "ng": 1}),      # restoring inverter
    "pmos_w0p3_l6": ("pmosHV", {"w": "0.3u", "l": "6u", "ng": 1}),      # input inverter
    "pmos_w1_l1": ("pmosHV", {"w": "1u", "l": "1u", "ng": 1}),          # restoring inverter
    "pmos_w2_l0p5": ("pmosHV", {"w": "2u", "l": "0.5u", "ng": 1}),      # driver
    "ntap_w1_l9": ("ntap1", {"w": "1u", "l": "9u"}),                    # well tie row, one nbulay
    # out_buffer (ip/out_buffer.sp)
    "pmos_w10_l4": ("pmosHV", {"w": "10u", "l": "4u", "ng": 1}),        # xpbias, xtail and xload unit
    "pmos_w4p5_l1": ("pmosHV", {"w": "4.5u", "l": "1u", "ng": 1}),      # input pair finger
    "nmos_w10_l10": ("nmosHV", {"w": "10u", "l": "10u", "ng": 1}),      # mirror finger
    "nmos_w5_l4": ("nmosHV", {"w": "5u", "l": "4u", "ng": 1}),          # xref1 and xpull unit
    "nmos_w54_l2_ng6": ("nmosHV", {"w": "54u", "l": "2u", "ng": 6}),    # xstage2
    "pmos_w20_l0p5_ng2": ("pmosHV", {"w": "20u", "l": "0.5u", "ng": 2}),  # xswitch
    "nmos_w2_l0p5": ("nmosHV", {"w": "2u", "l": "0.5u", "ng": 1}),      # xoff_bias, xoff_out
    "rppd_w1_l32p5": ("rppd", {"w": "1u", "l": "32.5u", "b": 0}),       # xzero, a quarter
    "cmim_35": ("cmim", {"w": "35u", "l": "35u"}),                      # xmiller
    # startup (ip/startup.sp)
    "pmos_w1_l0p5": ("pmosHV", {"w": "1u", "l": "0.5u", "ng": 1}),      # xmenp, xmpoff
    "pmos_w0p5_l0p5": ("pmosHV", {"w": "0.5u", "l": "0.5u", "ng": 1}),  # xmref
    "pmos_w0p3_l10": ("pmosHV", {"w": "0.3u", "l": "10u", "ng": 1}),    # reference diodes and copy
    "pmos_w2p4_l10": ("pmosHV", {"w": "2.4u", "l": "10u", "ng": 1}),    # xmlr
    "pmos_w1_l8": ("pmosHV", {"w": "1u", "l": "8u", "ng": 1}),          # xmsa
    "pmos_w2_l1": ("pmosHV", {"w": "2u", "l": "1u", "ng": 1}),          # xmld
    "pmos_w20_l1_ng4": ("pmosHV", {"w": "20u", "l": "1u", "ng": 4}),    # xmlp
    "nmos_w0p5_l0p5": ("nmosHV", {"w": "0.5u", "l": "0.5u", "ng": 1}),  # xmenn, xmxoff
    "nmos_w1_l4": ("nmosHV", {"w": "1u", "l": "4u", "ng": 1}),          # detector mirror unit
    "nmos_w2_l1": ("nmosHV", {"w": "2u", "l": "1u", "ng": 1}),          # xmlc
    "nmos_w1_l1": ("nmosHV", {"w": "1u", "l": "1u", "ng": 1}),          # injectors
    "rhigh_w0p5_l25": ("rhigh", {"w": "0.5u", "l": "25u", "b": 0}),     # xrpd, a sixteenth
    "cmim_5": ("cmim", {"w": "5u", "l": "5u"}),                         # xceni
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
