"""How every gate of the flow compares a value with its limit: at the limit passes, past it
fails (tests/test_28_gates.py holds each gate to that, with a case just past its limit).

A value computed from equal quantities can land one bit past its limit in floating point
(1.32 V - 1.2 V is 0.12000000000000011 V, 0.8 x 1.08 V is 0.8640000000000001 V, the mean of
equal 1 uA samples 1.0000000000000002 uA). A difference of ROUNDING of the limit is that
rounding, not an excess: a millionth of the smallest step any gate is judged at (1 mV of
1.2 V is 8e-4 of it)."""
from __future__ import annotations

import math

ROUNDING = 1e-9


def past(x: float, limit: float) -> bool:
    """x beyond an upper limit (at it passes)."""
    return x > limit and not math.isclose(x, limit, rel_tol=ROUNDING, abs_tol=0.0)


def short(x: float, limit: float) -> bool:
    """x below a lower limit (at it passes)."""
    return x < limit and not math.isclose(x, limit, rel_tol=ROUNDING, abs_tol=0.0)
