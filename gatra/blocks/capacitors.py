"""The capacitors of one side of the NSS stage, counted in cap_cmim units.

The OTA's loop bench, the sizing report and the MDAC take their values from here, through
amplify_network() or the .param lines of spice_params().
"""
UNIT = 75e-15  # F, one cap_cmim unit
NEXT_STAGE = 100e-15  # F per side, the next stage's sampling capacitor

# Units per side. CDAC is eight single units, one for each line D0 to D7.
UNITS = {"CA": 8, "CB1": 8, "CB2": 8, "CDAC": 8, "CF": 4}


def farads(name):
    if name not in UNITS:
        raise KeyError(f"no capacitor {name!r} in the stage; known: {', '.join(UNITS)}")
    return UNITS[name] * UNIT


def amplify_network():
    """{parameter: F} per side in the amplify phase: CS is CA with the waiting CB."""
    if UNITS["CB1"] != UNITS["CB2"]:
        raise ValueError(f"CB1 ({UNITS['CB1']} units) and CB2 ({UNITS['CB2']} units) must be equal")
    return {
        "c_unit": UNIT,
        "c_sample": farads("CA") + farads("CB1"),
        "c_dac": farads("CDAC"),
        "c_feedback": farads("CF"),
        "c_load": NEXT_STAGE,
    }


def _femto(value):
    return f"{value * 1e15:.6g}f"


def spice_params():
    """The amplify-phase network as ngspice .param lines, for benches to include."""
    values = " ".join(f"{name}={_femto(value)}" for name, value in amplify_network().items())
    return ("* Written by gatra.build from gatra/blocks/capacitors.py, do not edit\n"
            f".param {values}\n")
