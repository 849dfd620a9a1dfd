"""De-embed the DUT input energy from two sampled voltages, as a measurement would.

Only V1(t) (source side of the load resistor) and V2(t) (DUT side, where the probe
sits) are used; everything else is the bench's known R_L, R_p, C_p and mid level.
This is the extraction of 'Energy Consumption by Reversible Circuits in the 130 nm and 65 nm
nodes' ("Energy consumption extraction", eqs. 1-7), with the probe returning to the mid level
instead of ground.

Pure numpy/scipy: no simulator here, so the same code runs on scope captures.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.signal import savgol_filter

from ..errors import KnurlError

# Short window, order 3: measured before this module existed, a 51-point window
# barely moved the net energy but shifted the recovered energy by 15..120 %, so we
# keep the window short and apply it identically to V1 and V2 (same group delay).
MAX_SMOOTH_WINDOW = 11
SMOOTH_ORDER = 3


@dataclass
class BenchValues:
    r_load: float = 330e3     # ohm, source V1 to DUT node V2
    r_probe: float = 10e6     # ohm, probe V2 to mid level
    c_probe: float = 15e-12   # farad, probe V2 to mid level
    v_mid: float = 0.6        # volt, the level the probe and the stored energy return to


@dataclass
class EnergySplit:
    """Energy per cycle in joules; recovered is a positive number (energy sent back)."""

    injected: float
    recovered: float

    @property
    def net(self) -> float:
        return self.injected - self.recovered

    @property
    def ratio(self) -> float:
        return self.recovered / self.injected if self.injected > 0 else float("nan")


@dataclass
class Deembedded:
    t: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    i_rl: np.ndarray
    i_rp: np.ndarray
    i_cp: np.ndarray
    i_dut: np.ndarray
    ground_ref: EnergySplit   # P = V2 * i_DUT (what ngspice's v*i integrates)
    mid_ref: EnergySplit      # P = (V2 - Vmid) * i_DUT (stored energy, probe return)
    window: tuple[float, float] = field(default=(0.0, 0.0))


def uniform_grid(t: np.ndarray, v: np.ndarray, t0: float, t1: float, n: int) -> tuple[np.ndarray, np.ndarray]:
    """Linear interpolation onto n+1 equally spaced samples from t0 to t1 inclusive."""
    tu = np.linspace(t0, t1, n + 1)
    return tu, np.interp(tu, t, v)


def split_energy(t: np.ndarray, p: np.ndarray, n_cycles: int) -> EnergySplit:
    """Trapezoidal integral of the positive and negative parts, per cycle."""
    if n_cycles < 1:
        raise KnurlError("need at least one whole cycle to integrate")
    inj = np.trapezoid(np.clip(p, 0.0, None), t)
    rec = -np.trapezoid(np.clip(p, None, 0.0), t)
    return EnergySplit(inj / n_cycles, rec / n_cycles)


def deembed(
    t: np.ndarray,
    v1: np.ndarray,
    v2: np.ndarray,
    period: float,
    cycles: int,
    bench: BenchValues,
    samples_per_cycle: int = 20000,
    skip_cycles: int = 1,
    smooth_window: int = 11,
    noise_uv: float = 0.0,
    seed: int = 1,
) -> Deembedded:
    """Extract i_DUT and its energy over cycles skip_cycles..cycles (whole cycles only)."""
    t = np.asarray(t, float)
    v1 = np.asarray(v1, float)
    v2 = np.asarray(v2, float)
    if not (t.shape == v1.shape == v2.shape) or t.size < 4:
        raise KnurlError("deembed: t, V1 and V2 must be equal-length arrays of >= 4 samples")
    if cycles <= skip_cycles:
        raise KnurlError(f"deembed: {cycles} cycles leave none after {skip_cycles} start-up cycle(s)")
    if t[-1] < cycles * period * (1 - 1e-9):
        raise KnurlError(f"deembed: waveform ends at {t[-1]:.4g} s, before {cycles} cycles of {period:.4g} s")
    if smooth_window > MAX_SMOOTH_WINDOW or smooth_window < SMOOTH_ORDER + 2 or smooth_window % 2 == 0:
        raise KnurlError(f"deembed: smoothing window must be odd, {SMOOTH_ORDER + 2}..{MAX_SMOOTH_WINDOW}")

    # Uniform grid over the whole record (the smoothing needs neighbours at the edges
    # of the integration window), then keep only whole cycles after start-up.
    n_total = samples_per_cycle * cycles
    tu, v1u = uniform_grid(t, v1, 0.0, cycles * period, n_total)
    _, v2u = uniform_grid(t, v2, 0.0, cycles * period, n_total)
    if noise_uv > 0:
        # A scope's vertical noise: independent per sample and per channel, seeded
        # so a run can be repeated.
        rng = np.random.default_rng(seed)
        v1u = v1u + rng.normal(0.0, noise_uv * 1e-6, v1u.size)
        v2u = v2u + rng.normal(0.0, noise_uv * 1e-6, v2u.size)
    dt = tu[1] - tu[0]
    v1s = savgol_filter(v1u, smooth_window, SMOOTH_ORDER)
    v2s = savgol_filter(v2u, smooth_window, SMOOTH_ORDER)
    dv2 = savgol_filter(v2u, smooth_window, SMOOTH_ORDER, deriv=1, delta=dt)

    i_rl = (v1s - v2s) / bench.r_load
    i_rp = (v2s - bench.v_mid) / bench.r_probe
    i_cp = bench.c_probe * dv2
    i_dut = i_rl - i_rp - i_cp

    k0 = skip_cycles * samples_per_cycle
    sl = slice(k0, n_total + 1)
    n_cyc = cycles - skip_cycles
    tw = tu[sl]
    gnd = split_energy(tw, v2s[sl] * i_dut[sl], n_cyc)
    mid = split_energy(tw, (v2s[sl] - bench.v_mid) * i_dut[sl], n_cyc)
    return Deembedded(
        t=tw, v1=v1s[sl], v2=v2s[sl], i_rl=i_rl[sl], i_rp=i_rp[sl], i_cp=i_cp[sl],
        i_dut=i_dut[sl], ground_ref=gnd, mid_ref=mid, window=(tw[0], tw[-1]),
    )
