# ----------------------------------------------------------------------------
# test_ladder.py   Linear filter model against the prototype
# ----------------------------------------------------------------------------
import csv
from pathlib import Path

import numpy as np
import pytest

from kirq import ladder, measure
from kirq.ladder import Filter, db

TESTS       = Path(__file__).parent
UNITS       = {"pF": 1e-12, "kOhm": 1e3, "mS": 1e-3, "Ohm": 1.0}
RIPPLE_BAND = np.linspace(5.2e6, 7.6e6, 241)
PASSBAND    = np.linspace(5.4e6, 7.4e6, 201)


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


DRAWN_VALUES = read_csv(TESTS / "cases" / "drawn_values.csv")
CHEBYSHEV    = {row["element"]: float(row["value"])
                for row in read_csv(TESTS / "fixtures" / "chebyshev_0p5db.csv")}


def ripple(gain):
    return float(gain.max() - gain.min())


def chebyshev_prototype(order, ripple_db):
    beta = np.log(1 / np.tanh(ripple_db * np.log(10) / 40))
    gamma = np.sinh(beta / (2 * order))
    k = np.arange(1, order + 1)
    a = np.sin((2 * k - 1) * np.pi / (2 * order))
    b = gamma ** 2 + np.sin(k * np.pi / order) ** 2

    g = [2 * a[0] / gamma]
    for i in range(1, order):
        g.append(4 * a[i - 1] * a[i] / (b[i - 1] * g[i - 1]))
    load = 1.0 if order % 2 else 1 / np.tanh(beta / 4) ** 2
    return np.array(g + [load])


# ----------------------------------------------------------------------------
# Prototype and drawn values
# ----------------------------------------------------------------------------
def test_tabulated_prototype_matches_the_closed_form():
    tabulated = [CHEBYSHEV[f"g{k}"] for k in range(1, 5)]
    assert chebyshev_prototype(3, 0.5) == pytest.approx(tabulated, abs=5e-5)


def test_model_prototype_is_the_tabulated_one():
    tabulated = [CHEBYSHEV[f"g{k}"] for k in range(1, 4)]
    assert ladder.PROTOTYPE == pytest.approx(tabulated, abs=5e-5)
    assert ladder.PROTOTYPE == pytest.approx(chebyshev_prototype(3, 0.5)[:3], abs=1e-9)


@pytest.mark.parametrize("order, ripple_db", [(1, 0.5), (5, 0.5), (7, 0.1), (9, 1.0)])
def test_prototype_of_other_designs_matches_the_closed_form(order, ripple_db):
    closed_form = chebyshev_prototype(order, ripple_db)[:order]
    assert ladder.chebyshev_prototype(order, ripple_db) == pytest.approx(closed_form, abs=1e-9)


def test_ladder_of_the_prototype_has_the_chebyshev_ripple():
    omega = np.linspace(0, 1, 401)
    gain = 2 / np.abs(ladder.ladder_denominator(ladder.PROTOTYPE)(1j * omega))
    assert db(gain).max() == pytest.approx(0.0, abs=1e-9)
    assert db(gain).min() == pytest.approx(-0.5, abs=1e-9)
    assert db(gain[-1]) == pytest.approx(-0.5, abs=1e-9)


def test_ladder_denominator_of_a_known_ladder():
    # 2 + s (C1 + L2 + C3) + s^2 L2 (C1 + C3) + s^3 C1 L2 C3
    coefficients = ladder.ladder_denominator([1.0, 2.0, 3.0]).coef
    assert coefficients == pytest.approx([2.0, 6.0, 8.0, 6.0])


@pytest.mark.parametrize("order, ripple_db", [(2, 0.5), (0, 0.5), (3.0, 0.5), (True, 0.5),
                                              (3, 0.0), (3, -0.5), (3, np.nan)])
def test_prototype_refuses_designs_without_equal_ends(order, ripple_db):
    with pytest.raises(ValueError):
        ladder.chebyshev_prototype(order, ripple_db)


@pytest.mark.parametrize("row", DRAWN_VALUES, ids=lambda row: row["quantity"])
def test_drawn_values(row):
    value = getattr(ladder, row["quantity"]) / UNITS[row["unit"]]
    expected = [float(row[column]) for column in ("first", "second", "third")]
    assert value == pytest.approx(expected, abs=float(row["tolerance"]))


# ----------------------------------------------------------------------------
# Filter response
# ----------------------------------------------------------------------------


def test_ideal_limit_is_the_prototype():
    model = Filter(ideal=True)
    assert abs(db(model.wanted(6.4e6))[0]) < 0.6
    assert ripple(db(model.wanted(RIPPLE_BAND))) == pytest.approx(0.5, abs=0.05)
    assert np.min(db(model.wanted(PASSBAND)) - db(model.image(PASSBAND))) > 50


def test_wanted_passes_and_image_is_rejected():
    model = Filter()
    for wanted, image in ((model.wanted, model.image), (model.wanted_q, model.image_q)):
        assert db(wanted(6.4e6))[0] > -0.5
        assert db(image(6.4e6))[0] < -50


@pytest.mark.parametrize("code", [0, 10, 31])
def test_compensation_follows_the_ideal_filter(code):
    rho = 1 / float(ladder.trim_factor(code))
    compensated = db(Filter(code=code, rho=rho).wanted(PASSBAND))
    ideal = db(Filter(ideal=True).wanted(PASSBAND))
    assert np.max(np.abs(compensated - ideal)) < 0.3


# Listed miss. The C1 slices are not trimmed, so at code 0 C1 stands 1.5% above
# the other banks' share and the tracked ripple reaches 0.77 dB at 0 dB gain.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="untrimmed C1 slices lift the tracked ripple at code 0 to 0.77 dB")
def test_tracking_off_lifts_the_ripple():
    band = RIPPLE_BAND / float(ladder.trim_factor(0))
    tracked = ripple(db(Filter(code=0).wanted(band)))
    fixed = ripple(db(Filter(code=0, tracking=False).wanted(band)))
    assert tracked < 0.65
    assert fixed > tracked + 0.5


# ----------------------------------------------------------------------------
# Gain steps
# ----------------------------------------------------------------------------
STEPS = range(len(ladder.GAIN_BRANCHES))
WIDE  = np.linspace(4e6, 9e6, 1001)


def test_i2_scaling_leaves_the_response_alone(monkeypatch):
    scaled = Filter(ideal=True).wanted(PASSBAND)
    feedback, _ = ladder.connections()
    assert feedback[[0, 2, 1], [1, 1, 0]] == pytest.approx(
        np.array([-ladder.SWING_SCALE[1], ladder.SWING_SCALE[1], 1]) / ladder.RESISTANCE)

    unscaled = ladder.PROTOTYPE / (ladder.RIPPLE_EDGE * ladder.RESISTANCE)
    monkeypatch.setattr(ladder, "SWING_SCALE", np.ones(3))
    monkeypatch.setattr(ladder, "CAPACITANCE", unscaled)
    monkeypatch.setattr(ladder, "CROSS_RESISTANCE", 1 / (ladder.CENTRE * unscaled))
    assert scaled == pytest.approx(Filter(ideal=True).wanted(PASSBAND), rel=1e-9)


@pytest.mark.parametrize("step", STEPS)
def test_step_multiplies_the_input_conductance_and_the_gain(step):
    branches = ladder.GAIN_BRANCHES[step]
    _, drive = ladder.connections(step=step)
    assert drive[[0, 3], [0, 1]] == pytest.approx([branches / ladder.INPUT_RESISTANCE] * 2)
    rise = db(Filter(ideal=True, step=step).wanted(PASSBAND)) - db(Filter(ideal=True).wanted(PASSBAND))
    assert rise == pytest.approx(np.full(PASSBAND.size, 20 * np.log10(branches)), abs=1e-9)


def test_slices_are_the_shares_of_c1_in_the_circuit():
    share = ladder.SLICE_CAPACITANCE / ladder.DRAWN_CAPACITANCE[0] * 100
    assert share == pytest.approx([0.63, 1.25, 2.50], abs=0.01)


@pytest.mark.parametrize("step", STEPS)
def test_slices_hold_the_centre_at_every_step(step):
    centre = measure.centre_frequency(WIDE, db(Filter().wanted(WIDE)))
    stepped = Filter(step=step)
    assert measure.centre_frequency(WIDE, db(stepped.wanted(WIDE))) == pytest.approx(centre, rel=2e-4)
    assert stepped.capacitance()[0] == pytest.approx(
        Filter().capacitance()[0] - ladder.SLICE_CAPACITANCE[:step].sum(), rel=1e-12)


@pytest.mark.parametrize("step", [4, -1, 2.0, True])
def test_garbled_step_fails(step):
    with pytest.raises(ValueError, match="gain step"):
        Filter(step=step)


def test_target_ratio_and_its_slope():
    assert ladder.tone_ratio_db() == pytest.approx(ladder.TARGET_RATIO_DB, abs=0.05)
    assert ladder.tone_ratio_db(9) < ladder.TARGET_RATIO_DB < ladder.tone_ratio_db(11)
