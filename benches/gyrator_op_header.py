"""Writes header.sp for benches/gyrator_op.sp: model sections, temperature, bias and Rf sizes, the cell."""
import sys
import tomllib
from pathlib import Path

# name: (cornerMOSlv section, cornerRES section, temperature in C); the same corners as the limits file.
CORNERS = {"tt": ("mos_tt", "res_typ", 27), "ss_cold": ("mos_ss", "res_wcs", -40)}


def main(corner, sizes_path, cell_path, out_path):
    mos, res, temp = CORNERS[corner]
    g = tomllib.loads(Path(sizes_path).read_text())["gyrator"]
    bias, rf = g["bias"], g["rf"]
    Path(out_path).write_text(
        f"* header for gyrator_op at corner {corner}, written by benches/gyrator_op_header.py\n"
        f".lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n.temp {temp}\n"
        f".param i_m1={bias['i_m1_ma']}m i_m2={bias['i_m2_ma']}m\n"
        f".param rf_w={rf['w_um']}u rf_l={rf['l_um']}u rf_b={rf['b']}\n"
        f".include {Path(cell_path).resolve()}\n")


if __name__ == "__main__":
    main(*sys.argv[1:5])
