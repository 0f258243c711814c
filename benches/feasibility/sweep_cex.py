"""Cex sweep with an ideal bias: Le and Lb matched at tt, then NF at ss_hot and -19 dBm at ff_cold.

Run from a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2:
    python3 /path/to/benches/feasibility/sweep_cex.py 10 13 16 19 22 26
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
F0 = 6.985e9
W0 = 2 * math.pi * F0

TT = """onelna feasibility: input impedance at tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8
.include ideal_bias.cir
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 1 6.985g 6.985g
let zin = 50*(1 + S_1_1)/(1 - S_1_1)
let zr = real(zin)
let zi = imag(zin)
print zr zi
.endc
.end
"""


def tree(cex, lb, le):
    """Copy the netlists and feasibility decks, with this Cex and these coils."""
    top = tempfile.mkdtemp(prefix="cex_sweep_")
    shutil.copytree(os.path.join(ROOT, "spice"), os.path.join(top, "spice"))
    shutil.copytree(HERE, os.path.join(top, "benches", "feasibility"))
    core = os.path.join(top, "spice", "lna_core.spice")
    text = open(core).read()
    text = re.sub(r"xcex b1 e1 cap_cmim w=\S+ l=\S+", f"xcex b1 e1 cap_cmim w={cex}u l={cex}u", text)
    open(core, "w").write(text)
    top_cell = os.path.join(top, "spice", "onelna.spice")
    text = open(top_cell).read()
    text = re.sub(r"lb_l=\S+", f"lb_l={lb:.4e}", text)
    text = re.sub(r"le_l=\S+", f"le_l={le:.4e}", text)
    open(top_cell, "w").write(text)
    return top


def run(top, deck_text=None, deck=None):
    folder = os.path.join(top, "benches", "feasibility")
    if deck_text is not None:
        deck = os.path.join(folder, "zin.sp")
        open(deck, "w").write(deck_text)
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def input_impedance(cex, lb, le):
    top = tree(cex, lb, le)
    figures = run(top, TT)
    shutil.rmtree(top)
    return complex(figures["zr"], figures["zi"])


def tune(cex, lb=1.2e-9, le=0.2e-9, steps=4):
    """Newton steps on Lb and Le until rfin looks like 50 ohm at 6.985 GHz and tt."""
    for _ in range(steps):
        z = input_impedance(cex, lb, le)
        dz_lb = (input_impedance(cex, lb * 1.02, le) - z) / (lb * 0.02)
        dz_le = (input_impedance(cex, lb, le * 1.02) - z) / (le * 0.02)
        jacobian = [[dz_lb.real, dz_le.real], [dz_lb.imag, dz_le.imag]]
        error = [50 - z.real, -z.imag]
        det = jacobian[0][0] * jacobian[1][1] - jacobian[0][1] * jacobian[1][0]
        lb += (error[0] * jacobian[1][1] - error[1] * jacobian[0][1]) / det
        le += (error[1] * jacobian[0][0] - error[0] * jacobian[1][0]) / det
    return lb, le


def main(sizes):
    print("cex_um  cex_pf  lb_nh  le_nh  nf_ss_hot_db  gain_ff_cold_db  delta_m19_db  ic1_peak_ma  vce2_max_v")
    for cex in sizes:
        lb, le = tune(cex)
        top = tree(cex, lb, le)
        folder = os.path.join(top, "benches", "feasibility")
        noise = run(top, deck=os.path.join(folder, "noise_ss_hot.sp"))
        large = run(top, deck=os.path.join(folder, "tran_ff_cold.sp"))
        shutil.rmtree(top)
        print(f"{cex:6g}  {1.5e-3 * cex * cex:6.3f}  {lb * 1e9:5.3f}  {le * 1e9:5.3f}  {noise['nf_db']:12.2f}"
              f"  {large['gain_m40_db']:15.2f}  {large['gain_delta_db']:12.3f}  {large['ic1_peak'] * 1e3:11.2f}"
              f"  {large['vce2_max']:10.3f}")


if __name__ == "__main__":
    main([float(size) for size in sys.argv[1:]] or [16])
