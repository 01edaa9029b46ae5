# =============================================================================
# values.py   checks on the numbers that the equation modules take
# =============================================================================

import numpy as np


def finite(name, value, error, complex_allowed=False):
    """Return value as a float (or complex) scalar or array after refusing a missing,
    non-numeric or non-finite value. error is the calling module's exception class,
    so its message names the module's quantity."""
    if value is None:
        raise error(f"{name} is missing")
    array = np.asarray(value)
    if array.size == 0 or array.dtype.kind not in ("iufc" if complex_allowed else "iuf"):
        raise error(f"{name} must be a number, got {value!r}")
    array = array.astype(complex if complex_allowed else float)
    if not np.all(np.isfinite(array)):
        raise error(f"{name} must be finite, got {value!r}")
    return array[()]


def positive(name, value, error, zero=False):
    """As finite, and also refusing a negative value; zero passes only when zero is true."""
    array = finite(name, value, error)
    if np.any(array < 0) or not zero and np.any(array == 0):
        raise error(f"{name} must be {'zero or ' if zero else ''}positive, got {value!r}")
    return array
