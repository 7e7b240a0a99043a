from pathlib import Path

import pytest

from layout.extracted import ExtractionError, pair_imbalance, wiring_capacitance

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "efuse_read.spice"

# MATCHED NETS
# Both sides of the read branches, the comparator and the latch, as place.py routes them
PAIRS = [("SF", "SR"), ("FUSE", "RN"), ("P1", "P2"), ("O1", "O2"), ("O1B", "O2B"), ("Q", "QN"), ("QA", "BA")]
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def totals():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run 'make extracted' first")
    try:
        return wiring_capacitance(EXTRACTED.read_text())
    except ExtractionError as error:
        pytest.fail(f"{EXTRACTED}: {error}")


@pytest.mark.parametrize("first, second", PAIRS, ids=lambda net: net)
def test_pair_carries_equal_wiring(totals, first, second):
    imbalance = pair_imbalance(totals, first, second)
    print(f"{first} {totals[first.lower()] * 1e15:.2f} fF, {second} {totals[second.lower()] * 1e15:.2f} fF, "
          f"{imbalance:.2%} apart")
    assert imbalance <= TOLERANCE
