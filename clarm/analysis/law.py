"""Bias laws and the res_xhigh_po card.

The bias sets every current of the mixer from one reference. A PTAT core
gives I = (kT/q) ln 8 / Rb, so the current follows the absolute temperature
and falls as Rb rises. A constant current is the comparison. Rb is a
res_xhigh_po resistor. In sign-off its body holds its value over
temperature, because ngspice drops the card's tc1 and tc2 (design review
DR9), and it moves with the resistor corner only. By the card it also
follows 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 = -1.47e-3 - 5e-7 rs.
"""

import math

from clarm.analysis.devices import DeviceError

# Sheet resistance of res_xhigh_po at each resistor corner, ohm/sq, as the kit's parameter files set it
SHEET = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}

# Card coefficients of the body: tc1 per K from the sheet, tc2 per K^2, against tnom 25 C
TC2 = 2.7e-6
TNOM = 25.0

# Boltzmann's constant over the electron charge, V/K
K_OVER_Q = 8.617333262e-5

LAWS = ("ptat", "constant")


def tc1(sheet):
    return -1.47e-3 - 5e-7 * sheet


def card_factor(sheet, temperature):
    """The card's resistance at temperature over its value at 25 C."""
    delta = temperature - TNOM
    return 1 + tc1(sheet) * delta + TC2 * delta * delta


def resistance_factor(resistor_corner, temperature, card):
    """A res_xhigh_po body at a corner and temperature over its typical value at 27 C."""
    if resistor_corner not in SHEET:
        raise DeviceError(f"resistor corner {resistor_corner!r} is not one of {sorted(SHEET)}")
    factor = SHEET[resistor_corner] / SHEET["typical"]
    if card:
        factor *= card_factor(SHEET[resistor_corner], temperature) / card_factor(SHEET["typical"], 27.0)
    return factor


def current_factor(law, resistor_corner, temperature, card=False):
    """The law's current at a corner and temperature over its value at typical and 27 C."""
    if law == "constant":
        return 1.0
    if law != "ptat":
        raise DeviceError(f"bias law {law!r} is not one of {list(LAWS)}")
    absolute = (temperature + 273.15) / (27.0 + 273.15)
    return absolute / resistance_factor(resistor_corner, temperature, card)


def ptat_resistor(current, temperature=27.0, ratio=8):
    """Rb that gives a PTAT current at temperature, from delta-VBE = kT/q ln ratio."""
    if current <= 0:
        raise DeviceError(f"PTAT current {current!r} A is not positive")
    return K_OVER_Q * (temperature + 273.15) * math.log(ratio) / current
