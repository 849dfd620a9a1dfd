"""Deliberate test bug, used only by the tests (never part of the product).

Planted fault (the block): our double-height logic cells declared on the kit's CoreSite
(0.48 x 3.78) instead of knurl_dh in the library LEF. The placer then treats them as cells of
the single rows and puts some on odd rows, where their VSS rails land on VDD; the flow reports
nothing (../shared/KIT-NOTES.md). The rail-parity check must catch it on the placed block.

Every logic cell is damaged, not one: a single damaged cell lands on an even row by chance often
enough (knurl_toffoli's two instances did once lab 12 joined the block), and then there is no
fault to catch. The taps and the fill keep their site: the flow places the taps itself."""
import re

KEEP = ("knurl_tap", "knurl_fill")


def damage(lef_text: str) -> tuple[str, set]:
    """The LEF with every logic macro's SITE line changed to CoreSite, and the damaged names."""
    damaged_names = set()

    def one(m):
        name = m.group(1)
        if name in KEEP:
            return m.group(0)
        text, n = re.subn(r"^(\s*)SITE \S+ ;", r"\1SITE CoreSite ;", m.group(0), count=1, flags=re.M)
        if n != 1:
            raise ValueError(f"macro {name} names no SITE")
        damaged_names.add(name)
        return text

    out = re.sub(r"^MACRO (\S+)\n.*?^END \1\n", one, lef_text, flags=re.M | re.S)
    if not damaged_names:
        raise ValueError("the LEF has no logic macro")
    return out, damaged_names
