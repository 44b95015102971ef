import os
import re
from pathlib import Path

from checkercell import spice
from checkercell.cells import hvpass

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"


def drain_current(tmp_path, params, corner, temp, vsg, vsd, vs=3.0):
    width = params.w * params.nf * params.rows
    deck = f"""* one kit device of the pass array's size
.lib {MODELS}/models/cornerMOShv.lib {corner}
.temp {temp}
Vs s 0 {vs}
Vg g 0 {vs - vsg}
Vd d 0 {vs - vsd}
XM d g s s sg13_hv_pmos w={width}u l={params.l}u ng={params.nf * params.rows} m=1
.control
op
let id = i(Vd) * 1e6
echo "id_ua = $&id"
.endc
.end
"""
    output = spice.run(deck, tmp_path, "size").check().output
    found = re.search(r"^id_ua = (\S+)", output, re.M)
    assert found, output
    return float(found.group(1))


def test_reference_carries_full_load_at_slow_hot(tmp_path):
    # the LDO sizes the pass array for 500 uA at ss, 85 C, 3.0 V, with the gate 2.2 V down
    current = drain_current(tmp_path, hvpass.HvpassParams(), "mos_ss", 85, 2.2, 1.8)
    assert 475 < current < 525


def test_half_the_array_falls_short(tmp_path):
    # the pass_half_fingers fault of the LDO leans on this
    half = hvpass.HvpassParams(rows=1)
    current = drain_current(tmp_path, half, "mos_ss", 85, 2.2, 1.8)
    assert current < 300
