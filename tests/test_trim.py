# ----------------------------------------------------------------------------
# test_trim.py   Start-up trim search on the filter model
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from kirq import ladder
from kirq.trim import TrimError, search


class Port:
    def __init__(self, stuck=None):
        self.code = stuck
        self.stuck = stuck

    def write(self, code):
        if self.stuck is None:
            self.code = code

    def read_back(self):
        return self.code


@pytest.mark.parametrize("rc_factor, expected", [(1.35, 0), (1.2126, 3), (0.802, 20), (0.66, 31)])
def test_search_finds_the_nearest_code(rc_factor, expected):
    codes = np.arange(ladder.LAST_CODE + 1)
    assert np.argmin(np.abs(ladder.trim_factor(codes) - 1 / rc_factor)) == expected

    port = Port()
    result = search(lambda code: ladder.tone_ratio_db(code, rho=rc_factor),
                    port.write, port.read_back)
    assert result.code == expected
    assert result.order[0] == 16
    assert set(result.ratios) == set(result.order)


def test_code_not_applied_fails_the_trim():
    port = Port(stuck=10)
    with pytest.raises(TrimError):
        search(lambda code: 0.0, port.write, port.read_back)


def test_ratio_never_reached_ends_at_the_top():
    port = Port()
    result = search(lambda code: ladder.TARGET_RATIO_DB - 5, port.write, port.read_back)
    assert result.code == 31
    assert result.order == [16, 24, 28, 30, 31]
