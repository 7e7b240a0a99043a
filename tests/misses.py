import math
import numbers

import pytest


def judge(error, limit, listed, text):
    """Pass within the limit; outside it, a listed miss is an xfail with its figure and any other
    case fails. A listed case that holds fails too, so the list stays true. A missing or NaN
    figure fails whether it is listed or not."""
    if not isinstance(error, numbers.Real) or not math.isfinite(error):
        pytest.fail(f"no figure ({error!r}): {text}")
    if abs(error) > limit:
        if listed:
            pytest.xfail(f"listed miss: {text}")
        pytest.fail(text)
    assert not listed, f"a listed miss now holds ({text}): take it off the list"
