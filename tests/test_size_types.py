"""Sizes that are not numbers"""

import pytest

from sg13cells.primitives import (cmim_array, delay_chain, inverter, mirror, mos, nand2, nor2, pair_common_centroid,
                                  pair_interdigitated, trim_load)
from sg13cells.tech.templates import check_sizes

# every primitive generator and the sizes it takes, in um
SIZES = [
    (mos.make, ("w", "l")),
    (inverter.make, ("wn", "wp", "l")),
    (nand2.make, ("wn", "wp", "l")),
    (nor2.make, ("wn", "wp", "l")),
    (delay_chain.make, ("wn", "wp", "l")),
    (pair_interdigitated.make, ("w", "l")),
    (pair_common_centroid.make, ("w", "l")),
    (mirror.make, ("w", "l")),
    (cmim_array.make, ("w", "l")),
    (trim_load.make, ("ws", "wc", "l", "frame_wn", "frame_wp")),
]
CASES = [(make, name, value) for make, names in SIZES for name in names for value in ("0.3", True, None)]


@pytest.mark.parametrize("make, name, value", CASES,
                         ids=[f"{make.__module__.rsplit('.', 1)[-1]}-{name}-{value!r}" for make, name, value in CASES])
def test_a_size_that_is_no_number_fails_naming_it(make, name, value):
    with pytest.raises(ValueError, match=rf"^{name} = {value!r}:") as raised:
        make(**{name: value})
    print(f"{make.__module__}.make({name}={value!r}): {raised.value}")


@pytest.mark.parametrize("value", [0.3, 1, 10.0])
def test_numbers_pass_the_check(value):
    check_sizes(w=value, l=value)
