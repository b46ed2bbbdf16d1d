# =============================================================================
# conftest.py : shared fixtures of the Busrill tests
# =============================================================================

import os
from pathlib import Path

import pytest

# Set before numpy loads, so the suite and each post script it starts keep
# to one BLAS thread instead of one per core
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"]      = "1"

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root_dir():
    return ROOT


@pytest.fixture
def cases_dir():
    return CASES
