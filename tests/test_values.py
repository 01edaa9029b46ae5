# Tests of the shared number check that matching.py and peaking.py call.

import numpy as np
import pytest

from bafle.values import finite, positive


class NamedError(ValueError):
    pass


def test_positive_number_and_array_pass():
    assert positive("l4", 1.5e-9, NamedError) == pytest.approx(1.5e-9)
    assert np.allclose(positive("f", [1e9, 2e9], NamedError), [1e9, 2e9])


@pytest.mark.parametrize("value, message", [
    (None, "r1 is missing"),
    ("50", "r1 must be a number"),
    ([], "r1 must be a number"),
    (float("nan"), "r1 must be finite"),
    (float("inf"), "r1 must be finite"),
    (-1e-300, "r1 must be positive"),
    (0.0, "r1 must be positive"),
])
def test_bad_value_fails_by_name_with_the_callers_error(value, message):
    with pytest.raises(NamedError, match=message):
        positive("r1", value, NamedError)


def test_zero_passes_only_when_allowed():
    assert positive("frequency", 0.0, NamedError, zero=True) == 0.0
    assert positive("frequency", 1e-300, NamedError) == pytest.approx(1e-300)
    with pytest.raises(NamedError, match="frequency must be zero or positive"):
        positive("frequency", [1.0, -1e-300], NamedError, zero=True)


def test_complex_passes_only_when_allowed():
    assert finite("gain", -5 + 1j, NamedError, complex_allowed=True) == -5 + 1j
    with pytest.raises(NamedError, match="gain must be a number"):
        finite("gain", -5 + 1j, NamedError)
    with pytest.raises(NamedError, match="gain must be finite"):
        finite("gain", complex(float("nan"), 0), NamedError, complex_allowed=True)
