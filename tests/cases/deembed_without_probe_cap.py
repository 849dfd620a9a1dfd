"""Deliberate test bug, planted by tests/test_6_energy.py: a copy of knurl/energy/deembed.py with
the probe capacitance's current left out of i_DUT (i_Cp set to zero). The product is never
changed; the test loads the patched copy from its own tmp folder and hands its deembed() to
knurl.energy.bench.reextract, which must then fail its pass mark on the injected energy."""
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2] / "knurl" / "energy" / "deembed.py"
RIGHT = "    i_cp = bench.c_probe * dv2\n"
BUG = "    i_cp = np.zeros_like(dv2)      # the planted bug: the probe capacitance's current left out\n"


def patched(work: Path):
    """The patched copy, loaded as a module of its own."""
    text = SOURCE.read_text()
    if text.count(RIGHT) != 1:
        raise AssertionError(f"{SOURCE} no longer has the line this patch replaces: {RIGHT.strip()}")
    work.mkdir(parents=True, exist_ok=True)
    copy = work / "deembed_without_probe_cap.py"
    copy.write_text(text.replace(RIGHT, BUG))
    from conftest import module_copy        # the tests' folder: this case is loaded by a test
    return module_copy("knurl.energy.deembed_without_probe_cap", copy)
