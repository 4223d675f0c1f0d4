# ----------------------------------------------------------------------------
# trim_target.py   Tone ratio of the built filter centred at 6.4 MHz
# ----------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

import numpy as np
from scipy import optimize

from corners import ROOT, header, netlist

FOLDER  = ROOT / "build" / "trim_target"
CORNERS = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
SWEEP   = np.linspace(4e6, 9e6, 1001)
SPAN    = 0.08


# every capacitor scaled alike, so the filter sits exactly at 6.4 MHz
def centred(filter_model, measure, model):
    def scaled(error):
        return replace(filter_model, die=replace(filter_model.die, capacitance=(error,) * model.NODES))

    def offset(error):
        wanted = scaled(error).wanted(SWEEP)[0]
        return measure.centre_frequency(SWEEP, 20 * np.log10(np.abs(wanted))) - measure.CENTRE

    return scaled(optimize.brentq(offset, -SPAN, SPAN, xtol=1e-6))


def corner_ratio(corner):
    folder = FOLDER / corner
    os.environ["SIGNOFF_HEADER"] = str(header(corner, folder))
    os.environ["SIGNOFF_NETLIST"] = str(netlist(folder))
    os.environ["SIGNOFF_VDD"] = str(CORNERS[corner])

    from model_blocks import BlockBench, corner_model
    from kirq import ladder, measure, model, trim

    filter_model, result = model.trimmed(corner_model(BlockBench()), trim.search)
    at_centre = centred(filter_model, measure, model)
    ideal = ladder.tone_ratio_db()
    return corner, result.code, at_centre.tone_ratio_db(), ideal


def main():
    with ProcessPoolExecutor(max_workers=len(CORNERS)) as pool:
        rows = list(pool.map(corner_ratio, CORNERS))
    print("corner,code,ratio_at_6.4MHz_db,prototype_db")
    for corner, code, ratio, ideal in rows:
        print(f"{corner},{code},{ratio:.3f},{ideal:.3f}")


if __name__ == "__main__":
    sys.exit(main())
