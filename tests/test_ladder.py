# ----------------------------------------------------------------------------
# test_ladder.py   Linear filter model against the prototype
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from kirq import ladder
from kirq.ladder import Filter, db

RIPPLE_BAND = np.linspace(5.2e6, 7.6e6, 241)
PASSBAND    = np.linspace(5.4e6, 7.4e6, 201)


def ripple(gain):
    return float(gain.max() - gain.min())


def test_drawn_values():
    assert ladder.CAPACITANCE * 1e12 == pytest.approx([5.29, 3.64, 5.29], abs=0.005)
    assert ladder.CROSS_RESISTANCE / 1e3 == pytest.approx([4.70, 6.84, 4.70], abs=0.005)
    assert ladder.SUMMING_CONDUCTANCE * 1e3 == pytest.approx([0.313, 0.196, 0.263], abs=0.0005)
    assert ladder.DRAWN_CAPACITANCE * 1e12 == pytest.approx([5.09, 3.51, 5.13], abs=0.005)
    assert ladder.ZERO_RESISTANCE == pytest.approx([125, 181, 124], abs=0.5)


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


def test_tracking_off_lifts_the_ripple():
    band = RIPPLE_BAND / float(ladder.trim_factor(0))
    tracked = ripple(db(Filter(code=0).wanted(band)))
    fixed = ripple(db(Filter(code=0, tracking=False).wanted(band)))
    assert tracked < 0.65
    assert fixed > tracked + 0.5


def test_target_ratio_and_its_slope():
    assert ladder.tone_ratio_db() == pytest.approx(ladder.TARGET_RATIO_DB, abs=0.05)
    assert ladder.tone_ratio_db(9) < ladder.TARGET_RATIO_DB < ladder.tone_ratio_db(11)
