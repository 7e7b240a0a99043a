import math

import numpy as np
import pytest

from misses import judge

LIMIT = 0.010
JUST_PAST = 0.0101


@pytest.mark.parametrize("error", [0.0, LIMIT, -LIMIT, 0.0099, np.float64(-0.005), np.float32(0.005)])
def test_unlisted_within_the_limit_passes(error):
    judge(error, LIMIT, False, "case")


@pytest.mark.parametrize("error", [JUST_PAST, -JUST_PAST])
def test_unlisted_past_the_limit_fails(error):
    with pytest.raises(pytest.fail.Exception):
        judge(error, LIMIT, False, "case")


@pytest.mark.parametrize("error", [JUST_PAST, -JUST_PAST])
def test_listed_past_the_limit_is_an_xfail(error):
    with pytest.raises(pytest.xfail.Exception, match="listed miss: case"):
        judge(error, LIMIT, True, "case")


@pytest.mark.parametrize("error", [0.0099, -0.0099])
def test_listed_within_the_limit_fails(error):
    with pytest.raises(AssertionError, match="now holds"):
        judge(error, LIMIT, True, "case")


@pytest.mark.parametrize("listed", [False, True])
@pytest.mark.parametrize("error", [math.nan, np.float64("nan"), math.inf, -math.inf, None, "0.001"])
def test_missing_or_nan_figure_fails(error, listed):
    with pytest.raises(pytest.fail.Exception, match="no figure"):
        judge(error, LIMIT, listed, "case")
