"""Integrated output noise less the devices of one cell instance"""

import math
from typing import NamedTuple

TOTAL = "onoise_total"


class NoiseError(Exception):
    """Integrated noise that can't be read or split."""


class Split(NamedTuple):
    rest_v2: float
    left_out_v2: float
    devices: int


def without_instance(vectors, instance):
    """Split onoise_total of a summary plot into the instance's devices and the rest.

    vectors maps each name of ngspice's integrated noise plot to its one value.
    A device's total is onoise_total.TYPE.PATH, with its sources below it as
    onoise_total.TYPE.PATH.SOURCE; only the totals under the instance are left out.
    """
    if TOTAL not in vectors:
        raise NoiseError(f"no vector {TOTAL}")
    path = f".{instance.strip('.').lower()}."
    under = [name for name in vectors if name.startswith(TOTAL + ".") and path in name]
    totals = [name for name in under if any(other.startswith(name + ".") for other in under)]
    sources = [name for name in under if not any(other.startswith(name + ".") for other in under)]
    if not totals:
        raise NoiseError(f"no device contribution under instance {instance}")

    # the totals must equal their sources, or the names were not read as meant
    left_out = sum(_value(vectors, name) for name in totals)
    by_source = sum(_value(vectors, name) for name in sources)
    if not math.isclose(left_out, by_source, rel_tol=1e-6, abs_tol=1e-30):
        raise NoiseError(f"the devices under {instance} give {left_out:.6g} V^2 but their sources "
                         f"{by_source:.6g} V^2")

    rest = _value(vectors, TOTAL) - left_out
    if not rest > 0:
        raise NoiseError(f"no positive noise left without {instance} ({rest:.6g} V^2)")
    return Split(rest, left_out, len(totals))


def _value(vectors, name):
    value = float(vectors[name])
    if not math.isfinite(value):
        raise NoiseError(f"{name} is {value}")
    return value
