# ----------------------------------------------------------------------------
# model.py   Error model from block benches, against the transistors
# ----------------------------------------------------------------------------
from dataclasses import replace

import numpy as np

from harness import Bench, SpiceError, db, fail, measure, report, trim
from kirq import model
from model_blocks import BlockBench, corner_model


def main():
    bench = BlockBench()
    filter_model = corner_model(bench)
    filter_model, result = model.trimmed(filter_model, trim.search)
    report("code", result.code)

    # only the codes simulated so far, before the filter replaces the blocks
    stages = dict(filter_model.blocks.stages)
    filter_model = replace(filter_model, blocks=replace(filter_model.blocks, stages=stages))
    bench.session.clear()

    # transistor filter at the model's code
    transistors = Bench()
    transistors.write_code(result.code)
    if transistors.read_code() != result.code:
        raise trim.TrimError(f"code {result.code} not applied to the transistor filter")
    transistors.set_drive(wanted=1.0)
    frequency, out_i, _ = transistors.sweep()

    modelled = db(filter_model.wanted(frequency)[0])
    report("gain_error_db", measure.gain_error_db(frequency, modelled, db(out_i)))
    report("model_fc_mhz", measure.centre_frequency(frequency, modelled) / 1e6)
    report("model_ripple_db", measure.ripple_db(frequency, modelled))
    report("model_noise_nv", float(filter_model.input_noise([measure.CENTRE])[0]) * 1e9)
    _, _, conductance = filter_model.conductances()
    for stage, values in enumerate(filter_model.blocks.stages[result.code], start=1):
        report(f"wt{stage}_mhz", values.opamp.wt / (2 * np.pi * 1e6))
        report(f"excess_phase{stage}_deg", float(values.opamp.excess_phase_deg(measure.CENTRE)))
        matched = model.matched_zero_resistance(values, conductance[stage - 1])
        report(f"zero_match{stage}", values.zero_resistance / matched)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
