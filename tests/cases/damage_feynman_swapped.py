"""Lab fault, made by the damage suite's own code: the Feynman reference with control and
target swapped (knurl.damage.control_swapped: the A/AN labels on the B/BN tracks and the
other way round), so the command pair reaches the data diffusions and the data pair the gates."""
from knurl import damage, lab as labs
from knurl.build import load_source

LAB = "03-feynman"


def build():
    lab = labs.load(LAB)
    plan = lab.cells[0]
    (cell,) = load_source(lab.file("reference.py"))
    (swap,) = damage.control_swapped(lab, plan, cell)
    return swap.damaged
