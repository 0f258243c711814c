"""K and B1 of the whole LNA with the vb2 wiring that the schematic leaves out.

Each case copies the netlists, puts an inductance between the vb2 net of the
bias block and the node that carries Rb2 and Cb2 (the feed), and another
between that node and Q2's bases (the local lead), then runs the stab bench's
analysis at tt. Run from a folder that holds the kit's .spiceinit, with
PDK=ihp-sg13g2, for example:
    python3 /path/to/benches/feasibility/stab_wiring.py 1n:20p 0.3n:40p 1n:20p:0
The optional third field replaces Rb2 by a resistor of that many ohms.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)

from onelna.stability import read_s, stability  # noqa: E402

DECK = """onelna feasibility: stability with vb2 wiring
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8
.include TOP/spice/onelna.spice
.include TOP/spice/lna_coil.spice
.include TOP/spice/lna_core.spice
.include TOP/spice/lna_bias.spice
xdut rfin rfout vdd 0 pd onelna
vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1
vpd pd_src 0 0
rpd pd_src pd 1k
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f
.control
set num_threads=1
set filetype=binary
sp dec 400 10meg 40.2g
write RAW S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
"""


def case(feed, lead, rb2=None):
    top = tempfile.mkdtemp(prefix="stab_wiring_")
    shutil.copytree(os.path.join(ROOT, "spice"), os.path.join(top, "spice"))
    core = os.path.join(top, "spice", "lna_core.spice")
    text = open(core).read()
    text = re.sub(r"^(xq2\w) c2 vb2 e2", r"\1 c2 base2 e2", text, flags=re.M)
    text = re.sub(r"^xrb2 vb2 b2x (.*)$", rf"lfeed vb2 local2 {feed}\nllead local2 base2 {lead}\nxrb2 local2 b2x \1",
                  text, flags=re.M)
    if rb2 is not None:
        text = re.sub(r"^xrb2 local2 b2x .*$", f"rb2 local2 b2x {rb2}", text, flags=re.M)
    open(core, "w").write(text)
    raw = os.path.join(top, "stab.raw")
    open(os.path.join(top, "stab.sp"), "w").write(DECK.replace("TOP", top).replace("RAW", raw))
    subprocess.run(["ngspice", "-b", os.path.join(top, "stab.sp")], capture_output=True, check=True)
    result = stability(*read_s(raw))
    shutil.rmtree(top)
    return result


def main(cases):
    print("feed  lead  rb2  k_min  b1_min  k_min_freq_ghz")
    for text in cases:
        fields = text.split(":")
        rb2 = float(fields[2]) if len(fields) > 2 else None
        result = case(fields[0], fields[1], rb2)
        print(f"{fields[0]}  {fields[1]}  {'kit' if rb2 is None else rb2}  {result['k_min']:.3f}"
              f"  {result['b1_min']:.3g}  {result['k_min_freq_hz'] / 1e9:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["1n:20p"])
