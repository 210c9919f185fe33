"""FAPS pixel equations in sympy, evaluated with numpy.

Symbols carry their unit in the name: _s for siemens, _f for farads, _v for volts, _k for kelvin,
_a2_per_hz for a current noise density, _c for coulombs and, outside sympy, _hz for hertz and _s for the seconds
between two writes. Gains are ratios.
"""
import math

import numpy as np
import sympy

from .constants import BOLTZMANN_J_PER_K, ELEMENTARY_CHARGE_C, FLICKER_FREQUENCY_HZ
from .errors import ArupixError


# Correlated double sampling subtracts two independent samples.
CDS_VARIANCE_FACTOR = 2


class EquationError(ArupixError):
    pass


def _channel_current(gm, gmb, gds, gate, drain, source):
    """Small-signal drain-to-source current of an NMOS with its bulk on ground."""
    return gm * (gate - source) - gmb * source + gds * (drain - source)


def _device_symbols(role):
    return sympy.symbols(f"gm_{role}_s gmb_{role}_s gds_{role}_s", positive=True)


# WRITE AMPLIFIER
# Nodes: x between the load MBI and MW1, ow the output, y between MW2 and MIN. VDD and every gate
# but MIN's are AC ground. Noise currents flow from drain to source through each device.
INPUT = _device_symbols("input")
INPUT_SWITCH = _device_symbols("input_switch")
LOAD_SWITCH = _device_symbols("load_switch")
LOAD = _device_symbols("load")
AMPLIFIER_SYMBOLS = INPUT + INPUT_SWITCH + LOAD_SWITCH + LOAD


C_LOAD_NODE, C_INPUT_NODE = sympy.symbols("c_load_node_f c_input_node_f", positive=True)
LAPLACE = sympy.Symbol("s")


def _amplifier_network():
    vx, vow, vy, vin, itest = sympy.symbols("v_x v_ow v_y v_in i_test")
    noise = sympy.symbols("i_input i_input_switch i_load_switch i_load")
    load = _channel_current(*LOAD, 0, 0, vx) + noise[3]
    load_switch = _channel_current(*LOAD_SWITCH, 0, vx, vow) + noise[2]
    input_switch = _channel_current(*INPUT_SWITCH, 0, vow, vy) + noise[1]
    input_device = _channel_current(*INPUT, vin, vy, 0) + noise[0]
    equations = [sympy.Eq(load, load_switch + LAPLACE * C_LOAD_NODE * vx),
                 sympy.Eq(load_switch + itest, input_switch),
                 sympy.Eq(input_switch, input_device + LAPLACE * C_INPUT_NODE * vy)]
    matrix, rhs = sympy.linear_eq_to_matrix(equations, [vx, vow, vy])
    inverse = matrix.adjugate() / matrix.det()
    solution = dict(zip([vx, vow, vy], (inverse * rhs)))
    at_dc = {key: sympy.expand(value.subs(LAPLACE, 0)) for key, value in solution.items()}
    ow = at_dc[vow]
    resistance = ow.coeff(itest)
    gain = -ow.coeff(vin)
    x_gain = at_dc[vx].coeff(itest) / resistance
    y_gain = at_dc[vy].coeff(itest) / resistance
    # Signed gains from the diode node to the load and input nodes
    x_input_gain = at_dc[vx].coeff(vin)
    y_input_gain = at_dc[vy].coeff(vin)
    # Each noise current as a Norton current at ow: its open-circuit voltage over the output resistance
    transfers = [ow.coeff(source) / resistance for source in noise]
    # The load and input nodes follow ow through the switches, so their capacitance adds to ow's to first order in s.
    admittance = 1 / sympy.expand(solution[vow]).coeff(itest)
    internal = sympy.diff(admittance, LAPLACE).subs(LAPLACE, 0)
    return gain, 1 / resistance, x_gain, y_gain, x_input_gain, y_input_gain, transfers, internal


(_GAIN, _CONDUCTANCE, _X_GAIN, _Y_GAIN, _X_INPUT_GAIN, _Y_INPUT_GAIN, _TRANSFERS,
 _INTERNAL_CAPACITANCE) = _amplifier_network()


# READ FOLLOWER
FOLLOWER = _device_symbols("follower")
ROW_SELECT = _device_symbols("row_select")
SINK_GDS = sympy.Symbol("gds_sink_s", positive=True)
FOLLOWER_SYMBOLS = FOLLOWER + ROW_SELECT + (SINK_GDS,)


def _follower_network():
    vsf, vcol, vow = sympy.symbols("v_sf v_col v_ow")
    follower = _channel_current(*FOLLOWER, vow, 0, vsf)
    row_select = _channel_current(*ROW_SELECT, 0, vsf, vcol)
    equations = [sympy.Eq(follower, row_select), sympy.Eq(row_select, SINK_GDS * vcol)]
    solution = sympy.solve(equations, [vsf, vcol], dict=True)[0]
    return sympy.expand(solution[vcol]).coeff(vow), sympy.expand(solution[vsf]).coeff(vow)


_FOLLOWER_GAIN, _SF_GAIN = _follower_network()


# SAMPLING NETWORK
# ow with conductance G and capacitance Cs to ground, the memory switch g_sw, and the cell CM.
G_OUT, C_STRAY, G_SWITCH, C_CELL = sympy.symbols("g_out_s c_stray_f g_switch_s c_cell_f", positive=True)
S_OW, S_SWITCH = sympy.symbols("s_ow_a2_per_hz s_switch_a2_per_hz", positive=True)
_A0 = G_OUT
_A1 = C_STRAY + C_CELL + G_OUT * C_CELL / G_SWITCH
_A2 = C_STRAY * C_CELL / G_SWITCH

# One-sided integrals of |H(j 2 pi f)|^2 over f for H = (b0 + b1 s) / (a0 + a1 s + a2 s^2)
_AMPLIFIER_VARIANCE = S_OW / (4 * _A0 * _A1)
_SWITCH_VARIANCE = S_SWITCH / G_SWITCH**2 * (_A0 * _A2 + C_STRAY**2) / (4 * _A1 * _A2)
_PRESET_VARIANCE = S_OW / (4 * G_OUT * C_STRAY)

# -3 dB frequency of 1 / (a0 + a1 s + a2 s^2), written in the form that stays finite as a2 goes to 0
_B = _A1**2 - 2 * _A0 * _A2
_F0 = sympy.sqrt(2 * _A0**2 / (_B + sympy.sqrt(_B**2 + 4 * _A2**2 * _A0**2))) / (2 * sympy.pi)


# CHARGE AND NOISE FIGURES
A_GAIN, C_INPUT, C_STRAY_READ, SHARE, FOLLOWER_GAIN_SYMBOL = sympy.symbols(
    "a c_input_f c_stray_read_f charge_sharing follower_gain", positive=True)
Q_INPUT = sympy.Symbol("q_input_c", positive=True)
TEMPERATURE = sympy.Symbol("temperature_k", positive=True)
CAPACITANCE = sympy.Symbol("capacitance_f", positive=True)
V2_WRITE, V2_PRESET, PRESET_WEIGHT = sympy.symbols("v2_write_v2 v2_preset_v2 preset_weight", nonnegative=True)

_V_SAMPLE = A_GAIN * Q_INPUT / C_INPUT
_GQ = A_GAIN * C_CELL / C_INPUT
_SHARE = C_CELL / (C_CELL + C_STRAY_READ)
_COLUMN_GAIN = ELEMENTARY_CHARGE_C / C_INPUT * A_GAIN * SHARE * FOLLOWER_GAIN_SYMBOL
_KT_OVER_C = BOLTZMANN_J_PER_K * TEMPERATURE / CAPACITANCE
# A reading is share v_CM + (1 - share) v_preset, so the preset noise is referred to CM by (1 - share) / share.
_ENC = sympy.sqrt(CDS_VARIANCE_FACTOR * (V2_WRITE + (PRESET_WEIGHT * (1 - SHARE) / SHARE)**2 * V2_PRESET)) / (
    A_GAIN * ELEMENTARY_CHARGE_C / C_INPUT)


def _check_inputs(names, values, nonnegative=(), positive=()):
    missing = [name for name in names if name not in values]
    if missing:
        raise EquationError(f"missing input {', '.join(missing)}")
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise EquationError(f"unknown input {', '.join(unknown)}")
    for name in names:
        value = values[name]
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise EquationError(f"input {name} is {value!r}, not a finite number")
        if name in nonnegative and value < 0:
            raise EquationError(f"input {name} is {value!r}, which is negative")
        if name in positive and value <= 0:
            raise EquationError(f"input {name} is {value!r}, where it must be positive")


def _function(expression, symbols):
    function = sympy.lambdify(symbols, expression, modules="numpy")
    names = [str(symbol) for symbol in symbols]

    def evaluate(**values):
        _check_inputs(names, values)
        with np.errstate(all="ignore"):
            try:
                result = float(function(*(float(values[name]) for name in names)))
            except ZeroDivisionError:
                result = math.nan
        if not math.isfinite(result):
            raise EquationError(f"the result is {result} for {values}")
        return result

    return evaluate


amplifier_gain = _function(_GAIN, AMPLIFIER_SYMBOLS)
amplifier_gain.__doc__ = "Magnitude of the write amplifier's gain from the diode to ow."
output_conductance = _function(_CONDUCTANCE, AMPLIFIER_SYMBOLS)
output_conductance.__doc__ = "Conductance at ow in S, with MW1 in series with the load and MW2 over MIN."
x_gain = _function(_X_GAIN, AMPLIFIER_SYMBOLS)
x_gain.__doc__ = "Voltage at the load node over the voltage at ow, for a current into ow."
y_gain = _function(_Y_GAIN, AMPLIFIER_SYMBOLS)
y_gain.__doc__ = "Voltage at MIN's drain over the voltage at ow, for a current into ow."
x_input_gain = _function(_X_INPUT_GAIN, AMPLIFIER_SYMBOLS)
x_input_gain.__doc__ = "Signed voltage gain from the diode node to the load node."
y_input_gain = _function(_Y_INPUT_GAIN, AMPLIFIER_SYMBOLS)
y_input_gain.__doc__ = "Signed voltage gain from the diode node to MIN's drain."
internal_capacitance_f = _function(_INTERNAL_CAPACITANCE, AMPLIFIER_SYMBOLS + (C_LOAD_NODE, C_INPUT_NODE))
internal_capacitance_f.__doc__ = "Capacitance in F that the load and input nodes add at ow, to first order in frequency."
NOISE_ROLES = ("input", "input_switch", "load_switch", "load")
noise_transfers = {role: _function(transfer, AMPLIFIER_SYMBOLS) for role, transfer in zip(NOISE_ROLES, _TRANSFERS)}

follower_gain = _function(_FOLLOWER_GAIN, FOLLOWER_SYMBOLS)
follower_gain.__doc__ = "Source-follower gain from ow to COL, with the row switch and the sink's output conductance."
follower_source_gain = _function(_SF_GAIN, FOLLOWER_SYMBOLS)

SAMPLING_SYMBOLS = (G_OUT, C_STRAY, G_SWITCH, C_CELL)
f0_hz = _function(_F0, SAMPLING_SYMBOLS)
f0_hz.__doc__ = "-3 dB frequency in Hz of the write amplifier driving Cs and, through the switch, CM."
amplifier_variance_v2 = _function(_AMPLIFIER_VARIANCE, SAMPLING_SYMBOLS + (S_OW,))
amplifier_variance_v2.__doc__ = "Variance in V2 sampled on CM from a white current density s_ow at ow."
switch_variance_v2 = _function(_SWITCH_VARIANCE, SAMPLING_SYMBOLS + (S_SWITCH,))
switch_variance_v2.__doc__ = "Variance in V2 sampled on CM from the memory switch's own channel noise."
preset_variance_v2 = _function(_PRESET_VARIANCE, (G_OUT, C_STRAY, S_OW))
preset_variance_v2.__doc__ = "Variance in V2 frozen on Cstray when the write lines fall with no cell connected."


# CDS PAIR
# Two cells written a time dt apart take a current density S(f) at ow into their difference as the integral of
# S |Z|^2 4 sin^2(pi f dt), Z being the transfer from ow to CM. The pair terms hold half of it, the weight
# 2 sin^2(pi f dt), because the ENC doubles every term. That weight averages 1 above 1 / dt, so a white density
# gives the closed form above.
PAIR_POINTS_PER_DECADE = 2000
PAIR_FREQUENCY_HZ = np.logspace(3, 11, 8 * PAIR_POINTS_PER_DECADE + 1)
OMEGA = sympy.Symbol("omega_rad_per_s", positive=True)
_TRANSFER_SQUARED = 1 / ((_A0 - _A2 * OMEGA**2)**2 + (_A1 * OMEGA)**2)
_transfer_squared = sympy.lambdify(SAMPLING_SYMBOLS + (OMEGA,), _TRANSFER_SQUARED, modules="numpy")
SAMPLING_NAMES = tuple(str(symbol) for symbol in SAMPLING_SYMBOLS)
FLICKER_NAMES = SAMPLING_NAMES + ("s_flicker_a2_per_hz", "flicker_exponent", "spacing_s")


def pair_integral_v2(frequency_hz, density, spacing_s):
    """Integral over f of a density given at increasing frequencies, times 2 sin^2(pi f dt) for cells written
    spacing_s apart.

    The weight is integrated exactly over each step, with the density linear in f across the step, so that a step
    longer than the weight's period stays exact.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    _check_inputs(("spacing_s",), {"spacing_s": spacing_s}, positive=("spacing_s",))
    if frequency.ndim != 1 or len(frequency) < 2 or density.shape != frequency.shape:
        raise EquationError(f"the density has {density.shape} points at {frequency.shape} frequencies, where two or "
                            "more of each in one row are needed")
    if not np.all(np.isfinite(frequency)) or frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise EquationError("the frequencies are not finite, rising and at or above 0 Hz")
    if not np.all(np.isfinite(density)):
        raise EquationError(f"the density is not finite at {int(np.sum(~np.isfinite(density)))} points")
    if np.any(density < 0):
        raise EquationError(f"the density is negative at {int(np.sum(density < 0))} points")
    omega = 2 * math.pi * float(spacing_s)
    low, high = frequency[:-1], frequency[1:]
    step = high - low
    first, last = density[:-1], density[1:]
    half = 0.5 * omega * step
    middle = 0.5 * omega * (low + high)
    sine_step = 2 * np.cos(middle) * np.sin(half)
    cosine_step = -2 * np.sin(middle) * np.sin(half)
    cosine = (first * sine_step + (last - first) * (np.sin(omega * high) + cosine_step / (omega * step))) / omega
    return float(np.sum(0.5 * step * (first + last) - cosine))


def sampling_transfer_squared(frequency_hz, **values):
    """|Z|^2 in Ohm2 of the sampling network at each frequency, from a current at ow to the voltage on CM."""
    _check_inputs(SAMPLING_NAMES, values)
    omega = 2 * math.pi * np.asarray(frequency_hz, dtype=float)
    return _transfer_squared(*(float(values[name]) for name in SAMPLING_NAMES), omega)


def flicker_pair_variance_v2(**values):
    """Per-sample variance in V2 on CM of a CDS pair from a flicker density at ow, s_flicker_a2_per_hz at
    FLICKER_FREQUENCY_HZ falling as f to the minus flicker_exponent, for cells written spacing_s apart."""
    _check_inputs(FLICKER_NAMES, values, nonnegative=("s_flicker_a2_per_hz", "flicker_exponent"),
                  positive=("spacing_s",))
    density = values["s_flicker_a2_per_hz"] * (PAIR_FREQUENCY_HZ / FLICKER_FREQUENCY_HZ) ** -values["flicker_exponent"]
    network = {name: values[name] for name in SAMPLING_NAMES}
    with np.errstate(all="ignore"):
        weighted = density * sampling_transfer_squared(PAIR_FREQUENCY_HZ, **network)
    try:
        return pair_integral_v2(PAIR_FREQUENCY_HZ, weighted, values["spacing_s"])
    except EquationError as error:
        raise EquationError(f"flicker of {values}: {error}") from error


v_sample_v = _function(_V_SAMPLE, (A_GAIN, Q_INPUT, C_INPUT))
charge_gain = _function(_GQ, (A_GAIN, C_CELL, C_INPUT))
charge_gain.__doc__ = "GQ, the charge on CM over the charge on the diode."
charge_sharing = _function(_SHARE, (C_CELL, C_STRAY_READ))
column_gain_v_per_e = _function(_COLUMN_GAIN, (C_INPUT, A_GAIN, SHARE, FOLLOWER_GAIN_SYMBOL))
kt_over_c_v2 = _function(_KT_OVER_C, (TEMPERATURE, CAPACITANCE))
enc_e = _function(_ENC, (V2_WRITE, V2_PRESET, PRESET_WEIGHT, SHARE, A_GAIN, C_INPUT))
enc_e.__doc__ = ("Input-referred noise in electrons of a CDS pair from the write and preset terms; preset_weight is 1 "
                 "when the preset level stays in the reading and 0 when the first column sample removes it.")


# COLUMN
# sf between the follower and the row switch, and the column line col. ow and every gate but the sink's are AC
# ground. Noise currents flow from drain to source through each device.
def _column_network():
    vsf, vcol, itest = sympy.symbols("v_sf v_col i_test")
    noise = sympy.symbols("i_follower i_row_select i_sink")
    follower = _channel_current(*FOLLOWER, 0, 0, vsf) + noise[0]
    row_select = _channel_current(*ROW_SELECT, 0, vsf, vcol) + noise[1]
    sink = SINK_GDS * vcol + noise[2]
    solution = sympy.solve([sympy.Eq(follower, row_select), sympy.Eq(row_select + itest, sink)], [vsf, vcol],
                           dict=True)[0]
    resistance = sympy.diff(solution[vcol], itest)
    # Each noise current as a Norton current at col
    transfers = [sympy.simplify(sympy.diff(solution[vcol], source) / resistance) for source in noise]
    return sympy.simplify(1 / resistance), transfers


_COLUMN_CONDUCTANCE, _COLUMN_TRANSFERS = _column_network()

# The reference device is diode-connected, so its noise current moves the sink's gate by 1 / (gm + gds).
GM_SINK, GM_REFERENCE, GDS_REFERENCE = sympy.symbols("gm_sink_s gm_sink_reference_s gds_sink_reference_s",
                                                     positive=True)
_REFERENCE_TRANSFER = GM_SINK / (GM_REFERENCE + GDS_REFERENCE)


# COLUMN SAMPLING
# The write sampling network with col in place of ow, the sampler in place of the memory switch and the hold
# capacitor in place of CM.
G_COLUMN, C_COLUMN, G_SAMPLER, C_HOLD = sympy.symbols("g_column_s c_column_f g_sampler_s c_hold_f", positive=True)
S_COLUMN, S_SAMPLER = sympy.symbols("s_column_a2_per_hz s_sampler_a2_per_hz", positive=True)
_HOLD_NETWORK = {G_OUT: G_COLUMN, C_STRAY: C_COLUMN, G_SWITCH: G_SAMPLER, C_CELL: C_HOLD}
_COLUMN_VARIANCE = _AMPLIFIER_VARIANCE.subs(_HOLD_NETWORK | {S_OW: S_COLUMN}, simultaneous=True)
_SAMPLER_VARIANCE = _SWITCH_VARIANCE.subs(_HOLD_NETWORK | {S_SWITCH: S_SAMPLER}, simultaneous=True)

# A reading is the second held sample less (1 - share_design) of the first, and the two are independent.
SHARE_DESIGN = sympy.Symbol("charge_sharing_design", positive=True)
V2_FIRST, V2_SECOND = sympy.symbols("v2_first_v2 v2_second_v2", nonnegative=True)
_READING_VARIANCE = V2_SECOND + (1 - SHARE_DESIGN)**2 * V2_FIRST


# WHOLE ENC
# The RST release freezes kT over the diode node's capacitance, which A carries to ow and CM. Both cells of a CDS
# pair hold the same reset level, so its weight after CDS is zero.
RESET_CDS_WEIGHT = 0
C_DIODE = sympy.Symbol("c_diode_f", positive=True)
V2_RESET, RESET_WEIGHT, V2_READOUT = sympy.symbols("v2_reset_v2 reset_weight v2_readout_v2", nonnegative=True)
_RESET_VARIANCE = A_GAIN**2 * BOLTZMANN_J_PER_K * TEMPERATURE / C_DIODE

# The cell level reaches ow by share and the preset level by 1 - share, and the first sample takes away
# 1 - share_design of the preset level. The rest is referred to CM by share.
_PRESET_RESIDUAL = ((SHARE_DESIGN - SHARE) / SHARE)**2 * V2_PRESET

_ENC_TOTAL = sympy.sqrt(CDS_VARIANCE_FACTOR * (
    V2_WRITE + RESET_WEIGHT * V2_RESET + _PRESET_RESIDUAL + V2_READOUT / (FOLLOWER_GAIN_SYMBOL * SHARE)**2)) / (
    A_GAIN * ELEMENTARY_CHARGE_C / C_INPUT)

column_conductance = _function(_COLUMN_CONDUCTANCE, FOLLOWER_SYMBOLS)
column_conductance.__doc__ = "Conductance at COL in S, through the row switch and the follower, with the sink's gds."
COLUMN_ROLES = ("follower", "row_select", "sink")
column_transfers = {role: _function(transfer, FOLLOWER_SYMBOLS) for role, transfer in zip(COLUMN_ROLES,
                                                                                           _COLUMN_TRANSFERS)}
reference_transfer = _function(_REFERENCE_TRANSFER, (GM_SINK, GM_REFERENCE, GDS_REFERENCE))
reference_transfer.__doc__ = "Sink current over the reference device's noise current."

HOLD_SYMBOLS = (G_COLUMN, C_COLUMN, G_SAMPLER, C_HOLD)
column_variance_v2 = _function(_COLUMN_VARIANCE, HOLD_SYMBOLS + (S_COLUMN,))
column_variance_v2.__doc__ = "Variance in V2 held on a hold capacitor from a white current density at COL."
sampler_variance_v2 = _function(_SAMPLER_VARIANCE, HOLD_SYMBOLS + (S_SAMPLER,))
sampler_variance_v2.__doc__ = "Variance in V2 held on a hold capacitor from the sampler's own channel noise."
held_variance_v2 = _function(_COLUMN_VARIANCE + _SAMPLER_VARIANCE, HOLD_SYMBOLS + (S_COLUMN, S_SAMPLER))
held_variance_v2.__doc__ = "Variance in V2 of one held column sample, from COL and from its sampler."
reading_variance_v2 = _function(_READING_VARIANCE, (V2_FIRST, V2_SECOND, SHARE_DESIGN))
reading_variance_v2.__doc__ = "Readout variance in V2 of one reading, second - (1 - share_design) first."

reset_variance_v2 = _function(_RESET_VARIANCE, (A_GAIN, TEMPERATURE, C_DIODE))
reset_variance_v2.__doc__ = "Variance in V2 on ow and CM of the diode level frozen by the RST release."
preset_residual_v2 = _function(_PRESET_RESIDUAL, (V2_PRESET, SHARE_DESIGN, SHARE))
preset_residual_v2.__doc__ = "Variance in V2 referred to CM of the preset level that the first sample leaves."
enc_total_e = _function(_ENC_TOTAL, (V2_WRITE, V2_RESET, RESET_WEIGHT, V2_PRESET, SHARE_DESIGN, V2_READOUT, SHARE,
                                     FOLLOWER_GAIN_SYMBOL, A_GAIN, C_INPUT))
enc_total_e.__doc__ = ("Input-referred noise in electrons of a CDS pair from the write, reset, preset residual and "
                       "readout terms; v2_write_v2 is on CM and v2_readout_v2 is one reading at COL.")
