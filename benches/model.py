# ----------------------------------------------------------------------------
# model.py   Error model from block benches, against the transistors
# ----------------------------------------------------------------------------
from dataclasses import replace

import numpy as np

from harness import Bench, SpiceError, db, fail, measure, report, trim
from kirq import model
from model_blocks import BlockBench, corner_model

TOP_STEP = model.STEPS - 1


def main():
    bench = BlockBench()
    filter_model = corner_model(bench)
    filter_model, result = model.trimmed(filter_model, trim.search)
    report("code", result.code)

    # only the codes simulated so far, before the filter replaces the blocks
    stages = dict(filter_model.blocks.stages)
    filter_model = replace(filter_model, blocks=replace(filter_model.blocks, stages=stages))
    bench.session.clear()

    # transistor filter at the model's code, at 0 dB and at the top step
    transistors = Bench()
    transistors.write_code(result.code)
    if transistors.read_code() != result.code:
        raise trim.TrimError(f"code {result.code} not applied to the transistor filter")
    transistors.set_drive(wanted=1.0)
    frequency, out_i, _ = transistors.sweep()
    transistors.set_gain(TOP_STEP)
    transistors.read_code()
    _, top_i, _ = transistors.sweep()

    modelled = db(filter_model.wanted(frequency)[0])
    top = db(replace(filter_model, step=TOP_STEP).wanted(frequency)[0])
    report("gain_error_db", measure.gain_error_db(frequency, modelled, db(out_i)))
    report("gain_error_top_db", measure.gain_error_db(frequency, top, db(top_i)))
    report("model_fc_mhz", measure.centre_frequency(frequency, modelled) / 1e6)
    report("model_ripple_db", measure.ripple_db(frequency, modelled))
    report("model_noise_nv", float(filter_model.input_noise([measure.CENTRE])[0]) * 1e9)
    for step in range(model.STEPS):
        noise = replace(filter_model, step=step).input_noise([measure.CENTRE])[0]
        report(f"model_noise{step}_nv", float(noise) * 1e9)

    # Rc against its match at 0 dB, the I1 bank with its slices
    stages = filter_model.stages()
    _, _, conductance = filter_model.conductances()
    for stage, values in enumerate(stages[:model.STAGES], start=1):
        report(f"wt{stage}_mhz", values.opamp.wt / (2 * np.pi * 1e6))
        report(f"excess_phase{stage}_deg", float(values.opamp.excess_phase_deg(measure.CENTRE)))
        matched = model.matched_zero_resistance(values, conductance[stage - 1])
        report(f"zero_match{stage}", values.zero_resistance / matched)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
