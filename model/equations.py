"""Error, noise and timing model of the capo-null channel, with its parameters from block runs at one corner."""

import dataclasses
import math

import numpy

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# logic sequence, as the calibration logic counts it
CLOCK_PERIOD_US = 0.2
SYNC_STAGES = 2
GATE_CYCLES = 1
WAIT_CYCLES = 4
NBITS = 6
CYCLES_PER_BIT = 3
RESET_CODE = 32
REFRESH_DECISIONS = 2
REFRESH_DRIFT_STEPS = 2

# network, in unit resistances
# R1 holds eight units in series-parallel on each side, and its value is that of two
R1_UNITS = 2
R2_UNITS = 32
GAIN = R2_UNITS / R1_UNITS
# in the settle phase P and FB hang from the shorted taps, so OUT moves 1 + R2/R1i times the residual
SETTLE_GAIN = 1 + R2_UNITS

SETTLE_BAND = 0.002
SOURCE_OHM = 1e3

# gm1 follows the bias current as I^0.6: the lvt pair near gm/ID 10 sits at an inversion coefficient near 5,
# where d ln gm / d ln I = 1 - 2 IC / (s (1 + s)) with s = sqrt(1 + 4 IC)
GM_EXPONENT = 0.6


@dataclasses.dataclass
class Corner:
    """Figures of the blocks at one corner, each from a block run at that corner unless noted."""

    name: str
    temp_c: float
    vdd: float
    vref: float
    offset_mean_mv: float          # untrimmed, at the reset code, over the mismatch samples
    offset_sigma_mv: float
    step_mv: float                 # one trim code, op-amp input-referred
    half_mv: float                 # what the cell that DONE turns on adds
    unit_sigma: float              # relative mismatch of one dac unit current, from the msb transition
    start_error_mv: float          # OUT - REF - 33 m in the settle phase (D), from the switch and the network
    cm_slope: float                # dm/dP, the offset's change with the op-amp's input common mode
    a0_low: float                  # open-loop gain with OUT at REF, V/V
    a0_high: float                 # with OUT at the top of its range
    out_high: float                # OUT where a0_high was read, V
    gbw_hz: float
    slew_v_per_us: float           # hand-over step at DONE
    tau_us: float                  # linear settling of the hand-over step
    opamp_noise_nv: float          # op-amp alone, input-referred at 10 kHz
    unit_ohm: float                # one network unit
    network_offset_sigma_mv: float  # pins-referred, from the network's mismatch samples
    network_gain_sigma: float       # relative, of R2/R1
    latch_offset_sigma_mv: float   # estimate from the kit's mismatch coefficient and the latch pair's area
    latch_noise_mv: float          # estimate
    bias_sigma: float              # relative one-sigma of the bias current over mismatch samples
    start_error_slope: float       # dD/dVd, mV of D for each volt between the sources


# wake-up

def enable_to_done_us(en_phase_us, period_us=CLOCK_PERIOD_US, decisions=NBITS):
    """EN rising en_phase_us after a rising CLK edge, to DONE rising after a search (or a refresh of two decisions)."""
    if not 0 <= en_phase_us < period_us:
        raise ValueError("EN's phase must lie within one clock period")
    first_sample = period_us - en_phase_us
    cycles = (SYNC_STAGES - 1) + GATE_CYCLES + WAIT_CYCLES + CYCLES_PER_BIT * decisions
    return first_sample + cycles * period_us


def settling_us(step_v, final_v, slew_v_per_us, tau_us, band=SETTLE_BAND):
    """Slew, then single-pole settling, until OUT stays within band of its final value."""
    error = band * abs(final_v)
    step = abs(step_v)
    if step <= error:
        return 0.0
    knee = slew_v_per_us * tau_us
    if step <= knee:
        return tau_us * math.log(step / error)
    if knee <= error:
        return (step - error) / slew_v_per_us
    return (step - knee) / slew_v_per_us + tau_us * math.log(knee / error)


def wakeup_us(corner, vpins, en_phase_us, settle_out_v=None, bias=1.0, decisions=NBITS):
    """Enable to OUT within 0.2 % of REF + 16 vpins, with the bias current at bias times its nominal.

    The slew follows the tail current, and the settling time constant follows 1/gm1.
    """
    final = corner.vref + GAIN * vpins
    start = corner.vref + corner.start_error_mv * 1e-3 if settle_out_v is None else settle_out_v
    slew = corner.slew_v_per_us * bias
    tau = corner.tau_us / bias ** GM_EXPONENT
    return enable_to_done_us(en_phase_us, decisions=decisions) + settling_us(final - start, final, slew, tau)


# search

def dac_weights(units_error):
    """Relative weight of each bit and of the centring cell from one draw of the unit currents.

    units_error[k] is the summed relative error of the 2^k units of bit k; index NBITS is the centring cell.
    """
    return numpy.array([2 ** k for k in range(NBITS)], dtype=float) + units_error[..., :NBITS]


def residual_mv(code, offset_mv, corner, weights, step_mv=None):
    """Op-amp residual m = V(M) - V(P) in the settle phase with a trial code, higher code higher m.

    Bit k steers its units to Y when set and to X when clear, so the trim is sum (2 b_k - 1) w_k half-steps,
    centred on code 31.5; offset_mv is the residual at the reset code.
    """
    bits = (code[..., None] >> numpy.arange(NBITS)) & 1
    trim = ((2 * bits - 1) * weights).sum(axis=-1)
    reset_bits = (RESET_CODE >> numpy.arange(NBITS)) & 1
    reset_trim = ((2 * reset_bits - 1) * weights).sum(axis=-1)
    step = corner.step_mv if step_mv is None else step_mv
    return offset_mv + 0.5 * step * (trim - reset_trim)


def amplify_gain(corner, amplify_us=CLOCK_PERIOD_US):
    """K = 2 pi GBW t, the open-loop gain of the amplify phase on an integrator."""
    return 2 * math.pi * corner.gbw_hz * amplify_us * 1e-6


class Comparator:
    """The decisions of one draw set: the residual at a trial code, and whether the latch reads it high.

    Each decision reads (33 + K) m + D + the latch offset and noise against zero, so a residual is misread
    only when it is smaller than (D + Vlatch) / (33 + K). With the bias current at bias times its nominal,
    K follows gm1 and the step, 2 Iu / gm1, follows Iu / gm1.
    """

    def __init__(self, offset_mv, corner, rng, units_error=None, latch_offset_mv=None, latch_noise=True, bias=1.0):
        self.offset_mv = numpy.asarray(offset_mv, dtype=float)
        self.count = self.offset_mv.shape
        self.units_error = numpy.zeros(self.count + (NBITS + 1,)) if units_error is None else units_error
        self.latch_offset_mv = numpy.zeros(self.count) if latch_offset_mv is None else latch_offset_mv
        self.corner, self.rng, self.latch_noise = corner, rng, latch_noise
        self.weights = dac_weights(self.units_error)
        bias = numpy.asarray(bias, dtype=float)
        self.gain = SETTLE_GAIN + amplify_gain(corner) * bias ** GM_EXPONENT
        self.step = corner.step_mv * bias ** (1 - GM_EXPONENT)
        self.centring = corner.half_mv * bias ** (1 - GM_EXPONENT) * (1 + self.units_error[..., NBITS])

    def residual(self, code):
        return residual_mv(code, self.offset_mv, self.corner, self.weights, self.step)

    def high(self, code):
        noise = self.corner.latch_noise_mv * self.rng.standard_normal(self.count) if self.latch_noise else 0.0
        return self.gain * self.residual(code) + self.corner.start_error_mv + self.latch_offset_mv + noise > 0

    def trimmed(self, code):
        return self.residual(code) + self.centring


def search(offset_mv, corner, rng, units_error=None, latch_offset_mv=None, latch_noise=True, bias=1.0):
    """Successive approximation over draws of offset_mv; returns the final code and the trimmed residual."""
    comparator = Comparator(offset_mv, corner, rng, units_error, latch_offset_mv, latch_noise, bias)
    code = numpy.zeros(comparator.count, dtype=int)
    for bit in reversed(range(NBITS)):
        trial = code | (1 << bit)
        code = numpy.where(comparator.high(trial), code, trial)
    return code, comparator.trimmed(code)


def refresh(code, offset_mv, corner, rng, units_error=None, latch_offset_mv=None, latch_noise=True, bias=1.0):
    """Two decisions from a held code after the offset has moved to offset_mv; returns the code and the residual.

    The first reads the held code and steps it down when the comparator is high and up otherwise, the second
    reads the new code and lowers it by one when high, as the search's last bit does. The code saturates.
    """
    comparator = Comparator(offset_mv, corner, rng, units_error, latch_offset_mv, latch_noise, bias)
    top = 2 ** NBITS - 1
    code = numpy.asarray(code, dtype=int)
    code = numpy.clip(numpy.where(comparator.high(code), code - 1, code + 1), 0, top)
    code = numpy.clip(numpy.where(comparator.high(code), code - 1, code), 0, top)
    return code, comparator.trimmed(code)


def p_share(corner):
    """How far P moves for a volt between the pins: P = (16 INP + REF)/17, and the pins' common mode follows P
    through the 1 kOhm sources, so P moves (8/17) (R1 + Rs)/(R1 + Rs/17) of it.
    """
    r1 = R1_UNITS * corner.unit_ohm
    return GAIN / (GAIN + 1) / 2 * (r1 + SOURCE_OHM) / (r1 + SOURCE_OHM / (GAIN + 1))


def normal_mode_offset_mv(trimmed_mv, corner, vpins):
    """The op-amp offset read in normal mode, against the settle phase at OUT = REF with the inputs shorted.

    The finite gain adds -(OUT - REF)/A0, and P sits higher with the input, which adds the common-mode slope times that.
    """
    finite_gain = GAIN * vpins / open_loop_gain(corner, corner.vref + GAIN * vpins)
    common_mode = corner.cm_slope * p_share(corner) * vpins
    return trimmed_mv + 1e3 * (common_mode - finite_gain)


def open_loop_gain(corner, out_v):
    """A0 between the two read points, linear in dB."""
    share = (out_v - corner.vref) / (corner.out_high - corner.vref)
    share = min(max(share, 0.0), 1.0)
    low_db, high_db = 20 * math.log10(corner.a0_low), 20 * math.log10(corner.a0_high)
    return 10 ** ((low_db + share * (high_db - low_db)) / 20)


def draw_calibrations(corner, draws, seed, vpins):
    """Draws of the untrimmed offset, the dac units, the latch and the bias current; returns untrimmed, trimmed
    and channel offsets and each draw's bias current relative to its nominal."""
    rng = numpy.random.default_rng(seed)
    untrimmed = corner.offset_mean_mv + corner.offset_sigma_mv * rng.standard_normal(draws)
    unit_counts = numpy.array([2 ** k for k in range(NBITS)] + [round(corner.half_mv / corner.step_mv * 2)])
    units_error = corner.unit_sigma * numpy.sqrt(unit_counts) * rng.standard_normal((draws, NBITS + 1))
    units_error[:, NBITS] /= unit_counts[NBITS]
    latch = corner.latch_offset_sigma_mv * rng.standard_normal(draws)
    bias = 1 + corner.bias_sigma * numpy.random.default_rng([seed, 1]).standard_normal(draws)
    code, trimmed = search(untrimmed, corner, rng, units_error, latch, bias=bias)
    opamp = normal_mode_offset_mv(trimmed, corner, vpins)
    network = corner.network_offset_sigma_mv * rng.standard_normal(draws)
    channel = opamp * (GAIN + 1) / GAIN + network

    # the offset drifts by -2 to +2 steps in sleep, and a refresh follows from the held code
    drift = REFRESH_DRIFT_STEPS * (2 * numpy.random.default_rng([seed, 2]).random(draws) - 1)
    _, refreshed = refresh(code, untrimmed + drift * corner.step_mv, corner, rng, units_error, latch, bias=bias)
    return {"untrimmed_mv": untrimmed, "code": code, "opamp_mv": opamp, "channel_mv": channel, "bias": bias,
            "drift_steps": drift, "refreshed_mv": normal_mode_offset_mv(refreshed, corner, vpins)}


def yield_pct(values, limit):
    return 100.0 * numpy.mean(numpy.abs(values) <= limit)


# gain

def closed_loop_gain(corner, vpins, ratio_error=0.0):
    """Incremental gain at the pins: (G + 17 c s) / (1 + 17 / A0(OUT)), with G = 16 (1 + ratio error).

    OUT - REF = G vpins + 17 m, and m moves by -dOUT/A0 and by c dP, where P rises s = p_share of vpins.
    """
    ideal = GAIN * (1 + ratio_error)
    a0 = open_loop_gain(corner, corner.vref + GAIN * vpins)
    return (ideal + (GAIN + 1) * corner.cm_slope * p_share(corner)) / (1 + (ideal + 1) / a0)


def gain_error_pct(corner, vpins, ratio_error=0.0):
    return 100 * (closed_loop_gain(corner, vpins, ratio_error) / GAIN - 1)


def draw_gain_errors(corner, draws, seed, inputs):
    """Gain error in % for each draw of the network ratio (rows) at each input at the pins (columns)."""
    rng = numpy.random.default_rng(seed)
    ratio = corner.network_gain_sigma * rng.standard_normal(draws)
    return numpy.stack([gain_error_pct(corner, vpins, ratio) for vpins in inputs], axis=1)


# noise

def input_noise_nv(corner, temp_c=None):
    """Pins-referred noise: the op-amp at a noise gain of 17/16, R1 in series and R2 referred by R1/R2, both halves."""
    kelvin = (corner.temp_c if temp_c is None else temp_c) + KELVIN
    r1 = R1_UNITS * corner.unit_ohm
    network = 2 * 4 * BOLTZMANN * kelvin * r1 * (1 + R1_UNITS / R2_UNITS)
    opamp = (corner.opamp_noise_nv * 1e-9 * (GAIN + 1) / GAIN) ** 2
    return 1e9 * math.sqrt(network + opamp)
