# ==============================================================================
# kaitune/loop.py            Linear phase-domain model of the loop
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, signal
from scipy.optimize import brentq

BANDWIDTH_DIVISOR = 10


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{what} {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} {value!r} is not a positive finite number")
    return float(value)


@dataclass(frozen=True)
class Loop:
    icp: float    # A
    kvco: float   # Hz/V
    n: int
    r: float      # Ohm
    c1: float     # F
    c2: float     # F
    fref: float   # Hz

    def __post_init__(self):
        for name in ("icp", "kvco", "c1", "c2", "fref"):
            object.__setattr__(self, name, _positive(getattr(self, name), name))
        if isinstance(self.n, bool) or not isinstance(self.n, (int, np.integer)) or self.n < 1:
            raise ValueError(f"n {self.n!r} is not a positive whole divide ratio")
        if isinstance(self.r, bool) or not isinstance(self.r, (int, float, np.integer, np.floating)) \
                or not math.isfinite(self.r) or self.r < 0:
            raise ValueError(f"r {self.r!r} is not a finite resistance of 0 Ohm or more")
        object.__setattr__(self, "n", int(self.n))
        object.__setattr__(self, "r", float(self.r))

    @property
    def ctotal(self):
        return self.c1 + self.c2

    @property
    def tau_pole(self):
        """R C1 C2 / (C1 + C2), the time constant of the second pole."""
        return self.r * self.c1 * self.c2 / self.ctotal


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def design(bandwidth, phase_margin, icp, kvco, n=8, fref=150e6):
    """Loop whose open-loop gain crosses unity at bandwidth (Hz) with phase_margin (degrees).

    The zero and the second pole are placed geometrically about the crossover wc, so
    tan(PM) = b / (2 sqrt(1 + b)) with b = C1 / C2, which gives
    b = 2 tan(PM) (tan(PM) + sec(PM)), C1 + C2 = Icp KVCO sqrt(1 + b) / (N wc^2),
    C2 = (C1 + C2) / (1 + b) and R = sqrt(1 + b) / (wc C1)."""
    bandwidth = _positive(bandwidth, "bandwidth")
    icp, kvco, fref = _positive(icp, "icp"), _positive(kvco, "kvco"), _positive(fref, "fref")
    if isinstance(phase_margin, bool) or not isinstance(phase_margin, (int, float)) \
            or not math.isfinite(phase_margin):
        raise ValueError(f"phase margin {phase_margin!r} is not a number")
    if not 0 < phase_margin < 90:
        raise ValueError(f"a phase margin of {phase_margin} deg cannot be met by a third-order "
                         "charge-pump loop; it must lie above 0 and below 90 deg")
    if bandwidth > fref / BANDWIDTH_DIVISOR:
        raise ValueError(f"a bandwidth of {bandwidth / 1e6:.4g} MHz is above fref/{BANDWIDTH_DIVISOR} "
                         f"({fref / BANDWIDTH_DIVISOR / 1e6:.4g} MHz), where the continuous-time model of the PFD no longer holds")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"n {n!r} is not a positive whole divide ratio")

    angle = math.radians(phase_margin)
    ratio = 2 * math.tan(angle) * (math.tan(angle) + 1 / math.cos(angle))
    omega = 2 * math.pi * bandwidth
    ctotal = icp * kvco * math.sqrt(1 + ratio) / (n * omega ** 2)
    c2 = ctotal / (1 + ratio)
    c1 = ratio * c2
    r = math.sqrt(1 + ratio) / (omega * c1)
    return Loop(icp=icp, kvco=kvco, n=n, r=r, c1=c1, c2=c2, fref=fref)


# ------------------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------------------

def open_loop(loop, f):
    """G(j 2 pi f) = Icp KVCO (1 + s R C1) / (N s^2 (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return loop.icp * loop.kvco * (1 + s * loop.r * loop.c1) / (
        loop.n * s ** 2 * loop.ctotal * (1 + s * loop.tau_pole))


def unity_gain(loop):
    """Frequency in Hz at which |G| crosses 1, by root search on log |G| against log f."""
    low, high = math.log10(loop.fref) - 9, math.log10(loop.fref) + 3
    gain = lambda exponent: math.log(abs(open_loop(loop, 10 ** exponent)))
    if not gain(low) > 0 > gain(high):
        raise ValueError(f"|G| does not cross 1 between {10 ** low:.3g} Hz and {10 ** high:.3g} Hz")
    return 10 ** brentq(gain, low, high, xtol=1e-12)


def phase_margin(loop):
    """180 deg plus the phase of G at the unity-gain frequency."""
    angle = float(np.angle(open_loop(loop, unity_gain(loop))))
    if angle > 0:
        angle -= 2 * math.pi
    return 180 + math.degrees(angle)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def closed_loop(loop):
    """scipy.signal transfer function G / (1 + G) from reference to divided phase or frequency."""
    gain = loop.icp * loop.kvco / (loop.n * loop.ctotal)
    numerator = np.array([gain * loop.r * loop.c1, gain])
    denominator = np.array([loop.tau_pole, 1.0, 0.0, 0.0])
    denominator[2:] += numerator
    if loop.r == 0:
        numerator, denominator = numerator[1:], denominator[1:]
    return signal.TransferFunction(numerator, denominator)


def closed_loop_step(loop, times, step=1.0, quantity="frequency"):
    """Response at times (s) to a reference frequency step of step Hz applied at t = 0.

    quantity "frequency" gives the VCO output frequency change in Hz, N step G / (1 + G),
    "divided" the divided frequency change and "vctrl" the change of vctrl in V (output
    change over KVCO). The closed-loop transfer function is converted to state space by
    scipy.signal.tf2ss and evaluated exactly at every time with the matrix exponential."""
    scale = {"frequency": loop.n, "divided": 1.0, "vctrl": loop.n / loop.kvco}
    if quantity not in scale:
        raise ValueError(f"quantity {quantity!r} is not one of {', '.join(scale)}")
    times = np.asarray(times, dtype=float)
    if times.size and (not np.all(np.isfinite(times)) or times.min() < 0):
        raise ValueError("times must be finite and not negative")

    system = closed_loop(loop)
    a, b, c, d = signal.tf2ss(system.num, system.den)
    order = a.shape[0]
    augmented = np.zeros((order + 1, order + 1))
    augmented[:order, :order] = a
    augmented[:order, order:] = b
    response = np.empty(times.shape)
    for index, time in np.ndenumerate(times):
        state = linalg.expm(augmented * time)[:order, order]
        response[index] = (c @ state).item() + d.item()
    return scale[quantity] * step * response


def settling_time(loop, tolerance=0.01):
    """Time after which the step response stays within tolerance (a fraction) of its final value."""
    tolerance = _positive(tolerance, "tolerance")
    if tolerance >= 1:
        raise ValueError(f"tolerance {tolerance} must be a fraction below 1")
    poles = closed_loop(loop).poles
    slowest = -max(poles.real)
    if slowest <= 1e-9 * max(abs(poles)):
        raise ValueError(f"closed loop is not stable (poles {', '.join(f'{p:.3g}' for p in poles)} rad/s), "
                         "so it never settles")

    # Bracket on a grid out to where the slowest pole has decayed well past the tolerance
    horizon = (math.log(1 / tolerance) + 12) / slowest
    times, response = signal.step(closed_loop(loop), T=np.linspace(0, horizon, 4001))
    error = np.abs(response - 1) - tolerance
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise ValueError(f"step response still outside {tolerance:g} at {horizon:.3g} s")
    crossing = lambda time: abs(closed_loop_step(loop, [time], quantity="divided")[0] - 1) - tolerance
    return brentq(crossing, times[last], times[last + 1], xtol=1e-15)
