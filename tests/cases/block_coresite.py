"""Planted fault (the block): one of our double-height cells declared on the kit's CoreSite
(0.48 x 3.78) instead of knurl_dh in the library LEF. The placer then treats it as a cell of
the single rows and may put it on an odd row, where its VSS rails land on VDD; the flow reports
nothing (../shared/KIT-NOTES.md). The rail-parity check must catch it on the placed block."""
import re

CELL = "knurl_toffoli"       # the widest pass-transistor cell, two instances in the block


def damage(lef_text: str, cell: str = CELL) -> str:
    """The LEF with `cell`'s SITE line changed to CoreSite; everything else untouched."""
    block = re.search(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}\n", lef_text, re.M | re.S)
    if block is None:
        raise ValueError(f"the LEF has no macro {cell}")
    damaged, n = re.subn(r"^(\s*)SITE \S+ ;", r"\1SITE CoreSite ;", block.group(0), count=1, flags=re.M)
    if n != 1:
        raise ValueError(f"macro {cell} names no SITE")
    return lef_text[:block.start()] + damaged + lef_text[block.end():]
