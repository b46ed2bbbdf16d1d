# =============================================================================
# test_settings.py : output settings against the specification's levels
# =============================================================================

import pytest

from busrill.settings import CODES, NOMINAL, SETTINGS


def test_settings_and_codes():
    assert SETTINGS == pytest.approx({"04": 0.4, "05": 0.5, "06": 0.6}, abs=1e-12)
    assert NOMINAL == pytest.approx(0.4, abs=1e-12)
    # code 11 selects 0.4 V as 00 does
    assert {code: SETTINGS[setting] for code, setting in CODES.items()} == pytest.approx(
        {"00": 0.4, "01": 0.5, "10": 0.6, "11": 0.4}, abs=1e-12)
