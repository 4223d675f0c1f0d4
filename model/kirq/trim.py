# ----------------------------------------------------------------------------
# trim.py   Start-up search for the capacitor trim code
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from kirq.ladder import LAST_CODE

FIRST_PROBE       = 16
STEPS             = (8, 4, 2, 1)

# A filter inside the trim range keeps a code within half a step of the
# target, about 1.6 dB at mid-range and up to 2.1 dB in the model near code 0,
# where the step below is steeper. A residual beyond 2.5 dB means an RC outside
# the range or a code that does not reach the capacitors, so the trim fails.
RESIDUAL_LIMIT_DB = 2.5

# The built filter reads 12.69 to 13.02 dB at a 6.4 MHz centre over the three
# corners (make trim-target), against 13.8 dB for the ideal prototype. The
# op-amps' finite gain takes about 0.5 dB off the passband tone, and Riso and
# the summing nodes most of the rest, so aiming at the prototype's ratio would
# leave every trim about 0.6% low.
TARGET_DB         = 13.0


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    ratios: dict = field(default_factory=dict)
    order: list = field(default_factory=list)


def search(probe, write, read_back, target_db=TARGET_DB):
    result = TrimResult(code=FIRST_PROBE)

    def measure(code):
        write(code)
        applied = read_back()
        if applied != code:
            raise TrimError(f"trim code {code} written, {applied} read back")
        result.ratios[code] = float(probe(code))
        result.order.append(code)
        return result.ratios[code]

    # Binary search
    code = FIRST_PROBE
    below = measure(code) < target_db
    for step in STEPS:
        code = code + step if below else code - step
        below = measure(code) < target_db

    # Neighbour across the crossing
    neighbour = min(max(code + 1 if below else code - 1, 0), LAST_CODE)
    if neighbour not in result.ratios:
        measure(neighbour)

    candidates = sorted({code, neighbour})
    result.code = min(candidates, key=lambda c: abs(result.ratios[c] - target_db))

    # Residual of the kept code
    residual = result.ratios[result.code] - target_db
    if abs(residual) > RESIDUAL_LIMIT_DB:
        raise TrimError(f"trim code {result.code} ends {residual:+.2f} dB from the "
                        f"{target_db:.2f} dB target, beyond {RESIDUAL_LIMIT_DB} dB")
    return result
