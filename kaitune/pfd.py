# ==============================================================================
# kaitune/pfd.py             PFD transfer, shortest pulse and charge-pump turn-on
# ==============================================================================
# The pfd bench writes one comparison per phase error, from reset, into transfer0,
# transfer1, ... The error of a case is read from its own edges, so the post step does not
# depend on the deck's list.

import os
import sys
from pathlib import Path

from kaitune import bench, waves

# The up-minus-dn width over the error, less its value at zero error, must lie within 10 %
# of one at every error from 10 ps up.
GAIN_BOUNDS = (0.9, 1.1)
SMALLEST = 9e-12

# The charge pump counts as on once its output current reaches this share of its level, read
# just before the other output rises in a case of 1 ns error.
ON_SHARE = 0.9
ON_ERROR = 1e-9
LEVEL_WINDOW = (0.4e-9, 0.1e-9)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise ValueError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not 0.5 < value < 2.0:
        raise ValueError(f"SIGNOFF_VDD {value} V is out of range")
    return value


def first_pulse(times, values, level, after):
    found = [(start, end) for start, end in waves.pulses(times, values, level) if start >= after]
    return found[0] if found else None


def comparison(columns, vdd, name=""):
    """Error, up and dn width and the pulses of the first comparison after resetb rises."""
    times = columns["time"]
    logic = (vdd - 0.025) / 2
    ref = waves.crossings(times, waves.column(columns, "v(ref)", name), vdd / 2, 1)
    div = waves.crossings(times, waves.column(columns, "v(div)", name), vdd / 2, 1)
    if not ref or not div:
        raise ValueError(f"{name}: no reference or divider edge")
    error = div[0] - ref[0]
    up = first_pulse(times, waves.column(columns, "v(up)", name), logic, min(ref[0], div[0]) - 1e-10)
    dn = first_pulse(times, waves.column(columns, "v(dn)", name), logic, min(ref[0], div[0]) - 1e-10)
    if up is None and dn is None:
        raise ValueError(f"{name}: neither up nor dn pulsed")
    width = {kind: (pulse[1] - pulse[0] if pulse else 0.0) for kind, pulse in (("up", up), ("dn", dn))}
    return {"error": error, "up": width["up"], "dn": width["dn"], "up_pulse": up, "dn_pulse": dn}


def transfer(cases):
    """Gain and monotonicity from [{error, up, dn}], one of them at zero error."""
    if len(cases) < 3:
        raise ValueError(f"{len(cases)} cases; the transfer needs three or more")
    ordered = sorted(cases, key=lambda case: case["error"])
    zero = min(ordered, key=lambda case: abs(case["error"]))
    if abs(zero["error"]) > 1e-12:
        raise ValueError(f"no case at zero error (the nearest is {zero['error'] * 1e12:.2f} ps)")
    offset = zero["up"] - zero["dn"]
    gains = [((case["up"] - case["dn"]) - offset) / case["error"] for case in ordered if case is not zero]
    if any(abs(case["error"]) < SMALLEST for case in ordered if case is not zero):
        raise ValueError("a case other than zero lies under 10 ps")
    differences = [case["up"] - case["dn"] for case in ordered]
    monotonic = all(later > earlier for earlier, later in zip(differences, differences[1:]))
    return {"gain_min": min(gains), "gain_max": max(gains), "monotonic": 1.0 if monotonic else 0.0,
            "offset_ps": offset * 1e12, "min_pulse_ps": min(zero["up"], zero["dn"]) * 1e12}


def turn_on(times, current, pulse, other, sign, name=""):
    """Time from the pulse's rising edge to the current reaching ON_SHARE of its level, the mean
    over the 0.3 ns that end 0.1 ns before the other output rises."""
    start = pulse[0]
    if other - start < LEVEL_WINDOW[0] + 0.2e-9:
        raise ValueError(f"{name}: the lone pulse lasts {(other - start) * 1e12:.0f} ps, too short to read its level")
    window = [(time, sign * value) for time, value in zip(times, current)
              if other - LEVEL_WINDOW[0] <= time <= other - LEVEL_WINDOW[1]]
    if len(window) < 2:
        raise ValueError(f"{name}: too few points to read the current's level")
    level = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(window, window[1:]))
    level /= window[-1][0] - window[0][0]
    if level <= 0:
        raise ValueError(f"{name}: the charge pump's current has the wrong sign in a lone pulse")
    for time, value in zip(times, current):
        if time > start and sign * value >= ON_SHARE * level:
            return time - start
    raise ValueError(f"{name}: the current never reached {ON_SHARE:.0%} of its level")


def compute(folder):
    folder = Path(folder)
    vdd = supply()
    files = sorted(folder.glob("transfer*"), key=lambda path: int(path.name[len("transfer"):] or -1))
    if not files:
        raise ValueError(f"no transfer files in {folder}")
    cases, columns_of = [], {}
    for path in files:
        columns = waves.read_columns(path)
        case = comparison(columns, vdd, path.name)
        cases.append(case)
        columns_of[id(case)] = columns
    result = transfer(cases)

    # charge pump turn-on in the cases nearest +1 ns and -1 ns, where one switch is on alone
    on = []
    for sign, kind in ((1, "up"), (-1, "dn")):
        case = min(cases, key=lambda case: abs(case["error"] - sign * ON_ERROR))
        if abs(case["error"] - sign * ON_ERROR) > 1e-11 or case[f"{kind}_pulse"] is None:
            raise ValueError(f"no lone {kind} pulse of 1 ns")
        columns = columns_of[id(case)]
        other = case["dn_pulse" if kind == "up" else "up_pulse"]
        if other is None:
            raise ValueError(f"no lagging pulse in the {kind} case of 1 ns")
        on.append(turn_on(columns["time"], waves.column(columns, "i(vcpo)"), case[f"{kind}_pulse"], other[0], sign,
                          kind))
    result["cp_on_ps"] = max(on) * 1e12
    result["pulse_margin"] = result["min_pulse_ps"] / result["cp_on_ps"]
    return result


def main(argv=None):
    return bench.post_step("pfd", sys.argv[1:] if argv is None else argv, compute)


if __name__ == "__main__":
    sys.exit(main())
