"""Reference layouts of lab 16: lab 06's three Cuccaro cells in thick oxide (3.3 V).

The same generator as lab 06 (its chains, its router, its pins), run on the hv frame: lab 06's
strips (NMOS 0.79 .. 1.19, PMOS 2.59 .. 2.99) lie inside knurl.frame.HV's zones, and its grid
(gate and contact columns 0.48 apart, pads on three Metal1 tracks between the strips) leaves an
hv gate (0.45 NMOS, 0.40 PMOS) 0.175 from the next contact and its pads 0.18 from the other
device's pad, so only the devices, the gate lengths and the frame change. Lab 06's reference.py
is loaded by path (labs are folders, not packages) and never altered by this file.
"""
import importlib.util
from pathlib import Path

from knurl.frame import HV

LAB06 = Path(__file__).resolve().parent.parent / "06-cuccaro-slice" / "reference.py"
NAMES = {"knurl_maj": "knurl_hv_maj", "knurl_uma": "knurl_hv_uma",
         "knurl_cuccaro_slice": "knurl_hv_cuccaro_slice"}


def _lab06():
    spec = importlib.util.spec_from_file_location("knurl_lab06_reference", LAB06)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build():
    lab06 = _lab06()
    cells = [lab06.knurl_maj(HV), lab06.knurl_uma(HV), lab06.knurl_cuccaro_slice(HV)]
    for cell in cells:
        cell.name = NAMES[cell.name]
    return cells
