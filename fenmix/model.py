"""Fenmix behavioural model"""

import dataclasses
import math

import numpy

from fenmix import spectrum

BOLTZMANN_OVER_Q = 8.617333e-5
LOAD_OHM = 50.0
WAVEFORM_POINTS = 4096
SOLVE_STEPS = 80
FIT_FRACTION = 0.25  # cubic terms are fitted over the inner quarter of each table


class ParameterError(ValueError):
    """A parameter is missing, garbled or outside what the model can use."""


@dataclasses.dataclass(frozen=True)
class Table:
    """A static transfer curve from a DC sweep, with rising x."""

    x: tuple
    y: tuple

    def __post_init__(self):
        if len(self.x) != len(self.y) or len(self.x) < 9:
            raise ParameterError(f"a table needs nine or more points of x and y, not {len(self.x)} and {len(self.y)}")
        x, y = numpy.asarray(self.x, float), numpy.asarray(self.y, float)
        if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
            raise ParameterError("a table holds NaN or infinite values")
        if numpy.any(numpy.diff(x) <= 0):
            raise ParameterError("a table's x does not rise")
        if not x[0] < 0 < x[-1]:
            raise ParameterError("a table must span both signs of x")

    def __call__(self, value):
        x, y = numpy.asarray(self.x, float), numpy.asarray(self.y, float)
        value = numpy.asarray(value, float)
        if numpy.any(value < x[0]) or numpy.any(value > x[-1]):
            raise ParameterError(f"a drive of {numpy.max(numpy.abs(value)):.4g} lies beyond the table's "
                                 f"{x[0]:.4g} to {x[-1]:.4g}")
        return numpy.interp(value, x, y)

    def slope(self):
        """Small-signal slope at zero, from a cubic fit of the inner points."""
        return self.fit()[0]

    def fit(self):
        """Linear and cubic coefficients of y - y(0) around zero, least squares over the inner points."""
        x, y = numpy.asarray(self.x, float), numpy.asarray(self.y, float)
        reach = FIT_FRACTION * min(-x[0], x[-1])
        inside = numpy.abs(x) <= reach
        if inside.sum() < 7:
            raise ParameterError("a table has too few points near zero for its cubic term")
        rest = numpy.interp(0.0, x, y)
        columns = numpy.vstack([x[inside], x[inside] ** 2, x[inside] ** 3, x[inside] ** 4, x[inside] ** 5]).T
        coefficients = numpy.linalg.lstsq(columns, y[inside] - rest, rcond=None)[0]
        if coefficients[0] == 0:
            raise ParameterError("a table has no slope at zero")
        return coefficients[0], coefficients[2]

    def shape(self, value):
        """y - y(0) divided by the slope at zero, so a small drive passes with unit gain."""
        return (self(value) - self(0.0)) / self.slope()

    def cubic(self):
        """a3 / a1 of the shape, in 1/x^2."""
        linear, cubic = self.fit()
        return cubic / linear


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block figures at one corner and sample, measured on the whole-mixer fixture."""

    temp_c: float
    if_hz: float
    lo_hz: float
    # signal path, small signal
    input_per_emf: float          # |v(if_in)| per volt of IF source EMF
    if_balun_gain: float          # |v(if_p) - v(if_n)| per half EMF, at if_hz
    core_gm_s: float              # d(I_p - I_n) / d(v(if_p) - v(if_n)), quad steered, at if_hz
    core_side_a: float            # IF-pair current a side at rest
    load_if_ohm: float            # R_L, mix differential volts per differential current, at if_hz
    load_rf_ohm: float            # the same at lo_hz + if_hz, with the load pole
    load_lo_ohm: float            # the same at lo_hz
    output_rf: float              # output balun, |v(ob_out)| per mix differential volt, at the RF
    output_lo: float              # the same at the LO
    match_rf: float               # rf_match into 50 ohm, |v(rf_out) / v(ob_out)|, at the RF
    match_lo: float               # the same at the LO
    # LO path
    lo_input_per_emf: float       # |v(lo_in) - v(vb_lo)| per volt of LO source EMF, at lo_hz
    lo_pole: float                # LO balun gain at lo_hz against its gain at low frequency
    # LO leakage
    imbalance_a: float            # I_p - I_n at rest at the code applied
    tone_shift_a: float           # change of I_p - I_n that an IF tone of if_dbm makes, LO at rest, in the record window
    tone_shift_settled_a: float   # the same change long after the tone's start
    if_dbm: float                 # the IF tone of tone_shift_a
    emitter_cap_diff_f: float     # C(pair_p) - C(pair_n) at rest, at 2 lo_hz
    quad_cbc_diff_f: float        # C(lo_p, mix_p) + C(lo_n, mix_n) - C(lo_n, mix_p) - C(lo_p, mix_n)
    ripple_coupling_re: float     # v(if_p) - v(if_n) per volt of ripple on both emitter nodes, at 2 lo_hz
    ripple_coupling_im: float
    cm_lo_per_emf: float          # |common-mode LO at mix| per volt of LO EMF, at rest
    output_cm_gain: float         # |v(rf_out)| per common-mode volt at mix, at lo_hz
    # noise densities, V/sqrt(Hz)
    core_noise_if: float          # mix differential at if_hz, quad steered, every device
    output_noise_rf: float        # rf_out at the RF, quad at rest, every device
    # static tables
    if_table: Table               # x: v(if_in) - v(vb_if); y: v(if_p) - v(if_n)
    pair_table: Table             # x: v(if_p) - v(if_n); y: I_p - I_n
    lo_table: Table               # x: v(lo_in) - v(vb_lo); y: v(lo_p) - v(lo_n)
    steering_table: Table         # x: v(lo_p) - v(lo_n); y: quad steering, -1 to 1
    emitter_table: Table          # x: v(lo_p) - v(lo_n); y: mean of v(pair_p) and v(pair_n)
    quad_offset_table: Table      # x: v(lo_p) - v(lo_n); y: mean of the two quad pairs' steering toward mix_p,
                                  # pair_n's counted toward mix_p too, so zero for a matched quad
    output_table: Table           # x: mix differential volts; y: v(ob_out) change, into 50 ohm

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is Table:
                if not isinstance(value, Table):
                    raise ParameterError(f"{field.name} is not a table")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{field.name} = {value!r} is not a finite number")
        positive = [field.name for field in dataclasses.fields(self) if field.type is not Table
                    and field.name not in ("temp_c", "if_dbm", "imbalance_a", "tone_shift_a", "tone_shift_settled_a", "emitter_cap_diff_f", "quad_cbc_diff_f",
                                       "ripple_coupling_re", "ripple_coupling_im")]
        if bad := [name for name in positive if getattr(self, name) <= 0]:
            raise ParameterError(f"{', '.join(bad)} must be positive")
        if not -60 <= self.temp_c <= 150:
            raise ParameterError(f"temp_c = {self.temp_c} is outside -60 to 150 C")

    @classmethod
    def from_mapping(cls, values):
        """Parameters from a mapping of names, refusing a missing or unknown name."""
        names = {field.name for field in dataclasses.fields(cls)}
        if missing := sorted(names - set(values)):
            raise ParameterError(f"missing parameters: {', '.join(missing)}")
        if unknown := sorted(set(values) - names):
            raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**values)

    @property
    def rf_hz(self):
        return self.lo_hz + self.if_hz


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def db(ratio):
    return 20 * math.log10(ratio)


def source_emf(dbm):
    """Peak EMF of a 50 ohm source of that available power."""
    return 2 * math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (dbm / 10))


def fundamental(samples):
    """Complex amplitude of the first harmonic of one period of evenly spaced samples."""
    return 2 * numpy.fft.rfft(samples)[1] / len(samples)


def harmonic(samples, order):
    return 2 * numpy.fft.rfft(samples)[order] / len(samples)


def phase_grid(points=WAVEFORM_POINTS):
    return 2 * math.pi * numpy.arange(points) / points


# LO drive and switching

def lo_waveform(parameters, lo_dbm=0.0):
    """Differential LO at the quad bases over one LO period: the static balun curve, then its output pole."""
    angle = phase_grid()
    drive = parameters.lo_input_per_emf * source_emf(lo_dbm)
    limited = parameters.lo_table(drive * numpy.cos(angle))
    corner = parameters.lo_hz / math.tan(math.acos(min(parameters.lo_pole, 0.9999)))
    spectrum = numpy.fft.rfft(limited)
    order = numpy.arange(len(spectrum))
    response = 1 / (1 + 1j * order * parameters.lo_hz / corner)
    response[0] = 1
    return numpy.fft.irfft(spectrum * response, len(angle))


def steering(parameters, lo_dbm=0.0):
    """Quad steering over one LO period, +1 when every IF-pair current goes to mix_p."""
    lo = lo_waveform(parameters, lo_dbm)
    return parameters.steering_table(numpy.clip(lo, parameters.steering_table.x[0], parameters.steering_table.x[-1]))


def switching_factor(parameters, lo_dbm=0.0):
    """Fundamental of the steering against that of a square wave of the same height."""
    return abs(fundamental(steering(parameters, lo_dbm))) / (4 / math.pi)


# signal path

def degenerated_pair(drive, side_a, gm_s, temp_c):
    """Differential current of a degenerated pair, v = 2 VT atanh(i / 2 I) + R i, with R from its g_m."""
    thermal = thermal_voltage(temp_c)
    degeneration = 1 / gm_s - thermal / side_a
    if degeneration < 0:
        raise ParameterError(f"g_m of {gm_s:.4g} S is above I/VT of {side_a / thermal:.4g} S")
    drive = numpy.asarray(drive, float)
    low, high = numpy.full(drive.shape, -2 * side_a * (1 - 1e-12)), numpy.full(drive.shape, 2 * side_a * (1 - 1e-12))
    for _ in range(SOLVE_STEPS):
        middle = (low + high) / 2
        above = 2 * thermal * numpy.arctanh(middle / (2 * side_a)) + degeneration * middle > drive
        high, low = numpy.where(above, middle, high), numpy.where(above, low, middle)
    return (low + high) / 2


def signal_current(parameters, if_dbm):
    """IF-pair differential current over one IF period for a tone of that power, and the drive at the core."""
    angle = phase_grid()
    emf = source_emf(if_dbm)
    at_input = parameters.input_per_emf * emf * numpy.cos(angle)
    core_input = parameters.if_balun_gain / (2 * parameters.input_per_emf) * parameters.if_table.shape(at_input)
    current = degenerated_pair(core_input, parameters.core_side_a, parameters.core_gm_s, parameters.temp_c)
    return current, core_input


def output_stage(parameters, amplitude):
    """Upper-sideband gain of the output balun against small signal, for sidebands of that amplitude at the mix outputs.

    The commutated current puts an equal lower sideband beside the wanted one, so the balun sees
    2 A cos(IF) cos(LO) and compresses on that envelope."""
    if amplitude == 0:
        return 1.0
    points = 128
    envelope, carrier = numpy.meshgrid(phase_grid(points), phase_grid(points), indexing="ij")
    drive = 2 * amplitude * numpy.cos(envelope) * numpy.cos(carrier)
    output = parameters.output_table.shape(drive)
    upper = 2 * numpy.mean(output * numpy.exp(-1j * (carrier + envelope)))
    return abs(upper) / amplitude


def conversion_gain(parameters, if_dbm=-25.0, lo_dbm=0.0):
    """Conversion gain terms in dB, and their sum, for one IF tone."""
    emf = source_emf(if_dbm)
    current, core_input = signal_current(parameters, if_dbm)
    linear_current = parameters.core_gm_s * parameters.if_balun_gain * emf / 2
    compression = abs(fundamental(current)) / linear_current
    switching = switching_factor(parameters, lo_dbm)
    pole = parameters.load_rf_ohm / parameters.load_if_ohm

    # upper sideband at the mix outputs, then through the output balun
    mix = 2 / math.pi * switching * abs(fundamental(current)) * parameters.load_rf_ohm
    output = output_stage(parameters, mix)
    terms = {
        "if_balun_db": db(parameters.if_balun_gain),
        "core_db": db(2 / math.pi * parameters.core_gm_s * parameters.load_if_ohm),
        "load_pole_db": db(pole),
        "switching_db": db(switching),
        "compression_db": db(compression * output),
        "output_balun_db": db(parameters.output_rf),
        "match_db": db(parameters.match_rf),
    }
    terms["gain_db"] = sum(terms.values())
    return terms


def usb_dbm(parameters, if_dbm=-25.0, lo_dbm=0.0):
    return if_dbm + conversion_gain(parameters, if_dbm, lo_dbm)["gain_db"]


# LO feedthrough

def lo_current(parameters, lo_dbm=0.0):
    """Complex LO current at the mix outputs, against the LO at the quad, for each leakage term."""
    angle = phase_grid()
    lo = lo_waveform(parameters, lo_dbm)
    steer = parameters.steering_table(numpy.clip(lo, parameters.steering_table.x[0], parameters.steering_table.x[-1]))
    emitter = parameters.emitter_table(numpy.clip(lo, parameters.emitter_table.x[0], parameters.emitter_table.x[-1]))
    omega = 2 * math.pi * parameters.lo_hz
    reference = fundamental(lo) / abs(fundamental(lo))

    # time derivatives over one LO period
    order = numpy.arange(len(angle) // 2 + 1)

    def rate(samples):
        return numpy.fft.irfft(numpy.fft.rfft(samples) * 1j * order * omega, len(angle))

    # The ripple reaches the IF-pair bases through their collector-base capacitance, unequally on
    # the two sides, and the pair turns it into a current in phase with the ripple itself.
    coupling = complex(parameters.ripple_coupling_re, parameters.ripple_coupling_im)
    ripple = numpy.fft.rfft(emitter - numpy.mean(emitter))
    at_bases = numpy.fft.irfft(ripple * coupling, len(angle))
    node = parameters.emitter_cap_diff_f * rate(emitter) + parameters.core_gm_s * at_bases

    # Unequal quad pairs steer the two side currents at different LO levels, which only an
    # uneven LO waveform turns into an LO-frequency current.
    lo_range = (parameters.quad_offset_table.x[0], parameters.quad_offset_table.x[-1])
    unequal = parameters.quad_offset_table(numpy.clip(lo, *lo_range))

    # Take the tone's shift in the record window, because the transistor record that the model is
    # judged against is read there.
    imbalance = parameters.imbalance_a + parameters.tone_shift_a
    return {
        "in_phase": fundamental(imbalance * steer) / reference,
        "quad_offset": fundamental(2 * parameters.core_side_a * unequal) / reference,
        "emitter_node": fundamental(node * steer) / reference,
        "quad_cbc": fundamental(-parameters.quad_cbc_diff_f / 2 * rate(lo)) / reference,
    }


def lo_feedthrough(parameters, lo_dbm=0.0):
    """LO at rf_out against the wanted sideband of the IF tone of if_dbm, in dBc, by term and in total."""
    usb_volts = 10 ** (usb_dbm(parameters, parameters.if_dbm, lo_dbm) / 20) * math.sqrt(2 * LOAD_OHM * 1e-3)
    chain = parameters.load_lo_ohm * parameters.output_lo * parameters.match_lo
    currents = lo_current(parameters, lo_dbm)
    volts = {name: current * chain for name, current in currents.items()}
    common_mode = parameters.cm_lo_per_emf * source_emf(lo_dbm) * parameters.output_cm_gain

    # the differential terms add as phasors, the common-mode term in power
    differential = abs(sum(volts.values()))
    total = math.sqrt(differential ** 2 + common_mode ** 2)
    terms = {f"{name}_dbc": db(max(abs(value), 1e-30) / usb_volts) for name, value in volts.items()}
    terms["common_mode_dbc"] = db(max(common_mode, 1e-30) / usb_volts)
    terms["lo_ft_dbc"] = db(total / usb_volts)
    return terms


# intermodulation

def stage_gains(parameters, lo_dbm=0.0):
    """Small-signal gain from the available IF amplitude to each stage's input."""
    to_core = parameters.if_balun_gain
    to_output = to_core * 2 / math.pi * switching_factor(parameters, lo_dbm) * parameters.core_gm_s * parameters.load_rf_ohm
    return {"if_balun": 2 * parameters.input_per_emf, "gilbert": to_core, "output_balun": to_output}


def cubic_terms(parameters):
    """a3 / a1 of each stage in 1/V^2 at its own input."""
    thermal = thermal_voltage(parameters.temp_c)
    degeneration = 1 / parameters.core_gm_s - thermal / parameters.core_side_a
    scale = 2 * thermal + 2 * parameters.core_side_a * degeneration
    return {"if_balun": parameters.if_table.cubic(),
            "gilbert": -(2 * thermal / 3) / scale ** 3,
            "output_balun": parameters.output_table.cubic()}


def oip3_dbm(parameters, lo_dbm=0.0):
    """Output IP3 from the three stages' cubic terms added in amplitude, referred through the gains before each."""
    gains = stage_gains(parameters, lo_dbm)
    cubics = cubic_terms(parameters)
    # Two IF tones reach the output balun as four, both sidebands of each, and the lower pair
    # triples its IM3 at the upper sideband.
    weights = {"if_balun": 1.0, "gilbert": 1.0, "output_balun": 3.0}
    spread = sum(0.75 * weights[stage] * abs(cubics[stage]) * gains[stage] ** 2 for stage in gains)
    if spread == 0:
        raise ParameterError("no stage has a cubic term")
    intercept = 1 / math.sqrt(spread)
    input_dbm = 10 * math.log10(intercept ** 2 / (2 * LOAD_OHM) / 1e-3)
    small = conversion_gain(parameters, -80.0, lo_dbm)["gain_db"]
    return input_dbm + small


def im3_dbc(parameters, tone_dbm, lo_dbm=0.0):
    """IM3 against each tone at the output for two tones of that power, from the intercept."""
    gain = conversion_gain(parameters, -80.0, lo_dbm)["gain_db"]
    return -2 * (oip3_dbm(parameters, lo_dbm) - (tone_dbm + gain))


TWO_TONE_HZ = (261e6, 319e6)
TWO_TONE_GRID_HZ = 29e6
LO_CYCLE_POINTS = 128  # a divisor of WAVEFORM_POINTS, so the steering is read on its own grid


def two_tone(parameters, tone_dbm, lo_dbm=0.0):
    """Output tones, IM3 products and OIP3 of two IF tones through the large-signal cascade, on one 29 MHz period."""
    if not isinstance(parameters, Parameters):
        raise ParameterError(f"two_tone needs Parameters, not {type(parameters).__name__}")
    for name, value in (("tone_dbm", tone_dbm), ("lo_dbm", lo_dbm)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} = {value!r} is not a finite number")
    cycles = parameters.lo_hz / TWO_TONE_GRID_HZ
    if abs(cycles - round(cycles)) > 1e-9 * cycles:
        raise ParameterError(f"an LO of {parameters.lo_hz / 1e9:.6g} GHz makes {cycles:.6g} cycles in one period of "
                             f"the {TWO_TONE_GRID_HZ / 1e6:.0f} MHz grid, not a whole number")
    cycles = round(cycles)

    # time grid of one grid period, the steering repeated once an LO cycle
    points = cycles * LO_CYCLE_POINTS
    time = numpy.arange(points) / (points * TWO_TONE_GRID_HZ)
    steer = numpy.tile(steering(parameters, lo_dbm)[::WAVEFORM_POINTS // LO_CYCLE_POINTS], cycles)

    # IF balun and IF pair
    emf = source_emf(tone_dbm) * sum(numpy.sin(2 * math.pi * hz * time) for hz in TWO_TONE_HZ)
    at_input = parameters.input_per_emf * emf
    core_input = parameters.if_balun_gain / (2 * parameters.input_per_emf) * parameters.if_table.shape(at_input)
    current = degenerated_pair(core_input, parameters.core_side_a, parameters.core_gm_s, parameters.temp_c)

    # Keep both sidebands of the LO's first harmonic at the mix outputs, because the lower one
    # drives the output balun as hard as the upper one and adds to its IM3.
    mixed = numpy.fft.rfft(current * steer)
    band = numpy.abs(numpy.arange(len(mixed)) - cycles) < cycles / 2
    mix = numpy.fft.irfft(numpy.where(band, mixed, 0), points) * parameters.load_rf_ohm

    # output balun and match into 50 ohm
    output = parameters.output_rf * parameters.match_rf * parameters.output_table.shape(mix)

    # tones and products as spectrum.two_tone reads a record
    low, high = parameters.lo_hz + TWO_TONE_HZ[0], parameters.lo_hz + TWO_TONE_HZ[1]
    found = spectrum.uniform_tones(time, output, {"low": low, "high": high, "im3_low": 2 * low - high,
                                                  "im3_high": 2 * high - low})
    return spectrum.intercept(found)


# noise

def output_noise_dbm_hz(parameters, lo_dbm=0.0):
    """Output noise density: the IF-side noise at the core converted by the switching, and the RF-side noise at rest."""
    converted = (2 / math.pi * switching_factor(parameters, lo_dbm) * parameters.core_noise_if
                 * parameters.load_rf_ohm / parameters.load_if_ohm * parameters.output_rf * parameters.match_rf)
    density = math.sqrt(converted ** 2 + parameters.output_noise_rf ** 2)
    return 10 * math.log10(density ** 2 / LOAD_OHM / 1e-3)
