# ----------------------------------------------------------------------------
# test_trim.py   Start-up trim search on the filter model
# ----------------------------------------------------------------------------
import csv
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from kirq import ladder
from kirq.trim import RESIDUAL_LIMIT_DB, TARGET_DB, TrimError, search

CASES = Path(__file__).parent / "cases"


def read_csv(name):
    with open(CASES / name, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


with open(CASES / "trim_probes.toml", "rb") as handle:
    PROBES = tomllib.load(handle)

IN_RANGE     = [(float(row["rc_factor"]), int(row["code"])) for row in read_csv("trim_codes.csv")]
OUT_OF_RANGE = [float(row["rc_factor"]) for row in read_csv("trim_out_of_range.csv")]


class Port:
    def __init__(self, stuck=None):
        self.code = stuck
        self.stuck = stuck

    def write(self, code):
        if self.stuck is None:
            self.code = code

    def read_back(self):
        return self.code


class Table:
    def __init__(self, ratios):
        self.ratios = ratios
        self.probed = []

    def __call__(self, code):
        self.probed.append(code)
        return self.ratios[code]


def model_probe(rc_factor):
    return lambda code: ladder.tone_ratio_db(code, rho=rc_factor)


# ----------------------------------------------------------------------------
# Filter model
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rc_factor, expected", IN_RANGE)
def test_search_finds_the_nearest_code(rc_factor, expected):
    codes = np.arange(ladder.LAST_CODE + 1)
    assert np.argmin(np.abs(ladder.trim_factor(codes) - 1 / rc_factor)) == expected

    port = Port()
    result = search(model_probe(rc_factor), port.write, port.read_back, target_db=ladder.TARGET_RATIO_DB)
    assert result.code == expected
    assert result.order[0] == 16
    assert set(result.ratios) == set(result.order)
    assert abs(result.ratios[result.code] - ladder.TARGET_RATIO_DB) <= RESIDUAL_LIMIT_DB


@pytest.mark.parametrize("rc_factor", OUT_OF_RANGE)
def test_model_rc_out_of_range_fails_the_trim(rc_factor):
    port = Port()
    with pytest.raises(TrimError, match="from the"):
        search(model_probe(rc_factor), port.write, port.read_back, target_db=ladder.TARGET_RATIO_DB)


def test_code_not_applied_fails_the_trim():
    port = Port(stuck=10)
    with pytest.raises(TrimError):
        search(lambda code: 0.0, port.write, port.read_back)


# ----------------------------------------------------------------------------
# Probe tables
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", PROBES["constant"], ids=lambda case: f"{case['offset_db']:+g}dB")
def test_ratio_never_reached_is_rc_out_of_range_and_fails_the_trim(case):
    ratio = TARGET_DB + case["offset_db"]
    probe = Table(dict.fromkeys(range(ladder.LAST_CODE + 1), ratio))
    port = Port()
    with pytest.raises(TrimError, match="from the"):
        search(probe, port.write, port.read_back)
    assert probe.probed == case["codes"]


@pytest.mark.parametrize("case", PROBES["table"], ids=lambda case: case["name"])
def test_trim_fails_only_beyond_the_residual_limit(case):
    probe = Table(dict(zip(case["codes"], case["ratios_db"])))
    port = Port()
    if case["fails"]:
        with pytest.raises(TrimError, match="from the"):
            search(probe, port.write, port.read_back, target_db=case["target_db"])
    else:
        result = search(probe, port.write, port.read_back, target_db=case["target_db"])
        assert result.code == case["kept"]
    assert probe.probed == case["codes"]


# ----------------------------------------------------------------------------
# Recorded ratio laws beyond the range
# ----------------------------------------------------------------------------
# A die whose rising crossing sits at code r, inside the range or beyond either
# end, reads ratio(code) = law(code + shift) with shift = crossing - r, where
# crossing is the recorded law's own rising crossing. Between codes the law is
# taken linearly in dB, and beyond code 0 or 31 it is continued by the ideal
# ladder's law (kirq.ladder) at the same distance from its rising crossing,
# offset to meet the recorded end.
LAW_CORNERS   = ("tt", "slow_cold", "fast_hot", "ss_high_125_1p62")
CODES         = np.arange(ladder.LAST_CODE + 1)
END_CODES     = [(0.0, 0), (0.25, 0), (-0.25, 0), (31.0, 31), (30.75, 31), (31.25, 31)]

# right codes from 28 codes below code 0 to 4 codes above code 31, in quarters
RIGHT_CODES   = [quarter / 4 for quarter in range(-28 * 4, (ladder.LAST_CODE + 4) * 4 + 1)]

# Listed misses. Beyond code 31 a law comes from the ideal ladder, whose falling
# side is shallow, so a die far below the range whose falling crossing lies
# near code 16 climbs to code 31 and keeps it 1.6 to 2.5 dB under the target.
# At fast_hot a die whose rising crossing sits exactly on code 32 keeps code
# 31, one step low, 2.49 dB under the target.
FALLING_SIDE = "climbs the falling side from code 16 and keeps code 31 within the 2.5 dB residual limit"
MISSES = {("tt", quarter / 4): FALLING_SIDE for quarter in range(-97, -75)}
MISSES.update({("fast_hot", quarter / 4): FALLING_SIDE for quarter in range(-112, -97)})
MISSES[("fast_hot", 32.0)] = "keeps code 31 one step under a crossing at code 32, 2.49 dB from the target"


def shifted_cases():
    for corner in LAW_CORNERS:
        for right_code in RIGHT_CODES:
            marks = ()
            if (corner, right_code) in MISSES:
                marks = pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                                          reason=MISSES[corner, right_code])
            yield pytest.param(corner, right_code, marks=marks, id=f"{corner}-r{right_code:+.2f}")


# a name is taken from tests/cases, and a whole path as it is
def read_law(path):
    rows = read_csv(path)
    codes = [int(row["code"]) for row in rows]
    ratios = np.array([float(row["ratio_db"]) for row in rows])
    if codes != CODES.tolist():
        raise ValueError(f"{path} holds codes {codes}, not 0 to {ladder.LAST_CODE} once each")
    if not np.all(np.isfinite(ratios)):
        raise ValueError(f"{path} holds a ratio that is not a number")
    return ratios


LADDER_CROSSING = optimize.brentq(lambda code: ladder.tone_ratio_db(code) - TARGET_DB, 5.0, 15.0)


class Law:
    def __init__(self, ratios):
        self.ratios = ratios
        rising = np.flatnonzero((ratios[:-1] < TARGET_DB) & (ratios[1:] >= TARGET_DB))
        if rising.size == 0:
            raise ValueError("law does not rise through the target inside the range")
        low = rising[0]
        self.crossing = low + (TARGET_DB - ratios[low]) / (ratios[low + 1] - ratios[low])

    def __call__(self, code):
        if 0 <= code <= ladder.LAST_CODE:
            return float(np.interp(code, CODES, self.ratios))
        end = 0 if code < 0 else ladder.LAST_CODE
        offset = LADDER_CROSSING - self.crossing
        return float(self.ratios[end] + ladder.tone_ratio_db(code + offset) - ladder.tone_ratio_db(end + offset))

    def die(self, right_code):
        shift = self.crossing - right_code
        return {code: self(code + shift) for code in CODES}


LAWS = {corner: Law(read_law(f"trim_law_{corner}.csv")) for corner in LAW_CORNERS}


def bracketing_answer(ratios, right_code):
    """The code nearer the target of the two around the rising crossing, if it trims.

    A die with neither of the two codes inside the range must fail, whatever
    an end code reads.
    """
    lower = int(np.floor(right_code))
    pair = [code for code in (lower, lower + 1) if 0 <= code <= ladder.LAST_CODE]
    if not pair:
        return None
    kept = min(pair, key=lambda code: abs(ratios[code] - TARGET_DB))
    return kept if abs(ratios[kept] - TARGET_DB) <= RESIDUAL_LIMIT_DB else None


def test_laws_peak_and_fall_back_through_the_target():
    for corner, law in LAWS.items():
        peak = int(np.argmax(law.ratios))
        assert law.ratios[peak] > TARGET_DB + 12, corner
        if peak < ladder.LAST_CODE:
            assert np.all(np.diff(law.ratios[peak:]) < 0), corner

    # falling back through the target near the top of the range
    slow_cold, hot = LAWS["slow_cold"], LAWS["ss_high_125_1p62"]
    assert round(slow_cold.crossing) == 3
    assert slow_cold.ratios[31] == pytest.approx(13.13, abs=0.05)
    assert hot.ratios[26:28] == pytest.approx([13.15, 12.90], abs=0.05)
    assert hot.ratios[26] > TARGET_DB > hot.ratios[27]


def test_law_extension_meets_the_recorded_ends():
    for law in LAWS.values():
        for end, outside in ((0, -1e-9), (ladder.LAST_CODE, ladder.LAST_CODE + 1e-9)):
            assert law(outside) == pytest.approx(law.ratios[end], abs=1e-6)
    assert LAWS["slow_cold"](ladder.LAST_CODE + 10) < LAWS["slow_cold"](ladder.LAST_CODE) - 1


@pytest.mark.parametrize("corner, right_code", list(shifted_cases()))
def test_shifted_law_ends_on_the_rising_crossing_or_fails(corner, right_code):
    ratios = LAWS[corner].die(right_code)
    kept = bracketing_answer(ratios, right_code)
    probe = Table(ratios)
    port = Port()
    if kept is not None:
        result = search(probe, port.write, port.read_back)
        assert result.code == kept
        assert abs(result.code - right_code) <= 1
    else:
        with pytest.raises(TrimError, match="from the"):
            search(probe, port.write, port.read_back)


@pytest.mark.parametrize("corner", LAW_CORNERS)
@pytest.mark.parametrize("right_code, kept", END_CODES, ids=lambda value: f"{value:g}")
def test_end_codes_trim_when_the_right_code_sits_there(corner, right_code, kept):
    port = Port()
    result = search(Table(LAWS[corner].die(right_code)), port.write, port.read_back)
    assert result.code == kept


@pytest.mark.parametrize("corner", LAW_CORNERS)
def test_top_clamp_keeps_code_31(corner):
    # right code 31.4: every probe reads low, and the neighbour clamps to 31
    probe = Table(LAWS[corner].die(31.4))
    port = Port()
    result = search(probe, port.write, port.read_back)
    assert probe.probed == [16, 24, 28, 30, 31]
    assert result.code == 31
    assert result.ratios[31] < TARGET_DB


@pytest.mark.parametrize("corner", LAW_CORNERS)
def test_bottom_clamp_keeps_code_0(corner):
    probe = Table(LAWS[corner].die(-0.25))
    port = Port()
    result = search(probe, port.write, port.read_back)
    assert probe.probed == [16, 8, 4, 2, 1, 0]
    assert result.code == 0
    assert result.ratios[0] > TARGET_DB


@pytest.mark.parametrize("text", [
    "code,ratio_db\n" + "".join(f"{code},10.0\n" for code in range(31)),
    "code,ratio_db\n" + "".join(f"{code},10.0\n" for code in [*range(31), 30]),
    "code,ratio_db\n" + "".join(f"{code},{'nan' if code == 7 else 10.0}\n" for code in range(32)),
    "code,ratio_db\n" + "".join(f"{code},\n" for code in range(32)),
], ids=["short", "repeated", "nan", "empty"])
def test_garbled_law_is_refused(tmp_path, text):
    path = tmp_path / "law.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_law(path)


def test_missing_law_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_law(tmp_path / "law.csv")
