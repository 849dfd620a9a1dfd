"""The electrical side of a device family (lv: sg13_lv_*, 1.2 V core; hv: sg13_hv_*, 3.3 V thick
oxide): the kit's model library, its corners (section, supply, temperature) and the dual-line
drive levels a lab gets unless its pins.toml sets its own ([drive] mid / amplitude), and a cell's
Drive: the phase each of its pairs moves in (signoff/sim.py draws the pulses from it).

lv is exactly what ngspice.py has always used, so every lv deck stays the same text.
hv corners follow the kit's 3.3 V I/O Liberty names: typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C
(libs.ref/sg13g2_io/lib), with cornerMOShv.lib's mos_tt / mos_ss sections.
"""
from dataclasses import dataclass

from . import ngspice
from .errors import KnurlError


@dataclass(frozen=True)
class Family:
    name: str
    nmos: str
    pmos: str
    model_lib: str
    corners: dict          # name -> (library section, supply V, temperature C)
    mid: float             # dual-line rest level: half the supply at tt
    amplitude: float       # default pulse height away from mid

    def corner(self, name: str) -> tuple:
        if name not in self.corners:
            raise KnurlError(f"unknown corner {name!r} (choose {', '.join(self.corners)})")
        return self.corners[name]

    def model_lines(self, corner_name: str) -> str:
        if self.name == "lv":
            return ngspice.model_lines(corner_name)     # the text every lv deck has always had
        section, _, temp = self.corner(corner_name)
        return f".lib {self.model_lib} {section}\n.temp {temp}\n.options savecurrents=0\n"


LV = Family("lv", "sg13_lv_nmos", "sg13_lv_pmos", "cornerMOSlv.lib", dict(ngspice.CORNERS), 0.6, 0.5)
# hv amplitude 1.3 V. Measured with the SIM item on the R+C extracted references (labs 14-16,
# 5 fF, 1 MHz, tt and ss): the transmission-gate cells pass from 0.9 V (the Feynman fails at
# 0.8 V: its pass gates, at Vgs ~ A against hv thresholds raised by 1.65 V of body bias, leave
# the previous pulse's charge on the outputs at the rest instant); lab 16's slice needs 1.1 V
# (its clocked inverters restoring A onto the power clock have one device on; at 1.0 V CINTN
# rests 0.11 V off). 1.3 V leaves 0.2 V over the worst cell and keeps every line inside the ss
# supply (1.65 + 1.3 = 2.95 < 3.0 V).
HV = Family("hv", "sg13_hv_nmos", "sg13_hv_pmos", "cornerMOShv.lib",
            {"tt": ("mos_tt", 3.30, 25.0), "ss": ("mos_ss", 3.00, 125.0)}, 1.65, 1.3)
FAMILIES = {f.name: f for f in (LV, HV)}


def family(name: str) -> Family:
    if name not in FAMILIES:
        raise KnurlError(f"unknown device family {name!r} (choose {', '.join(FAMILIES)})")
    return FAMILIES[name]


@dataclass(frozen=True)
class Drive:
    """phases: true-line name -> phase of every pair (inputs and outputs); clocks: the true
    lines of the clock pairs. Lines not named take the default phase 1 (data). mid / amplitude:
    the levels (the lv family's unless the lab sets its own); family: the devices' models and
    supplies."""
    phases: dict
    clocks: frozenset = frozenset()
    mid: float = LV.mid
    amplitude: float = LV.amplitude
    family: str = "lv"

    @classmethod
    def from_commands(cls, commands) -> "Drive":
        """The two-phase drive from a set of command lines (phase 0; everything else 1)."""
        return cls({name: 0 for name in commands})

    def phase(self, line: str) -> int:
        return self.phases.get(line, 1)

    @property
    def count(self) -> int:
        """N, the number of phases: at least two, so that a lab without commands keeps its data
        pulse from a quarter to three quarters."""
        return max(2, max(self.phases.values(), default=1) + 1)
