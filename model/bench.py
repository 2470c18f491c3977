"""The model bench: block runs at the corner, the model's figures, and the transistor channel's wake-up beside them."""

import dataclasses
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy  # noqa: E402

from model import blocks, equations, spice  # noqa: E402

DRAWS = 1000
SEED = 2026
OFFSET_LIMIT_MV = 0.6
GAIN_LIMIT_PCT = 1.0
INPUTS = numpy.linspace(0, 0.06, 13)
CHANNEL_DECK = spice.ROOT / "benches/channel.sp"
NOISE_TEMP_C = 110


def deck_timing(path=CHANNEL_DECK):
    """The channel deck's clock and its enables: EN's phase after a rising CLK edge at the second enable (a search)
    and at the third (a refresh), and vdiff."""
    text = pathlib.Path(path).read_text()
    clock = re.search(r"(?im)^vclk\s.*pulse\(\s*0\s+\S+\s+([\d.]+)u\s+([\d.]+)n\s+[\d.]+n\s+[\d.]+n\s+([\d.]+)n\s*\)",
                      text)
    enable = re.search(r"(?im)^ven\s.*pwl\(([^)]*)\)", re.sub(r"\n\+", " ", text))
    vdiff = re.search(r"(?im)^\.param\s.*\bvdiff=([\d.]+)", text)
    if not (clock and enable and vdiff):
        raise spice.SimulationError(f"{path}: cannot read the clock, the enable or vdiff")
    delay_us, edge_ns, period_ns = map(float, clock.groups())
    points = enable.group(1).split()
    times = [float(point.rstrip("u")) for point in points[0::2]]
    levels = points[1::2]
    rises = [0.5 * (times[index - 1] + times[index]) for index in range(1, len(times))
             if levels[index - 1] == "0" and levels[index] != "0"]
    if len(rises) != 3:
        raise spice.SimulationError(f"{path}: EN must rise three times")
    period_us = 1e-3 * period_ns
    if abs(period_us - equations.CLOCK_PERIOD_US) > 1e-9:
        raise spice.SimulationError(f"{path}: the clock period is {period_us} us, not {equations.CLOCK_PERIOD_US}")
    edge_us = delay_us + 0.5e-3 * edge_ns
    second, third = ((rise - edge_us) % period_us for rise in rises[1:])
    return second, third, float(vdiff.group(1))


def pins_voltage(vdiff, corner):
    """The 1 kOhm sources drop Rs/R1 of what reaches the pins, because FB follows P."""
    r1 = equations.R1_UNITS * corner.unit_ohm
    return vdiff * r1 / (r1 + equations.SOURCE_OHM)


def at_sources(parameters, vdiff):
    """The corner with D at vdiff between the sources, from its value at zero and its slope."""
    return dataclasses.replace(parameters, start_error_mv=parameters.start_error_mv
                               + parameters.start_error_slope * vdiff)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    draws = int(float(os.environ.get("SIGNOFF_DRAWS", DRAWS)))
    try:
        corner = spice.Corner.from_environment()
        en_phase, refresh_phase, vdiff = deck_timing()
        parameters, extra = blocks.corner_figures(corner)
        noise_hot = blocks.noise(corner, NOISE_TEMP_C)
        transistor = blocks.channel(corner, vdiff)
    except spice.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    vpins = pins_voltage(vdiff, parameters)
    at_input = at_sources(parameters, vdiff)
    wakeup = equations.wakeup_us(at_input, vpins, en_phase)
    drawn = equations.draw_calibrations(at_input, draws, SEED, vpins)
    slowest = equations.wakeup_us(at_input, vpins, en_phase, bias=float(numpy.min(drawn["bias"])))
    ends = {round(1e3 * ends_vdiff): equations.draw_calibrations(at_sources(parameters, ends_vdiff), draws, SEED,
                                                                 pins_voltage(ends_vdiff, parameters))
            for ends_vdiff in (0.0, blocks.VPINS_TOP)}
    refresh_wakeup = equations.wakeup_us(at_input, vpins, refresh_phase, decisions=equations.REFRESH_DECISIONS)
    gain_errors = equations.draw_gain_errors(parameters, draws, SEED, INPUTS)
    worst_gain = numpy.max(numpy.abs(gain_errors), axis=1)
    hot = equations.Corner(**{**parameters.__dict__, "opamp_noise_nv": noise_hot})
    report({
        "wakeup_us": wakeup,
        "channel_wakeup_us": transistor["wakeup_us"],
        "wakeup_error_pct": 100 * (wakeup - transistor["wakeup_us"]) / transistor["wakeup_us"],
        "done_us": equations.enable_to_done_us(en_phase),
        "channel_done_us": transistor["second_done_us"],
        "cal_yield_pct": equations.yield_pct(drawn["opamp_mv"], OFFSET_LIMIT_MV),
        "refresh_wakeup_us": refresh_wakeup,
        "channel_refresh_wakeup_us": transistor["refresh_wakeup_us"],
        "refresh_wakeup_error_pct": 100 * (refresh_wakeup - transistor["refresh_wakeup_us"])
        / transistor["refresh_wakeup_us"],
        "refresh_yield_pct": equations.yield_pct(drawn["refreshed_mv"], OFFSET_LIMIT_MV),
        "refresh_offset_sigma_mv": float(numpy.std(drawn["refreshed_mv"], ddof=1)),
        "refresh_offset_worst_mv": float(drawn["refreshed_mv"][numpy.argmax(numpy.abs(drawn["refreshed_mv"]))]),
        "draws": draws,
        "untrimmed_mean_mv": parameters.offset_mean_mv,
        "untrimmed_sigma_mv": parameters.offset_sigma_mv,
        "trimmed_mean_mv": float(numpy.mean(drawn["opamp_mv"])),
        "trimmed_mean_0mv_mv": float(numpy.mean(ends[0]["opamp_mv"])),
        "trimmed_mean_60mv_mv": float(numpy.mean(ends[60]["opamp_mv"])),
        "bias_sigma_pct": 100 * parameters.bias_sigma,
        "bias_ua": extra["bias_ua"],
        "bias_lowest_pct": 100 * float(numpy.min(drawn["bias"])),
        "wakeup_lowest_bias_us": slowest,
        "trimmed_sigma_mv": float(numpy.std(drawn["opamp_mv"], ddof=1)),
        "trimmed_worst_mv": float(drawn["opamp_mv"][numpy.argmax(numpy.abs(drawn["opamp_mv"]))]),
        "channel_offset_sigma_mv": float(numpy.std(drawn["channel_mv"], ddof=1)),
        "channel_offset_worst_mv": float(drawn["channel_mv"][numpy.argmax(numpy.abs(drawn["channel_mv"]))]),
        "channel_transistor_offset_mv": transistor["offset_mv"],
        "step_mv": parameters.step_mv,
        "half_mv": parameters.half_mv,
        "unit_sigma_pct": 100 * parameters.unit_sigma,
        "start_error_mv": at_input.start_error_mv,
        "start_error_slope": parameters.start_error_slope,
        "cm_slope": parameters.cm_slope,
        "trim_range_mv": extra["range_mv"],
        "a0_low_db": 20 * numpy.log10(parameters.a0_low),
        "a0_high_db": 20 * numpy.log10(parameters.a0_high),
        "gbw_mhz": 1e-6 * parameters.gbw_hz,
        "amplify_gain": equations.amplify_gain(parameters),
        "slew_v_per_us": parameters.slew_v_per_us,
        "tau_ns": 1e3 * parameters.tau_us,
        "pm_deg": extra["pm_deg"],
        "gain_low": equations.closed_loop_gain(parameters, 0.0),
        "gain_high": equations.closed_loop_gain(parameters, blocks.VPINS_TOP),
        "gain_error_worst_pct": float(gain_errors.flat[numpy.argmax(numpy.abs(gain_errors))]),
        "gain_yield_pct": equations.yield_pct(worst_gain, GAIN_LIMIT_PCT),
        "network_offset_sigma_mv": parameters.network_offset_sigma_mv,
        "network_gain_sigma_pct": 100 * parameters.network_gain_sigma,
        "unit_ohm": parameters.unit_ohm,
        "opamp_noise_nv": parameters.opamp_noise_nv,
        "noise_nv": equations.input_noise_nv(parameters),
        "noise_110c_nv": equations.input_noise_nv(hot, NOISE_TEMP_C),
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
