# ----------------------------------------------------------------------------
# test_model_records.py   Statistics and tables of the model records
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from kirq import model, records

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_records                               # noqa: E402

GARBLED = [None, [], [1.0, np.nan], [1.0, np.inf], ["a", "b"], [[1.0, 2.0]], [1 + 1j, 2 + 0j]]


# ----------------------------------------------------------------------------
# Spread of samples
# ----------------------------------------------------------------------------
def test_relative_sigma_of_a_known_set():
    assert records.relative_sigma([1.0, 2.0, 3.0]) == pytest.approx(0.5)


@pytest.mark.parametrize("values", GARBLED + [[2.0], [1.0, -1.0]])
def test_relative_sigma_refuses_unusable_samples(values):
    with pytest.raises(ValueError):
        records.relative_sigma(values)


def test_pair_sigma_averages_the_sides_and_the_segments():
    assert records.pair_sigma(0.002) == pytest.approx(0.002 / np.sqrt(2))
    assert records.pair_sigma(0.002, segments=2) == pytest.approx(0.001)


@pytest.mark.parametrize("sigma, segments", [(None, 1), (-0.01, 1), (np.nan, 1), ("0.01", 1),
                                             (0.01, 0), (0.01, 1.5), (0.01, True)])
def test_pair_sigma_refuses_bad_input(sigma, segments):
    with pytest.raises(ValueError):
        records.pair_sigma(sigma, segments)


def test_corner_sigmas_take_each_corner_as_three_sigma():
    below, above = records.corner_sigmas(1.0, 1.15, 0.88)
    assert below == pytest.approx(0.04)
    assert above == pytest.approx(0.05)


@pytest.mark.parametrize("typical, high, low", [(1.0, 0.88, 1.15), (1.0, 1.0, 0.9), (1.0, None, 0.9),
                                                (1.0, 1.1, 0.0), (np.nan, 1.1, 0.9)])
def test_corner_sigmas_refuse_corners_that_do_not_bracket(typical, high, low):
    with pytest.raises(ValueError):
        records.corner_sigmas(typical, high, low)


@pytest.mark.parametrize("failures, count, confidence, bound", [
    (0, 1000, 0.95, 1 - 0.05 ** (1 / 1000)),
    (0, 1000, 0.99, 1 - 0.01 ** (1 / 1000)),
    (0, 1, 0.95, 0.95),
    (1, 10, 0.95, 0.39416),
    (9, 10, 0.95, 0.99488),
    (10, 10, 0.95, 1.0),
])
def test_failure_rate_bound_of_known_counts(failures, count, confidence, bound):
    assert records.failure_rate_bound(failures, count, confidence) == pytest.approx(bound, abs=5e-5)


def test_failure_rate_bound_rises_with_failures_and_falls_with_dies():
    assert records.failure_rate_bound(0, 1000) < records.failure_rate_bound(1, 1000)
    assert records.failure_rate_bound(1, 1000) < records.failure_rate_bound(1, 100)
    assert records.failure_rate_bound(0, 1000) == pytest.approx(0.0030, abs=1e-4)


@pytest.mark.parametrize("failures, count, confidence", [
    (None, 1000, 0.95), (0, None, 0.95), (-1, 1000, 0.95), (1001, 1000, 0.95), (0, 0, 0.95),
    (0.5, 1000, 0.95), (True, 1000, 0.95), (0, 1000, 0.0), (0, 1000, 1.0), (0, 1000, np.nan),
    (0, 1000, "0.95"),
])
def test_failure_rate_bound_refuses_bad_counts(failures, count, confidence):
    with pytest.raises(ValueError):
        records.failure_rate_bound(failures, count, confidence)


def test_split_normal_scales_each_side_on_its_own():
    errors = records.split_normal([-1.0, 0.0, 2.0], 0.1, 0.2)
    assert errors == pytest.approx([-0.1, 0.0, 0.4])


@pytest.mark.parametrize("deviates, low, high", [([np.nan], 0.1, 0.1), ([1.0], -0.1, 0.1),
                                                 ([1.0], 0.1, None)])
def test_split_normal_refuses_bad_input(deviates, low, high):
    with pytest.raises(ValueError):
        records.split_normal(deviates, low, high)


def test_correlation_span_of_known_columns():
    base = np.array([1.0, 2.0, 4.0, 3.0])
    samples = np.stack([base, 2 * base + 1, -base], axis=1)
    assert records.correlation_span(samples) == pytest.approx((-1.0, 1.0))


@pytest.mark.parametrize("samples", [None, [1.0, 2.0, 3.0], [[1.0, 2.0], [2.0, 3.0]],
                                     [[1.0, 5.0], [2.0, 5.0], [3.0, 5.0]],
                                     [[1.0, 2.0], [np.nan, 3.0], [3.0, 1.0]]])
def test_correlation_span_refuses_unusable_samples(samples):
    with pytest.raises(ValueError):
        records.correlation_span(samples)


# ----------------------------------------------------------------------------
# Figures over dies
# ----------------------------------------------------------------------------
def test_summary_of_a_known_set():
    result = records.summary([1.0, 2.0, 3.0, 6.0], "high")
    assert (result.count, result.mean, result.worst) == (4, 3.0, 6.0)
    assert result.sigma == pytest.approx(np.std([1, 2, 3, 6], ddof=1))


@pytest.mark.parametrize("values", [[0.5, -3.0, 2.0], [2.0, -3.0, 0.5], [-3.0, 0.5, 2.0]])
def test_worst_from_a_target_is_the_farthest_on_either_side(values):
    assert records.summary(values, 0.0).worst == -3.0
    assert records.summary([-value for value in values], 0.0).worst == 3.0


@pytest.mark.parametrize("values", [[6.1, 6.4, 6.9], [6.9, 6.4, 6.1]])
def test_worst_high_and_low_ignore_the_order(values):
    assert records.summary(values, "high").worst == 6.9
    assert records.summary(values, "low").worst == 6.1
    assert records.summary(values, 6.4).worst == 6.9


def test_summary_of_one_die_has_no_spread():
    result = records.summary([1.5], "low")
    assert (result.mean, result.sigma, result.worst) == (1.5, 0.0, 1.5)


@pytest.mark.parametrize("values", GARBLED)
def test_summary_refuses_unusable_figures(values):
    with pytest.raises(ValueError):
        records.summary(values, "high")


@pytest.mark.parametrize("worst", ["middle", None, np.nan])
def test_summary_refuses_an_unknown_worst(worst):
    with pytest.raises(ValueError):
        records.summary([1.0, 2.0], worst)


def test_outside_counts_both_limits():
    values = [6.1, 6.3, 6.5, 6.6, 6.7]
    assert records.outside(values, 6.208, 6.592) == 3
    assert records.outside(values, low=6.208) == 1
    assert records.outside(values, high=6.592) == 2
    assert records.outside([], high=1.5) == 0


@pytest.mark.parametrize("values, low, high", [([1.0], None, None), ([np.nan], 0.0, 1.0),
                                               (None, 0.0, 1.0), ([1.0], "low", None)])
def test_outside_refuses_bad_input(values, low, high):
    with pytest.raises(ValueError):
        records.outside(values, low, high)


# ----------------------------------------------------------------------------
# Drift over temperature
# ----------------------------------------------------------------------------
def test_drift_of_a_known_line():
    temperatures = [-40, 0, 27, 50, 85, 125]
    errors = [2.0 - 0.05 * temperature for temperature in temperatures]
    drift = records.drift_per_degree(temperatures, errors)
    assert drift == pytest.approx(-0.05)
    assert records.interval(drift, 1.0) == pytest.approx(20.0)
    assert records.interval(0.05, 1.0) == pytest.approx(20.0)


@pytest.mark.parametrize("temperatures, errors", [([27], [0.0]), ([0, 27], [0.0]), ([27, 27], [0.0, 1.0]),
                                                  ([0, 27], [0.0, np.nan]), (None, [0.0, 1.0])])
def test_drift_refuses_unusable_records(temperatures, errors):
    with pytest.raises(ValueError):
        records.drift_per_degree(temperatures, errors)


@pytest.mark.parametrize("slope, limit", [(0.0, 1.0), (0.05, 0.0), (0.05, -1.0), (None, 1.0), (np.nan, 1.0)])
def test_interval_refuses_no_drift_or_no_limit(slope, limit):
    with pytest.raises(ValueError):
        records.interval(slope, limit)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_noise_groups_add_powers_by_source():
    sources = {"input_i": 1.0, "input_q": 2.0, "termination1_i": 3.0, "ladder21_q": 4.0,
               "cross2_i": 5.0, "zero_i1": 6.0, "opamp_q3": 7.0, "isolation": 8.0, "load": 9.0}
    groups = records.noise_groups(sources)
    assert list(groups) == [name for name, _ in records.NOISE_GROUPS]
    assert list(groups.values()) == [3.0, 7.0, 5.0, 6.0, 7.0, 17.0]


def test_noise_groups_cover_every_source_in_operation():
    stage = model.Stage(capacitance=1e-12, switch_resistance=1.0, zero_resistance=100.0,
                        opamp=model.Opamp(a0=100.0, wt=1.5e9, p2=5e8), noise=5e-9)
    resistance = dict.fromkeys(("ladder", "ladder2", "test", "cross1", "cross2", "cross3"), 1e4)
    blocks = model.Blocks(resistance=resistance, stages={10: (stage,) * 3}, branches=(2e4,) * model.STEPS)
    for step in range(model.STEPS):
        filter_model = model.Filter(blocks=blocks, code=10, step=step)
        sources = {name: power[0] for name, power in filter_model.noise_sources([6.4e6]).items()}
        assert sum(records.noise_groups(sources).values()) == pytest.approx(sum(sources.values()))


@pytest.mark.parametrize("sources", [{}, None, {"mystery": 1.0}, {"input_i": -1.0},
                                     {"input_i": np.nan}, {"input_i": [1.0, 2.0]}])
def test_noise_groups_refuse_unknown_or_bad_sources(sources):
    with pytest.raises(ValueError):
        records.noise_groups(sources)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def test_list_table_writes_every_cell():
    text = records.list_table("Title", ["a", "b"], [[1, None], ["x", ""]])
    assert text == (".. list-table:: Title\n   :header-rows: 1\n\n"
                    "   * - a\n     - b\n   * - 1\n     - -\n   * - x\n     - -\n")


@pytest.mark.parametrize("rows", [[], [[1]], [[1, 2, 3]]])
def test_list_table_refuses_empty_or_ragged_rows(rows):
    with pytest.raises(ValueError):
        records.list_table("Title", ["a", "b"], rows)


def test_generated_document_names_its_generator():
    text = records.generated("benches/model_records.py (make model-records)", ["Paragraph.\n"])
    assert text.startswith(".. Written by benches/model_records.py (make model-records); do not edit.\n\n")
    with pytest.raises(ValueError):
        records.generated("anything", [])


# ----------------------------------------------------------------------------
# Element sigmas of the model dies
# ----------------------------------------------------------------------------
def sigmas(**values):
    known = {name: 0.0 for name in model_records.RESISTOR_SHAPES}
    known.update({f"bank{stage}": 0.0 for stage in (1, 2, 3)})
    known.update({f"wt{stage}": 0.0 for stage in (1, 2, 3)})
    known.update(values)
    return known


def test_element_sigmas_scale_each_device_to_its_pair():
    resistor, nodes = model_records.element_sigmas(sigmas(input=0.003, segment=0.002, segment2=0.0026,
                                                          cross2=0.004, zero1=0.01, bank3=0.0002, wt2=0.04))
    assert resistor["input_q"] == pytest.approx(0.003 / np.sqrt(2))
    assert resistor["termination3_i"] == pytest.approx(0.001)
    assert resistor["ladder12_q"] == pytest.approx(0.001)
    assert resistor["ladder23_q"] == pytest.approx(0.0013)
    assert resistor["ladder21_i"] == pytest.approx(0.0013)
    assert resistor["cross2_q"] == pytest.approx(0.004 / np.sqrt(2))
    assert resistor["cross1_i"] == 0.0
    assert nodes["zero"] == pytest.approx(np.array([1, 0, 0, 1, 0, 0]) * 0.01 / np.sqrt(2))
    assert nodes["capacitance"] == pytest.approx(np.array([0, 0, 1, 0, 0, 1]) * 0.0002 / np.sqrt(2))
    assert nodes["unity_gain"] == pytest.approx(np.array([0, 1, 0, 0, 1, 0]) * 0.04)


def test_element_sigmas_treat_no_kit_mismatch_as_zero():
    resistor, _ = model_records.element_sigmas(sigmas(test=None))
    assert resistor["test"] == 0.0


def test_element_sigmas_need_every_device():
    incomplete = sigmas()
    del incomplete["cross3"]
    with pytest.raises(KeyError):
        model_records.element_sigmas(incomplete)


# ----------------------------------------------------------------------------
# Failing dies
# ----------------------------------------------------------------------------
BOUNDS = {"fc_mhz": (6.208, 6.592), "ripple_db": 1.5, "irr_db": 30.0}


def die(fc_mhz=6.4, ripple_db=0.8, irr_db=50.0):
    return {"die": 0, "code": 10, "fc_mhz": fc_mhz, "ripple_db": ripple_db, "irr_db": irr_db}


def test_failing_dies_count_each_die_once():
    rows = [die(), die(fc_mhz=6.2), die(fc_mhz=6.6), die(ripple_db=1.6), die(irr_db=29.0),
            die(fc_mhz=6.6, ripple_db=2.0, irr_db=20.0), {"die": 7, "failed": "trim", "during": "trim"},
            die(fc_mhz=6.208), die(fc_mhz=6.592), die(ripple_db=1.5), die(irr_db=30.0)]
    assert model_records.failing_dies(rows, BOUNDS) == 6
    assert model_records.failing_dies(rows[::-1], BOUNDS) == 6
    assert model_records.failing_dies([die()] * 5, BOUNDS) == 0


@pytest.mark.parametrize("row", [die(fc_mhz=np.nan), die(irr_db=None), die(ripple_db="0.8")],
                         ids=["nan", "none", "text"])
def test_failing_dies_refuse_garbled_figures(row):
    with pytest.raises(ValueError):
        model_records.failing_dies([die(), row], BOUNDS)


def test_failing_dies_need_every_figure():
    row = die()
    del row["irr_db"]
    with pytest.raises(KeyError):
        model_records.failing_dies([row], BOUNDS)


def test_dies_document_bounds_the_failure_rate(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "DOC", tmp_path)
    rows = {"tt": [{**die(), "residual_db": 0.1}] * 1000,
            "slow_cold": [{**die(), "residual_db": 0.1}] * 9 + [die(irr_db=20.0) | {"residual_db": 0.1}],
            "fast_hot": [{**die(), "residual_db": -0.2}] * 9 + [{"die": 3, "failed": "trim", "during": "trim"}]}
    model_records.dies_document({"limits": BOUNDS, "dies": rows})
    text = (tmp_path / "model_dies.rst").read_text()
    failing = text.split("Dies failing the trim or any limit")[1].split("* -")[0]
    bound = text.split("upper bound at 95% confidence (%)")[1].split("\n\n")[0]
    assert failing.split() == ["-", "0", "-", "1", "-", "1"]
    assert bound.split() == ["-", "0.30", "-", "39.42", "-", "39.42"]
