"""A gate's verdict on one cell: an item of POINTS[name] points when it passes, none when it does
not, with the reason. Every gate (gates.py, sim_restoring.py) scores in these."""
from dataclasses import dataclass

POINTS = {"DRC": 20, "LVS": 20, "SIM": 20, "PINS": 20, "ABUT": 20}


@dataclass
class Item:
    cell: str
    name: str
    ok: bool
    detail: str

    @property
    def points(self) -> int:
        return POINTS[self.name] if self.ok else 0
