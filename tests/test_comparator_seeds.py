import math
from pathlib import Path

import pytest

import comparator_seeds
from comparator_seeds import SeedError, offset_mv, rms, seeded

CASES = Path(__file__).parent / "cases"

BENCH = """comparator bench
.include ../../circuits/comparator.spice
.option method=gear reltol=1e-4 seed=1
.control
echo "offset_mv = $&offset_mv"
.endc
"""


def test_seed_is_replaced_once():
    text = seeded(BENCH, 17)
    assert ".option method=gear reltol=1e-4 seed=17\n" in text
    assert "seed=1\n" not in text
    assert f"{comparator_seeds.ROOT}/circuits/comparator.spice" in text


def test_bench_without_a_seed_fails():
    with pytest.raises(SeedError):
        seeded(BENCH.replace(" seed=1", ""), 3)


def test_offset_read_from_a_run():
    assert offset_mv((CASES / "comparator_floating_run.log").read_text()) == pytest.approx(-1.84375)


@pytest.mark.parametrize("log", [
    "top_common_v = 0.44\n",
    "offset_mv = -1.2\noffset_mv = 0.4\n",
    "offset_mv = abc\n",
    "offset_mv = nan\n",
    "offset_mv = 0.5\ndoAnalyses: TRAN:  Timestep too small; time = 6e-09\n",
])
def test_missing_or_garbled_offset_fails(log):
    with pytest.raises(SeedError):
        offset_mv(log)


def test_rms_of_known_offsets():
    assert rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    assert rms([-4.0, 3.0]) == pytest.approx(math.sqrt(12.5))
    assert rms([2.0, 2.0, 2.0, 2.0]) == pytest.approx(2.0)


def test_rms_of_nothing_fails():
    with pytest.raises(SeedError):
        rms([])
