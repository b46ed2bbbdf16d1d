# =============================================================================
# settings.py : output settings, select codes and nominal levels
# =============================================================================

SETTINGS = {"04": 0.4, "05": 0.5, "06": 0.6}

# sel1 sel0 and the setting each selects
CODES = {"00": "04", "01": "05", "10": "06", "11": "04"}

# The static error and the load step are held at the 0.4 V setting
NOMINAL = SETTINGS["04"]
