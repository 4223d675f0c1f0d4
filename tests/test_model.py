# ----------------------------------------------------------------------------
# test_model.py   Error and noise model against known answers
# ----------------------------------------------------------------------------
import functools
from dataclasses import replace

import numpy as np
import pytest

from kirq import ladder, measure, model, trim

PROTOTYPE_BAND = (5.2e6, 7.6e6)
SWEEP          = np.linspace(4e6, 9e6, 501)
CENTRE_CODE    = 14
IDEAL_OPAMP    = model.Opamp(a0=1e12, wt=1e18, p2=1e18)
KELVIN         = 300.15


def ideal_stages(scale=1.0):
    return tuple(model.Stage(capacitance=value * scale, switch_resistance=0.0,
                             zero_resistance=1e-9, opamp=IDEAL_OPAMP)
                 for value in ladder.CAPACITANCE)


def ideal_blocks(stages=None, **settings):
    resistance = {"ladder": ladder.RESISTANCE, "ladder2": ladder.RESISTANCE / ladder.SWING_SCALE[1],
                  "test": ladder.TEST_RESISTANCE}
    for stage, value in enumerate(ladder.CROSS_RESISTANCE, start=1):
        resistance[f"cross{stage}"] = value
    blocks = model.Blocks(resistance=resistance,
                          stages=stages or {ladder.NOMINAL_CODE: ideal_stages()},
                          branches=(ladder.INPUT_RESISTANCE,) * model.STEPS,
                          temperature=KELVIN - model.KELVIN, isolation=1e-9,
                          load_resistance=1e15, load_capacitance=0.0)
    return replace(blocks, **settings)


def db(value):
    return 20 * np.log10(np.abs(value))


# ----------------------------------------------------------------------------
# Prototype
# ----------------------------------------------------------------------------
def test_ideal_blocks_give_the_prototype():
    wanted = db(model.Filter(ideal_blocks(), ladder.NOMINAL_CODE).wanted(SWEEP)[0])
    assert wanted.max() == pytest.approx(0.0, abs=0.01)
    assert measure.ripple_db(SWEEP, wanted, PROTOTYPE_BAND) == pytest.approx(0.5, abs=0.01)
    edges = np.interp(PROTOTYPE_BAND, SWEEP, wanted)
    assert edges == pytest.approx([-0.5, -0.5], abs=0.02)
    assert measure.centre_frequency(SWEEP, wanted) == pytest.approx(6.4e6, rel=2e-3)


def test_ideal_blocks_reject_the_image():
    filter_model = model.Filter(ideal_blocks(), ladder.NOMINAL_CODE)
    out_i, out_q = filter_model.wanted(SWEEP)
    image_i, image_q = filter_model.image(SWEEP)
    rejection = measure.image_rejection_db(SWEEP, db(out_i), db(image_i), db(out_q), db(image_q))
    assert rejection > 60


def test_mixer_imbalance_sets_the_image_rejection():
    # one percent of gain imbalance leaks half of it into the image: -46 dB
    die = model.Die(iq_gain=0.01)
    filter_model = model.Filter(ideal_blocks(), ladder.NOMINAL_CODE, die)
    leak = db(filter_model.image([6.4e6])[0]) - db(filter_model.wanted([6.4e6])[0])
    assert leak[0] == pytest.approx(20 * np.log10(0.01 / 2.01), abs=0.3)


# ----------------------------------------------------------------------------
# Integrator and op-amp
# ----------------------------------------------------------------------------
WT = 2 * np.pi * 250e6
C  = 5e-12
G  = 0.3e-3


def single_pole(**settings):
    return model.Opamp(a0=1e12, wt=WT, p2=1e18, **settings)


def test_matched_zero_gives_an_ideal_integrator():
    frequency = np.linspace(1e6, 10e6, 10)
    stage = model.Stage(capacitance=C, switch_resistance=0.0,
                        zero_resistance=1 / (C * WT), opamp=single_pole())
    ideal = -G / (2j * np.pi * frequency * (C + G / WT))
    assert model.integrator_gain(stage, G, frequency) == pytest.approx(ideal, rel=1e-6)


def test_uncompensated_integrator_lags_by_its_known_excess_phase():
    frequency = 7.6e6
    omega = 2 * np.pi * frequency
    stage = model.Stage(capacitance=C, switch_resistance=0.0, zero_resistance=1e-9,
                        opamp=single_pole())
    gain = model.integrator_gain(stage, G, frequency)[0]
    error = np.degrees(np.angle(gain / (-G / (1j * omega * C))))
    assert error == pytest.approx(-np.degrees(np.arctan2(omega / WT, 1 + G / (C * WT))), abs=1e-6)
    assert error == pytest.approx(-1.7, abs=0.05)


# the real part of the denominator -G v / y, fitted in w^2 at low frequency
def second_order_term(stage):
    omega = 2 * np.pi * np.linspace(0.2e6, 1e6, 9)
    denominator = -G / model.integrator_gain(stage, G, omega / (2 * np.pi))
    return -np.polyfit(omega ** 2, denominator.real, 2)[1]


def test_matched_zero_clears_the_second_order_term():
    opamp = model.Opamp(a0=120.0, wt=WT, p2=2 * np.pi * 80e6)
    stage = model.Stage(capacitance=C, switch_resistance=25.0, zero_resistance=1.0, opamp=opamp,
                        summing_capacitance=0.16 * C, summing_conductance=3e-6)
    naive = replace(stage, zero_resistance=1 / (C * WT) - 25.0)
    matched = replace(stage, zero_resistance=model.matched_zero_resistance(stage, G))
    scale = C ** 2 / (C * WT)
    assert abs(second_order_term(matched)) < 1e-3 * scale
    assert second_order_term(naive) > 0.2 * scale


def test_matched_zero_of_a_single_pole_is_one_over_c_wt():
    stage = model.Stage(capacitance=C, switch_resistance=0.0, zero_resistance=1.0, opamp=single_pole())
    assert model.matched_zero_resistance(stage, G) == pytest.approx(1 / (C * WT), rel=1e-9)


def test_switch_resistance_adds_to_the_zero():
    frequency = [6.4e6]
    opamp = single_pole()
    split = model.Stage(capacitance=C, switch_resistance=30.0, zero_resistance=120.0, opamp=opamp)
    joined = model.Stage(capacitance=C, switch_resistance=0.0, zero_resistance=150.0, opamp=opamp)
    assert model.integrator_gain(split, G, frequency) == pytest.approx(
        model.integrator_gain(joined, G, frequency), rel=1e-12)


def test_plate_capacitance_lengthens_the_zero():
    # Cp from the plate to ground behind Rc turns Rc C into Rc (C + Cp)
    frequency = [6.4e6]
    opamp = single_pole()
    plate = model.Stage(capacitance=C, switch_resistance=0.0, zero_resistance=120.0, opamp=opamp,
                        plate_capacitance=0.1 * C)
    longer = model.Stage(capacitance=C, switch_resistance=0.0, zero_resistance=132.0, opamp=opamp)
    assert model.integrator_gain(plate, G, frequency) == pytest.approx(
        model.integrator_gain(longer, G, frequency), rel=1e-12)


def test_plate_capacitance_shortens_the_matched_zero():
    plain = model.Stage(capacitance=C, switch_resistance=0.0, zero_resistance=1.0, opamp=single_pole())
    plate = replace(plain, plate_capacitance=0.25 * C)
    assert model.matched_zero_resistance(plate, G) == pytest.approx(
        model.matched_zero_resistance(plain, G) / 1.25, rel=1e-12)


def test_plate_capacitance_branch_against_the_circuit():
    # a nodal solve of out -Rc- plate -C- vg with Cp at the plate, against the model
    omega = 2 * np.pi * 6.4e6
    zero, plate_capacitance = 110.0, 0.3 * C
    stage = model.Stage(capacitance=C, switch_resistance=0.0, zero_resistance=zero, opamp=single_pole(),
                        plate_capacitance=plate_capacitance)
    s = 1j * omega
    plate = (1 / zero) / (1 / zero + s * plate_capacitance + s * C)
    exact = plate * s * C
    modelled = s * C / (1 + s * stage.series_resistance() * C)
    assert abs(modelled / exact - 1) < 1e-3


def test_negative_plate_capacitance_is_refused():
    with pytest.raises(ValueError):
        model.Stage(capacitance=C, switch_resistance=0.0, zero_resistance=100.0, opamp=single_pole(),
                    plate_capacitance=-1e-15)


def test_excess_phase_of_a_known_pole():
    opamp = model.Opamp(a0=1e6, wt=WT, p2=2 * np.pi * 100e6)
    assert opamp.excess_phase_deg(10e6) == pytest.approx(np.degrees(np.arctan(0.1)), abs=1e-9)


def test_fit_recovers_a_known_opamp():
    known = model.Opamp(a0=120.0, wt=2 * np.pi * 220e6, p2=2 * np.pi * 80e6)
    frequency = np.linspace(5e6, 8e6, 13)
    gain = 1 / known.inverse_gain(2j * np.pi * frequency)
    fitted = model.Opamp.fit(frequency, gain)
    assert [fitted.a0, fitted.wt, fitted.p2] == pytest.approx([known.a0, known.wt, known.p2], rel=1e-6)


def test_fit_over_a_wide_band_weighs_every_point_alike():
    # 1% gain errors of alternating sign, 0.1 MHz to 2 GHz
    known = model.Opamp(a0=120.0, wt=2 * np.pi * 220e6, p2=2 * np.pi * 80e6)
    frequency = np.geomspace(1e5, 2e9, 41)
    error = 0.01 * (-1) ** np.arange(frequency.size)
    gain = (1 + error) / known.inverse_gain(2j * np.pi * frequency)
    fitted = model.Opamp.fit(frequency, gain)
    assert [fitted.a0, fitted.wt, fitted.p2] == pytest.approx([known.a0, known.wt, known.p2], rel=0.01)


@pytest.mark.parametrize("gain", [
    [30 - 5j, np.nan, 20 - 8j],
    [30 - 5j, 25 - 6j],
    [30 + 5j, 25 + 6j, 20 + 7j],
], ids=["nan", "two_points", "phase_lead"])
def test_fit_refuses_a_garbled_gain(gain):
    with pytest.raises(ValueError):
        model.Opamp.fit(np.linspace(5e6, 8e6, len(gain)), np.array(gain))


# ----------------------------------------------------------------------------
# Gain steps
# ----------------------------------------------------------------------------
BRANCHES = np.array([1, 2, 4, 8])
SLICES   = (0.22e-12, 0.19e-12, 0.12e-12, 0.0)
LOADS    = (0.26e-12, 0.31e-12, 0.39e-12, 0.57e-12)


def test_steps_connect_the_bank_groups_in_thermometer_order():
    assert np.cumsum(model.GROUP_BRANCHES).tolist() == BRANCHES.tolist()


@pytest.mark.parametrize("step", range(model.STEPS))
def test_step_multiplies_the_input_conductance(step):
    blocks = ideal_blocks()
    _, drive, _ = model.Filter(blocks, ladder.NOMINAL_CODE).conductances()
    _, stepped, _ = model.Filter(blocks, ladder.NOMINAL_CODE, step=step).conductances()
    assert stepped[[0, 3], [0, 1]] == pytest.approx(BRANCHES[step] * drive[[0, 3], [0, 1]], rel=1e-12)
    assert np.delete(stepped, [0, 3], axis=0) == pytest.approx(np.delete(drive, [0, 3], axis=0))


@pytest.mark.parametrize("step", range(model.STEPS))
def test_step_raises_the_passband_by_its_branches(step):
    filter_model = model.Filter(ideal_blocks(), ladder.NOMINAL_CODE)
    stepped = replace(filter_model, step=step)
    rise = db(stepped.wanted(SWEEP)[0]) - db(filter_model.wanted(SWEEP)[0])
    assert rise == pytest.approx(np.full(SWEEP.size, 20 * np.log10(BRANCHES[step])), abs=1e-6)


def test_each_group_has_its_own_branch_resistance():
    branches = (20.1e3, 19.9e3, 19.7e3, 19.4e3)
    blocks = ideal_blocks(branches=branches, source_resistance=100.0)
    for step in range(model.STEPS):
        counts = model.GROUP_BRANCHES[:step + 1]
        expected = 1 / sum(count / branch for count, branch in zip(counts, branches)) + 100.0
        filter_model = model.Filter(blocks, ladder.NOMINAL_CODE, step=step)
        assert filter_model.resistance("input_q") == pytest.approx(expected, rel=1e-12)


def test_group_branches_invert_the_bank_conductance():
    branches = (20.1e3, 19.9e3, 19.7e3, 19.4e3)
    blocks = ideal_blocks(branches=branches)
    conductance = [1 / model.Filter(blocks, ladder.NOMINAL_CODE, step=step).input_resistance()
                   for step in range(model.STEPS)]
    assert model.group_branches(conductance) == pytest.approx(branches, rel=1e-12)


@pytest.mark.parametrize("conductance", [[5e-5, 1e-4, 2e-4], [5e-5, 5e-5, 2e-4, 4e-4],
                                         [5e-5, 1e-4, np.nan, 4e-4], [0.0, 1e-4, 2e-4, 4e-4]],
                         ids=["three_steps", "flat", "nan", "zero"])
def test_group_branches_refuse_a_bank_that_does_not_rise(conductance):
    with pytest.raises(ValueError, match="conductance"):
        model.group_branches(conductance)


@pytest.mark.parametrize("step", range(model.STEPS - 1))
def test_slice_makes_c1_smaller_by_its_value_at_its_step(step):
    filter_model = model.Filter(ideal_blocks(slices=SLICES), ladder.NOMINAL_CODE, step=step)
    before = [stage.capacitance for stage in filter_model.stages()]
    after = [stage.capacitance for stage in replace(filter_model, step=step + 1).stages()]
    opened = SLICES[step] - SLICES[step + 1]
    assert np.subtract(before, after) == pytest.approx([opened, 0, 0, opened, 0, 0], abs=1e-24)


def test_slices_and_bank_load_reach_only_the_first_stages():
    bare = model.Filter(ideal_blocks(), ladder.NOMINAL_CODE)
    loaded = model.Filter(ideal_blocks(slices=SLICES, input_capacitance=LOADS), ladder.NOMINAL_CODE)
    s = 2j * np.pi * np.array([6.4e6])
    capacitance = np.subtract([stage.capacitance for stage in loaded.stages()],
                              [stage.capacitance for stage in bare.stages()])
    summing = (loaded.summing(s) - bare.summing(s))[0] / s[0]
    assert capacitance == pytest.approx([SLICES[0], 0, 0, SLICES[0], 0, 0], abs=1e-24)
    assert summing == pytest.approx([LOADS[0], 0, 0, LOADS[0], 0, 0], abs=1e-24)


@pytest.mark.parametrize("step", [4, -1, 1.0, True, "1", None])
def test_garbled_step_fails(step):
    with pytest.raises(ValueError, match="gain step"):
        model.Filter(ideal_blocks(), ladder.NOMINAL_CODE, step=step)


@pytest.mark.parametrize("name, value", [("branches", (20e3,) * 3), ("branches", (20e3, 0.0, 20e3, 20e3)),
                                         ("branches", (20e3, np.nan, 20e3, 20e3)),
                                         ("slices", (0.1e-12, 0.2e-12, 0.0, 0.0)),
                                         ("input_capacitance", (0.1e-12, -0.1e-12, 0.2e-12, 0.3e-12))],
                         ids=["three", "zero", "nan", "rising_slices", "negative_load"])
def test_garbled_gain_blocks_fail(name, value):
    with pytest.raises(ValueError, match=name):
        ideal_blocks(**{name: value})


# ----------------------------------------------------------------------------
# Missing and garbled parameters
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["cross2", "ladder2"])
def test_missing_resistance_fails(kind):
    blocks = ideal_blocks()
    resistance = dict(blocks.resistance)
    del resistance[kind]
    with pytest.raises(ValueError, match=kind):
        replace(blocks, resistance=resistance)


@pytest.mark.parametrize("name, value", [("capacitance", np.nan), ("capacitance", 0.0),
                                         ("zero_resistance", -1.0),
                                         ("switch_resistance", np.inf), ("switch_resistance", -1.0)])
def test_garbled_stage_fails(name, value):
    with pytest.raises(ValueError, match=name):
        replace(ideal_stages()[0], **{name: value})


def test_garbled_opamp_fails():
    with pytest.raises(ValueError, match="wt"):
        model.Opamp(a0=100.0, wt=-1.0, p2=1e9)


def test_unsimulated_code_fails():
    with pytest.raises(ValueError, match="code 3"):
        model.Filter(ideal_blocks(), 3).wanted([6.4e6])


def test_stage_count_is_checked():
    with pytest.raises(ValueError, match="stages"):
        ideal_blocks({ladder.NOMINAL_CODE: ideal_stages()[:2]})


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_input_resistor_noise_is_that_of_the_pair():
    # both halves of the pair, 4kTR each, in series for the differential input
    filter_model = model.Filter(ideal_blocks(), ladder.NOMINAL_CODE)
    sources = filter_model.noise_sources([6.4e6])
    referred = sources["input_i"] / np.abs(filter_model.wanted([6.4e6])[0]) ** 2
    expected = 8 * model.BOLTZMANN * KELVIN * ladder.INPUT_RESISTANCE
    assert referred[0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("step", range(model.STEPS))
def test_input_noise_falls_with_the_input_resistance(step):
    # only the input pairs are noisy, so the density is 8kT of the bank's resistance
    filter_model = model.Filter(ideal_blocks(), ladder.NOMINAL_CODE, step=step)
    sources = filter_model.noise_sources([6.4e6])
    referred = (sources["input_i"] + sources["input_q"]) / np.abs(filter_model.wanted([6.4e6])[0]) ** 2
    expected = 2 * 8 * model.BOLTZMANN * KELVIN * ladder.INPUT_RESISTANCE / BRANCHES[step]
    assert referred[0] == pytest.approx(expected, rel=1e-9)


def test_output_resistors_make_their_parallel_noise():
    blocks = replace(ideal_blocks(), isolation=250.0, load_resistance=20e3, load_capacitance=10e-12)
    sources = model.Filter(blocks, ladder.NOMINAL_CODE).noise_sources([1e3])
    parallel = 250.0 * 20e3 / 20.25e3
    total = sources["isolation"] + sources["load"]
    assert total[0] == pytest.approx(8 * model.BOLTZMANN * KELVIN * parallel, rel=1e-4)


def test_opamp_noise_is_referred_through_its_node():
    # a unit op-amp noise at I1 with every other source silent
    stages = list(ideal_stages())
    stages[0] = replace(stages[0], noise=1e-9)
    filter_model = model.Filter(ideal_blocks({10: tuple(stages)}), 10)
    sources = filter_model.noise_sources([6.4e6])
    assert sources["opamp_i1"][0] > 0
    assert sources["opamp_i2"][0] == 0


# ----------------------------------------------------------------------------
# Trim on the model
# ----------------------------------------------------------------------------
def test_search_keeps_the_code_of_the_prototype():
    # the drawn capacitance is the prototype's at code 14
    stages = {code: ideal_stages(float(ladder.trim_factor(code) / ladder.trim_factor(CENTRE_CODE)))
              for code in range(ladder.LAST_CODE + 1)}
    filter_model = model.Filter(ideal_blocks(stages), trim.FIRST_PROBE)
    prototype = functools.partial(trim.search, target_db=ladder.TARGET_RATIO_DB)
    trimmed, result = model.trimmed(filter_model, prototype)
    assert result.code == CENTRE_CODE
    assert trimmed.code == CENTRE_CODE
    assert abs(result.ratios[CENTRE_CODE] - ladder.TARGET_RATIO_DB) < 0.2
