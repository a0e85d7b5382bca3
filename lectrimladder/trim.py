"""Production trim of the passband edge."""

import math
import numbers

# target f0 of each cutoff range, by the rng pin
TARGETS_HZ = {0: 1.00e6, 1: 0.500e6}
# the edge row: f0 within 2 %
ROW_LOW, ROW_HIGH = 0.98, 1.02


def row_ends(target_hz):
    """The row's ends at target_hz: (0.98 f0, 1.02 f0)."""
    return ROW_LOW * target_hz, ROW_HIGH * target_hz


# range 0
TARGET_HZ = TARGETS_HZ[0]
ROW_LOW_HZ, ROW_HIGH_HZ = row_ends(TARGET_HZ)
EDGE_DB = -0.5
# below the deepest passband valley of a filter that meets the ripple row
BISECT_DB = -1.5

LAST_CODE = 31
# the dac's drawn unit fingers: 52 in the reference, 36 fixed, 31 switched
# (design review R19)
DAC_REFERENCE, DAC_FIXED = 52, 36
# the edge's sensitivity to I_C2, d ln(edge) / d ln(I_C2): 0.755 to 0.776 at
# 3.3 V, 27 C over tt, slow and fast (make model-records, extracted ota and cmfb)
SENSITIVITY = 0.77
WALK_STEPS = 2
# ln(edge) against x = ln(I_C2 / I_C2(0)) / ln(I_C2(31) / I_C2(0)) bows above
# the chord through codes 0 and 31 by CURVATURE x (1 - x): 0.018 to 0.021 over
# tt, slow and fast (calibration table, make model-records)
CURVATURE = 0.020


class TrimError(RuntimeError):
    """The trim cannot reach its target (no bracket, or a failed probe)."""


def dac_current(code):
    """I_C2 at code, in units of code 16's: (36 + code)/52."""
    return (DAC_FIXED + code) / DAC_REFERENCE


def edge_step(code):
    """Ratio of the edge at code + 1 to the edge at code."""
    return (dac_current(code + 1) / dac_current(code)) ** SENSITIVITY


def walk_hz(code, target_hz=TARGET_HZ):
    """Walk probe at code: f0 over the root of the edge's step to code + 1."""
    return target_hz / math.sqrt(edge_step(code))


def predicted_start(level_0_hz, level_31_hz, target_hz=TARGET_HZ):
    """Code at which to start the search for c*, from where codes 0 and 31 read BISECT_DB.

    Each level is the highest frequency at which that code's gain falls
    through BISECT_DB. The level of every code follows from the two ends and
    CURVATURE; of the two codes about the level's crossing of f0, the one
    nearer it is returned, since a start on c* or on the code below it finds
    c* in two probes. None where the ends give no prediction.
    """
    ends = (level_0_hz, level_31_hz)
    if not all(isinstance(e, numbers.Real) and not isinstance(e, bool) and math.isfinite(e) and e > 0
               for e in ends):
        return None
    if not level_31_hz > level_0_hz:
        return None

    # level of each code, ln f = ln f0 + x ln(f31 / f0) + CURVATURE x (1 - x)
    span = math.log(dac_current(LAST_CODE) / dac_current(0))
    rise = math.log(level_31_hz / level_0_hz)

    def level(code):
        x = math.log(dac_current(code) / dac_current(0)) / span
        return math.log(level_0_hz) + x * rise + CURVATURE * x * (1 - x)

    # the two codes about the crossing, and the nearer
    target = math.log(target_hz)
    above = next((c for c in range(LAST_CODE + 1) if level(c) >= target), LAST_CODE)
    if above == 0:
        return 0
    below = above - 1
    crossing = below + (target - level(below)) / (level(above) - level(below))
    return above if crossing > below + 0.5 else below


def trim_search(probe, predict=None, target_hz=TARGET_HZ):
    """Trim code to f0 = target_hz from probe(code, f_hz) -> gain in dB at f_hz against 10 kHz.

    predict, if given, is called once after the bracket and returns a code at
    which to start the search for c*, or None to bisect the whole range.
    """
    if isinstance(target_hz, bool) or not isinstance(target_hz, numbers.Real) or not (
            math.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target_hz must be a positive frequency, got {target_hz!r}")
    probes = []

    def read(code, f_hz):
        where = f"code {code} at {f_hz / 1e6:.4f} MHz"
        try:
            gain = probe(code, f_hz)
        except Exception as exc:
            raise TrimError(f"probe of {where} failed: {exc}") from exc
        if isinstance(gain, bool) or not isinstance(gain, numbers.Real) or not math.isfinite(gain):
            raise TrimError(f"probe of {where} returned {gain!r}, not a finite gain in dB")
        probes.append((code, f_hz, float(gain)))
        return float(gain)

    # bracket by the row, each end on the edge's own definition
    row_low_hz, row_high_hz = row_ends(target_hz)
    low_end = read(0, row_high_hz)
    high_end = read(LAST_CODE, row_low_hz)
    low_fault = (f"code 0 reads {low_end:.3f} dB at {row_high_hz / 1e6:.2f} MHz, not under "
                 f"{EDGE_DB:g} dB, so its edge is {row_high_hz / 1e6:.2f} MHz or above")
    high_fault = (f"code {LAST_CODE} reads {high_end:.3f} dB at {row_low_hz / 1e6:.2f} MHz, under "
                  f"{EDGE_DB:g} dB, so its edge is below {row_low_hz / 1e6:.2f} MHz")

    def no_bracket(faults):
        return TrimError(
            f"codes 0..{LAST_CODE} do not bracket {row_low_hz / 1e6:.2f}..{row_high_hz / 1e6:.2f} MHz: "
            + "; ".join(faults)
            + ". The range may be off centre, or the edge falls with the code (swapped dac bits or polarity)")
    if not low_end < EDGE_DB:
        raise no_bracket([low_fault] + ([high_fault] if not high_end >= EDGE_DB else []))

    # bisect on g >= T, with code 31 taken as passing
    failing, passing = -1, LAST_CODE

    # Start from the prediction: probe it, then step away from it, by one
    # code twice and then in steps that double, until the answer turns. That
    # brackets c* as the bisection would, and both reach the same c* while g
    # rises with the code.
    start = predict() if predict else None
    if start is not None:
        code = min(max(int(start), 0), LAST_CODE)
        passed = code == LAST_CODE or read(code, target_hz) >= BISECT_DB
        if passed:
            passing = code
        else:
            failing = code
        steps = 0
        while passing - failing > 1:
            step = 1 if steps < 2 else 2 ** (steps - 1)
            code = max(passing - step, failing + 1) if passed else min(failing + step, passing - 1)
            passes = read(code, target_hz) >= BISECT_DB
            if passes:
                passing = code
            else:
                failing = code
            if passes != passed:
                break
            steps += 1

    while passing - failing > 1:
        code = (failing + passing) // 2
        if read(code, target_hz) >= BISECT_DB:
            passing = code
        else:
            failing = code
    c_star = passing

    # Code 31 can read under -0.5 dB at 0.98 f0 from its last passband valley
    # when its edge lies well above f0 (design review R15). Where a lower
    # code meets g >= T, code 31's edge is above 0.98 f0 and the reading was
    # that valley; where none does, its edge is near 0.98 f0, the reading lies
    # on the skirt, and it stands.
    if not high_end >= EDGE_DB and c_star == LAST_CODE:
        raise no_bracket([high_fault])

    # walk up while the edge lies below the midpoint to the next code
    code = c_star
    for _ in range(WALK_STEPS):
        if code == LAST_CODE or read(code, walk_hz(code, target_hz)) >= EDGE_DB:
            break
        code += 1

    return {"code": code, "c_star": c_star, "probes": probes, "n_probes": len(probes)}
