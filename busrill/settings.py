# =============================================================================
# settings.py : output settings and their nominal levels
# =============================================================================

SETTINGS = {"04": 0.4, "05": 0.5, "06": 0.6}

# The static error and the load step are held at the 0.4 V setting
NOMINAL = SETTINGS["04"]
