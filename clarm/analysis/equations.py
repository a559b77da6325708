"""Equations of the common-mode remover mixer.

Plain functions in SI units, that is volts, amperes, ohms, siemens, seconds,
hertz, kelvin, and A/V^2 for a square-law coefficient k = mu Cox W / L. The paper is
"A Highly Linear Mixer with Inherent Balun Using A New Technique to Remove
Common Mode Currents". Each function names its equation there, or the
textbook relation that it is. Every input is checked, and a value that the
relation cannot take raises ValueError with a one-line reason.
"""

import math

BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 50.0
QUASI_POLARITIES = ("nmos", "pmos")


# Input checks

def _number(name, value):
    """Return value as a finite float, or raise ValueError naming it."""
    if isinstance(value, bool):
        raise ValueError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _positive(name, value):
    """Return value as a float above zero, or raise ValueError."""
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be above zero, got {number:g}")
    return number


def _not_negative(name, value):
    """Return value as a float of zero or more, or raise ValueError."""
    number = _number(name, value)
    if number < 0:
        raise ValueError(f"{name} must not be negative, got {number:g}")
    return number


# Section I, mismatch and the common-mode IM2 current

def common_mode_ratio(sigma_vth, overdrive):
    """Differential over common-mode IM2 current, 3 sigma_Vth / (2 Vov).

    Equation 1 of the paper (Section I, Introduction). The paper's own case,
    2 mV of threshold spread at 100 mV of overdrive, gives 0.03.
    """
    sigma_vth = _not_negative("sigma_vth", sigma_vth)
    overdrive = _positive("overdrive", overdrive)
    return 3 * sigma_vth / (2 * overdrive)


# Section II, leakage of the Gm stage's IM2 through the switches

def leakage_gain(offset, slope, period):
    """Leakage gain L = 2 Vos / (S T_LO) of a switch pair with an offset.

    Equation 2 of the paper (Section II, Role of Input Transconductance Stage
    and Switches in IM2 Generation). offset is the switch pair's offset
    voltage, slope the single-ended LO slope at the crossing in V/s (see
    lo_slope) and period the LO period. The sign follows the offset.
    """
    offset = _number("offset", offset)
    slope = _positive("slope", slope)
    period = _positive("period", period)
    return 2 * offset / (slope * period)


def lo_slope(amplitude, frequency):
    """Slope 2 pi f A of a sine LO of amplitude A at its zero crossing, in V/s.

    The derivative of A sin(2 pi f t) at t = 0, for the slope S of equation 2.
    Pass the single-ended amplitude at one switch gate. With it, equation 2
    reduces to L = Vos / (pi A).
    """
    amplitude = _positive("amplitude", amplitude)
    frequency = _positive("frequency", frequency)
    return 2 * math.pi * frequency * amplitude


def im2_output(leakage, im2_diff, im2_cm, sigma_r, r_load):
    """IM2 output current of the mixer, the root of equation 3.

    Equation 3 of the paper (Section II, Role of Input Transconductance Stage
    and Switches in IM2 Generation) gives
    I_out^2 = M^2 I_diff^2 + (M^2 + (sigma_R / R_L)^2) I_cm^2, where M is
    the switches' low-frequency leakage (leakage_gain), im2_diff and im2_cm
    the differential and common-mode IM2 currents of the Gm stage, sigma_r
    the load mismatch in ohms and r_load one load. Currents are amplitudes,
    and their signs do not matter.
    """
    leakage = _number("leakage", leakage)
    im2_diff = _number("im2_diff", im2_diff)
    im2_cm = _number("im2_cm", im2_cm)
    sigma_r = _not_negative("sigma_r", sigma_r)
    r_load = _positive("r_load", r_load)
    power = leakage**2 * im2_diff**2 + (leakage**2 + (sigma_r / r_load) ** 2) * im2_cm**2
    return math.sqrt(power)


# Section III.A and III.B, small-signal gain and input resistance

def degenerated_gm(gm, rs):
    """Transconductance gm / (1 + gm Rs) of a source-degenerated device.

    Equation 6 of the paper (Section III.A, Small-Signal Analysis to Estimate
    the Gain), and equation 7 with the opposite sign. An rs of zero is a
    plain device and returns gm.
    """
    gm = _positive("gm", gm)
    rs = _not_negative("rs", rs)
    return gm / (1 + gm * rs)


def input_resistance(rs, gm):
    """Input resistance Rs || 1/gm = Rs / (1 + Rs gm) of the scheme of Fig. 2.

    Equation 8 of the paper (Section III.B, Final Scheme of the Proposed
    Structure), the low input resistance that the intermediate devices remove.
    """
    rs = _positive("rs", rs)
    gm = _positive("gm", gm)
    return rs / (1 + rs * gm)


# Section III.D, noise of the intermediate devices

def intermediate_noise(gm3, gmq, temperature, gamma):
    """Output noise current density g_m3^2 / g_mq 4kT gamma of one intermediate device, in A^2/Hz.

    Equations 10 to 12 of the paper (Section III.D, Output Noise in Compare
    with the Simple Gilbert-Cell). The device's thermal noise 4kT gamma g_mq
    flows through the follower's 1/g_mq, and the quasi device of g_m3 turns
    that voltage into output current. Like the paper, this leaves out the
    quasi device's own source conductance, which also loads the node.
    """
    gm3 = _positive("gm3", gm3)
    gmq = _positive("gmq", gmq)
    temperature = _positive("temperature", temperature)
    gamma = _positive("gamma", gamma)
    return gm3**2 / gmq * 4 * BOLTZMANN * temperature * gamma


def noise_ratio_expression(devices=2):
    """Derive with SymPy the output-noise ratio of the Gm stage to the plain pair.

    Returns the simplified SymPy expression in g1, g3 and gq that
    noise_penalty_db evaluates, so that a test can hold the two equal.
    """
    import sympy

    g1, g3, gq, k, temperature, gamma = sympy.symbols("g1 g3 gq k T gamma", positive=True)
    unit = 4 * k * temperature * gamma

    # Sum both sides of the plain pair, devices of g1 + g3
    plain = 2 * (g1 + g3) * unit

    # Sum M1 to M4, then the intermediate devices at equation 12
    main = (2 * g1 + 2 * g3) * unit
    intermediate = devices * g3**2 / gq * unit
    return sympy.simplify((main + intermediate) / plain)


def noise_penalty_db(gm1, gm3, gmq, devices=2):
    """Output-noise increase in dB of the Gm stage over a plain Gilbert pair.

    Equations 10 to 12 of the paper (Section III.D, Output Noise in Compare
    with the Simple Gilbert-Cell). Both sides count. The plain pair's two
    devices carry g1 + g3 each, so its thermal noise 2 (g1 + g3) 4kT gamma
    equals that of M1 to M4. The intermediate devices add `devices` times
    equation 12, and the ratio is 1 + devices g3^2 / (2 gq (g1 + g3)). Only
    thermal noise of the Gm stage counts, as in the paper, and the switches'
    noise is left out.

    The default of 2 follows the paper, which takes the follower and the
    current source of one side together as one term of equation 12 (the
    noise of Mq2 and Mq4 equals that of M3). Its worst case, g1 = g3 = gq,
    is 10 log10(1.5) = 1.76 dB, the paper's 1.7 dB. Each of the four devices
    at the full equation 12, as intermediate_noise gives it, is devices=4,
    and its worst case is 10 log10(2) = 3.01 dB.
    """
    gm1 = _positive("gm1", gm1)
    gm3 = _positive("gm3", gm3)
    gmq = _positive("gmq", gmq)
    devices = _positive("devices", devices)
    ratio = 1 + devices * gm3**2 / (2 * gmq * (gm1 + gm3))
    return 10 * math.log10(ratio)


# Square law

def square_law_current(k, overdrive):
    """Drain current I = k/2 Vov^2 of a square-law device in saturation."""
    k = _positive("k", k)
    overdrive = _positive("overdrive", overdrive)
    return k / 2 * overdrive**2


def square_law_gm(k, overdrive):
    """Transconductance gm = k Vov = sqrt(2 k I) of a square-law device."""
    k = _positive("k", k)
    overdrive = _positive("overdrive", overdrive)
    return k * overdrive


def square_term_attenuation(gm, rs):
    """Factor (1 + gm Rs)^3 by which degeneration cuts a square-law device's square term.

    Series inversion of v = u + Rs (gm u + k/2 u^2) gives the drain current
    i = gm / (1 + gm Rs) v + k / (2 (1 + gm Rs)^3) v^2 + ..., so the square
    term falls by (1 + gm Rs)^3. For the quasi device Rs is the follower's
    output resistance 1 / gmf, which gives the (1 + gp / gmf)^3 of the
    mixer's Gm stage.
    """
    gm = _positive("gm", gm)
    rs = _not_negative("rs", rs)
    return (1 + gm * rs) ** 3


# Two-tone powers into a 50 ohm source

def available_power_dbm(amplitude, source_resistance=SOURCE_RESISTANCE):
    """Available power in dBm of an EMF of this amplitude, P = Vs^2 / (8 Rs)."""
    amplitude = _positive("amplitude", amplitude)
    source_resistance = _positive("source_resistance", source_resistance)
    return 10 * math.log10(amplitude**2 / (8 * source_resistance) / 1e-3)


def emf_amplitude(power_dbm, source_resistance=SOURCE_RESISTANCE):
    """EMF amplitude Vs whose available power is power_dbm, P = Vs^2 / (8 Rs)."""
    power_dbm = _number("power_dbm", power_dbm)
    source_resistance = _positive("source_resistance", source_resistance)
    return math.sqrt(8 * source_resistance * 1e-3 * 10 ** (power_dbm / 10))


# Third-order intercept of a degenerated square-law pair

def iip3_degenerated_pair(k, overdrive, rs, tail=True):
    """Input third-order intercept of a source-degenerated square-law differential pair.

    Returns (amplitude, power_dbm). The amplitude is that of each of two
    equal tones, as the differential voltage between the gates, where the
    third-order products would equal the fundamentals. The power is the
    available power of a 50 ohm source whose EMF has that amplitude, which
    takes the gates to draw no current. k is each device's mu Cox W / L,
    overdrive its Vov at balance and rs the resistor in each source.

    With tail=True the two resistors meet at an ideal tail current source.
    The undegenerated pair's transfer is the textbook
    dI = k/2 Vin sqrt(4 Vov^2 - Vin^2), whose intercept is
    A_IIP3 = sqrt(32/3) Vov (as in Razavi, RF Microelectronics). Series
    inversion of Vin = dVgs + Rs dI extends it to
    A_IIP3 = sqrt(32/3) Vov (1 + gm Rs)^(3/2), with gm = k Vov.

    With tail=False each resistor goes to ground, as in a pseudo-differential
    pair. Each device alone gives a third-order term only through its
    degeneration, -k^2 Rs / (2 (1 + gm Rs)^5), and the intercept is
    A_IIP3 = sqrt(32/3) Vov (1 + gm Rs)^2 / sqrt(gm Rs), infinite at rs = 0.
    """
    k = _positive("k", k)
    overdrive = _positive("overdrive", overdrive)
    rs = _not_negative("rs", rs)
    loop = k * overdrive * rs

    # Apply the tail or the pseudo-differential form
    if tail:
        amplitude = math.sqrt(32 / 3) * overdrive * (1 + loop) ** 1.5
    elif loop == 0:
        return math.inf, math.inf
    else:
        amplitude = math.sqrt(32 / 3) * overdrive * (1 + loop) ** 2 / math.sqrt(loop)
    return amplitude, available_power_dbm(amplitude)


# Common-mode IM2 current of the Gm stage (architecture, Mixer block)

def _net_square(k1, kq, follower_gain, quasi, input_attenuation, quasi_attenuation):
    """Return the net square-law coefficient at one output node, in A/V^2."""
    k1 = _positive("k1", k1)
    kq = _not_negative("kq", kq)
    follower_gain = _number("follower_gain", follower_gain)
    if quasi not in QUASI_POLARITIES:
        raise ValueError(f"quasi must be one of {', '.join(QUASI_POLARITIES)}, got {quasi!r}")
    input_attenuation = _number("input_attenuation", input_attenuation)
    quasi_attenuation = _number("quasi_attenuation", quasi_attenuation)
    if input_attenuation < 1:
        raise ValueError(f"input_attenuation must be 1 or more, got {input_attenuation:g}")
    if quasi_attenuation < 1:
        raise ValueError(f"quasi_attenuation must be 1 or more, got {quasi_attenuation:g}")

    # Add an NMOS quasi square term, subtract a PMOS one
    sign = 1 if quasi == "nmos" else -1
    return k1 / input_attenuation + sign * kq * follower_gain**2 / quasi_attenuation


def cm_im2_current(k1, kq, follower_gain, amplitude, quasi="nmos",
                   input_attenuation=1.0, quasi_attenuation=1.0):
    """Common-mode IM2 current of the Gm stage at f1 - f2 for a differential two-tone input.

    Square-law reading of the Gm stage in the architecture's Mixer block.
    Each output node takes the input device's square term k1/2 v^2 and the
    quasi device's kq/2 (A v)^2, where A is the follower gain and v the
    half of the differential input that drives each. An NMOS quasi device
    sinks from the node like the input device and adds, k1 + kq A^2, and a
    PMOS quasi device sources into it and subtracts, k1 - kp A^2.
    input_attenuation is (1 + g1 Rs)^3 of the input device and
    quasi_attenuation (1 + gp / gmf)^3 of the quasi device, both from
    square_term_attenuation.

    For two tones of differential amplitude `amplitude` each, the current at
    f1 - f2 is the net coefficient times amplitude^2 / 8 at each node, the
    same at both, so it is all common mode. The result is signed, and a
    negative value means that the quasi term is the larger.
    """
    net = _net_square(k1, kq, follower_gain, quasi, input_attenuation, quasi_attenuation)
    amplitude = _not_negative("amplitude", amplitude)
    return net * amplitude**2 / 8


def cm_im2_ratio(k1, kq, follower_gain, quasi="nmos", input_attenuation=1.0,
                 quasi_attenuation=1.0, reference=None):
    """Common-mode IM2 current of the Gm stage over that of a plain Gilbert pair.

    The plain pair's common-mode IM2 current is its own square-law
    coefficient over its attenuation, times amplitude^2 / 8, so the ratio
    needs no amplitude. reference is that coefficient of the plain pair. The
    default takes the pair of the input devices at the same degeneration,
    k1 / input_attenuation, which equations 6 and 7 of the paper (Section
    III.A) give the same small-signal current as the Gm stage. An NMOS quasi
    path then gives 1 + kq A^2 / k1 and a PMOS path at cancellation gives
    zero. A budget that sizes its reference pair for equal gain passes that
    pair's coefficient instead. The result is signed.
    """
    net = _net_square(k1, kq, follower_gain, quasi, input_attenuation, quasi_attenuation)
    if reference is None:
        reference = _positive("k1", k1) / _number("input_attenuation", input_attenuation)
    reference = _positive("reference", reference)
    return net / reference


def cancellation_current(i1, g1, rs, gp, gmf):
    """Quasi-device current I3p = I1 (1 + g1 Rs) / (1 + gp / gmf) that cancels both terms.

    From the architecture's Mixer block. With the linear condition
    g1 / (1 + g1 Rs) = A gp / (1 + gp / gmf) and the square-law condition
    k1 / (1 + g1 Rs)^3 = A^2 kp / (1 + gp / gmf)^3, and g^2 = 2 k I of the
    square law, the two together force I3p (1 + gp / gmf) = I1 (1 + g1 Rs).
    """
    i1 = _positive("i1", i1)
    g1 = _positive("g1", g1)
    rs = _not_negative("rs", rs)
    gp = _positive("gp", gp)
    gmf = _positive("gmf", gmf)
    return i1 * (1 + g1 * rs) / (1 + gp / gmf)


# Gain and IIP2 of the Gilbert cell

def conversion_gain_db(gm_effective, r_load):
    """Voltage conversion gain 20 log10(2/pi Gm RL) of a Gilbert cell with ideal square-wave switching.

    gm_effective is the Gm stage's differential output current over its
    differential input voltage, which is one device's degenerated gm in a
    plain pair (equation 6), and r_load is one load. The gain is the
    differential IF amplitude over the differential RF amplitude.
    """
    gm_effective = _positive("gm_effective", gm_effective)
    r_load = _positive("r_load", r_load)
    return 20 * math.log10(2 / math.pi * gm_effective * r_load)


def iip2_dbm(im2_current, r_load, gain_db, input_dbm):
    """Input second-order intercept in dBm into a 50 ohm source.

    IIP2 = P_in + P_fund - P_IM2, as in the architecture's Measurement
    conventions. im2_current is the IM2 output current amplitude of
    equation 3 (im2_output) at the input power input_dbm of each tone,
    r_load one load, and gain_db the conversion gain. The fundamental is
    the gain times the tone's EMF amplitude, which takes the gates to draw
    no current, and the IM2 tone is im2_current r_load.
    """
    im2_current = _positive("im2_current", im2_current)
    r_load = _positive("r_load", r_load)
    gain_db = _number("gain_db", gain_db)
    input_dbm = _number("input_dbm", input_dbm)
    fundamental = 10 ** (gain_db / 20) * emf_amplitude(input_dbm)
    return input_dbm + 20 * math.log10(fundamental / (im2_current * r_load))
