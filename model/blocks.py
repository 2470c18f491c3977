"""Block runs at one corner that give the model its parameters, and the channel run that it is compared with."""

import math
import pathlib
import re
import statistics
import sys

from model import equations, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import channel_post  # noqa: E402

OFFSET_SAMPLES = 24
OFFSET_SEEDS = range(101, 101 + OFFSET_SAMPLES)
BIAS_SAMPLES = 24
BIAS_SEEDS = range(201, 201 + BIAS_SAMPLES)
NETWORK_SAMPLES = 100
NETWORK_SEED = 7
VPINS_TOP = 0.06
# the common-mode slope bends near P = 0.3 V, so it is read at the channel bench's input
CM_SLOPE_VDIFF = 0.04
# kit threshold mismatch of pfet_01v8_lvt, the latch's input pair, in mV um
LATCH_AVT_MV_UM = 10.9
# input-referred noise of the StrongARM, an estimate: ngspice has no noise in transient
LATCH_NOISE_MV = 0.5


def settle(corner, code):
    """D with no input and its slope against the voltage between the sources, which S_sh's drop sets."""
    readings = {}
    for vdiff in (0.0, CM_SLOPE_VDIFF, VPINS_TOP):
        figures, _ = spice.run(corner, "model/decks/settle_dc.sp", f"settle_{vdiff:g}",
                               params={"code": code, "vdiff": vdiff},
                               needs=("offset_balanced_mv", "out_balanced_mv", "cm_slope"))
        readings[vdiff] = figures
    start_error = {vdiff: figures["out_balanced_mv"] - equations.SETTLE_GAIN * figures["offset_balanced_mv"]
                   for vdiff, figures in readings.items() if vdiff != CM_SLOPE_VDIFF}
    return {
        "start_error_mv": start_error[0.0],
        "start_error_slope": (start_error[VPINS_TOP] - start_error[0.0]) / VPINS_TOP,
        "cm_slope": readings[CM_SLOPE_VDIFF]["cm_slope"],
    }


def nominal_offset(corner):
    figures, _ = spice.run(corner, "model/decks/offset_sample.sp", "offset_nominal", needs=("offset_code32_mv",))
    return figures["offset_code32_mv"]


def balancing_code(offset_mv, step_mv):
    """The code whose residual is nearest zero when a higher code raises the residual by one step."""
    return min(max(equations.RESET_CODE - round(offset_mv / step_mv), 0), 2 ** equations.NBITS - 1)


def trim(corner):
    """Step and centring cell from the trim bench, in normal mode with OUT mid-range, so no code clips OUT."""
    figures, _ = spice.run(corner, "benches/trim.sp", "trim",
                           needs=("trim_step_mv", "half_step_mv", "trim_range_mv"))
    if figures["trim_step_mv"] <= 0:
        raise spice.SimulationError("the trim step is not positive")
    return {"step_mv": figures["trim_step_mv"], "half_mv": figures["half_step_mv"],
            "range_mv": figures["trim_range_mv"]}


def offsets(corner, step_mv):
    untrimmed, transitions = [], []
    for seed in OFFSET_SEEDS:
        figures, _ = spice.run(corner, "model/decks/offset_sample.sp", f"offset_seed{seed}", seed=seed,
                               needs=("offset_code32_mv", "offset_code31_mv"))
        untrimmed.append(figures["offset_code32_mv"])
        transitions.append((figures["offset_code32_mv"] - figures["offset_code31_mv"]) / step_mv)
    # the msb transition sets 32 units against 31, so its error has the variance of 63 units
    return {
        "offset_mean_mv": statistics.fmean(untrimmed),
        "offset_sigma_mv": statistics.stdev(untrimmed),
        "unit_sigma": statistics.stdev(transitions) / math.sqrt(63),
        "offset_samples_mv": untrimmed,
    }


def bias_spread(corner):
    """Relative one-sigma spread of the bias current (mean of the tail units) over mismatch samples."""
    currents = []
    for seed in BIAS_SEEDS:
        figures, _ = spice.run(corner, "benches/bias.sp", f"bias_seed{seed}", seed=seed, needs=("tail_ua",))
        currents.append(figures["tail_ua"])
    nominal, _ = spice.run(corner, "benches/bias.sp", "bias_nominal", needs=("tail_ua",))
    if nominal["tail_ua"] <= 0:
        raise spice.SimulationError("the bias current is not positive")
    return {"bias_ua": nominal["tail_ua"], "bias_sigma": statistics.stdev(currents) / nominal["tail_ua"]}


def loop(corner):
    readings = {}
    for vpins in (0.0, VPINS_TOP):
        figures, _ = spice.run(corner, "benches/loop.sp", f"loop_{vpins:g}", params={"vdiff": vpins},
                               needs=("a0_db", "gbw_mhz", "pm_deg", "fc_mhz"))
        readings[vpins] = figures
    low, high = readings[0.0], readings[VPINS_TOP]
    return {
        "a0_low": 10 ** (low["a0_db"] / 20),
        "a0_high": 10 ** (high["a0_db"] / 20),
        "out_high": corner.params["vref"] + equations.GAIN * VPINS_TOP,
        "gbw_hz": 1e6 * low["gbw_mhz"],
        "pm_deg": min(low["pm_deg"], high["pm_deg"]),
        "fc_mhz": low["fc_mhz"],
    }


def read_waveform(path, columns):
    """A wrdata table with its header, read as the channel bench reads its own."""
    try:
        return channel_post.read_table(path, ("time", *columns))
    except channel_post.BenchError as error:
        raise spice.SimulationError(str(error))


def step_response(times, out, start_us, band_fractions=(0.02, 0.002)):
    """Slew over 10 to 50 % of the step and the single-pole time constant between two settling bands."""
    start = start_us * 1e-6
    before = [value for moment, value in zip(times, out) if moment < start]
    tail = [value for moment, value in zip(times, out) if moment > times[-1] - 0.3e-6]
    if not before or not tail:
        raise spice.SimulationError("the step response has no points before the step or at its end")
    initial, final = before[-1], statistics.fmean(tail)
    step = final - initial
    if abs(step) < 1e-3:
        raise spice.SimulationError("the output does not step")
    progress = [(value - initial) / step for value in out]

    def first_beyond(level):
        for index in range(1, len(times)):
            if times[index] > start and progress[index] >= level:
                before_level, after_level = progress[index - 1], progress[index]
                share = (level - before_level) / (after_level - before_level) if after_level != before_level else 0
                return times[index - 1] + share * (times[index] - times[index - 1])
        raise spice.SimulationError(f"the output never reaches {100 * level:g} % of its step")

    def last_outside(fraction):
        outside = [moment for moment, share in zip(times, progress) if moment > start and abs(share - 1) > fraction]
        if not outside:
            raise spice.SimulationError("the output is never outside the settling band")
        return outside[-1]

    low, high = first_beyond(0.1), first_beyond(0.5)
    slew = 0.4 * abs(step) / (high - low) * 1e-6
    wide, narrow = band_fractions
    tau = (last_outside(narrow) - last_outside(wide)) / math.log(wide / narrow) * 1e6
    if tau <= 0:
        raise spice.SimulationError("the settling bands are crossed in the wrong order")
    return {"slew_v_per_us": slew, "tau_us": tau, "step_v": step}


def handover(corner, code):
    _, folder = spice.run(corner, "model/decks/handover.sp", "handover", params={"vdiff": 0.04, "code": code},
                          needs=("handover_written",))
    table = read_waveform(folder / "handover.txt", ("v(out)",))
    return step_response(table["time"], table["v(out)"], 1.0)


def noise(corner, temp_c=None):
    figures, _ = spice.run(corner, "model/decks/opamp_noise.sp",
                           "opamp_noise" if temp_c is None else f"opamp_noise_{temp_c:g}c",
                           needs=("opamp_noise_nv",), temp=temp_c)
    return figures["opamp_noise_nv"]


def network_deck(samples):
    lines = ["capo-null model block: network offset and gain over mismatch samples, OUT driven", "",
             ".param vdd=1.8 vcm=0.4 vref=0.2 vdiff=0",
             ".include spice/network.spice", "",
             "vinp inp 0 {vcm+vdiff/2}", "vinn inn 0 {vcm-vdiff/2}", "vref ref 0 {vref}",
             "vout out 0 {vref+16*vdiff}", ""]
    lines += [f"xnet{index} 0 inp inn qp{index} qn{index} p{index} fb{index} ref out network" for index in range(samples)]
    lines += ["", ".control", "set num_threads=1"]
    for vdiff in (0, VPINS_TOP):
        lines += [f"alterparam vdiff={vdiff}", "reset", "op"]
        lines += [f'let e{index} = 1e3 * (v(p{index}) - v(fb{index}))' for index in range(samples)]
        lines += [f'echo "error{index}_{round(1e3 * vdiff)} = $&e{index}"' for index in range(samples)]
    # every sample's inp to ref through R1 and R2 of one half, 34 unit resistances, in parallel on vinp
    lines += [f"let unit = {samples} * (v(inp) - v(ref)) / abs(i(vinp)) / 34", 'echo "unit_ohm = $&unit"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def network(corner):
    path = corner.folder / "network_mc.sp"
    path.write_text(network_deck(NETWORK_SAMPLES))
    needs = [f"error{index}_{tag}" for index in range(NETWORK_SAMPLES) for tag in (0, 60)] + ["unit_ohm"]
    figures, _ = spice.run(corner, path, "network_mc", seed=NETWORK_SEED, needs=needs)
    # FB follows OUT at R1/(R1 + R2), so OUT must move 17 times P - FB to balance the op-amp's inputs
    feedback = equations.GAIN + 1
    offsets = [feedback * figures[f"error{index}_0"] / equations.GAIN for index in range(NETWORK_SAMPLES)]
    gains = [1 + feedback * (figures[f"error{index}_60"] - figures[f"error{index}_0"]) * 1e-3
             / (equations.GAIN * VPINS_TOP) for index in range(NETWORK_SAMPLES)]
    return {
        "network_offset_sigma_mv": statistics.stdev(offsets),
        "network_gain_sigma": statistics.stdev(gains),
        "unit_ohm": figures["unit_ohm"],
    }


def latch_offset_sigma_mv(netlist=spice.ROOT / "spice/latch.spice"):
    """Pelgrom estimate for the StrongARM pair: sqrt(2) Avt / sqrt(W L)."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"(?im)^xina\s.*?\bw=([\d.]+)\s+l=([\d.]+)", text)
    if not match:
        raise spice.SimulationError(f"{netlist} has no input device xina with w and l")
    width, length = map(float, match.groups())
    return math.sqrt(2) * LATCH_AVT_MV_UM / math.sqrt(width * length)


def channel(corner, vdiff=0.04):
    _, folder = spice.run(corner, "benches/channel.sp", "channel", params={"vdiff": vdiff}, minutes=30)
    try:
        return channel_post.figures(channel_post.read_table(folder / "channel.txt"), corner.vdd)
    except channel_post.BenchError as error:
        raise spice.SimulationError(f"channel: {error}")


def corner_figures(corner):
    """Every block run at this corner, gathered into the model's parameters."""
    trimmed = trim(corner)
    nominal = nominal_offset(corner)
    balanced = balancing_code(nominal, trimmed["step_mv"])
    settled = settle(corner, balanced)
    sampled = offsets(corner, trimmed["step_mv"])
    looped = loop(corner)
    stepped = handover(corner, balanced)
    networked = network(corner)
    biased = bias_spread(corner)
    parameters = equations.Corner(
        name=corner.name, temp_c=corner.temp, vdd=corner.vdd, vref=corner.params["vref"],
        offset_mean_mv=sampled["offset_mean_mv"], offset_sigma_mv=sampled["offset_sigma_mv"],
        step_mv=trimmed["step_mv"], half_mv=trimmed["half_mv"], unit_sigma=sampled["unit_sigma"],
        start_error_mv=settled["start_error_mv"], cm_slope=settled["cm_slope"],
        a0_low=looped["a0_low"], a0_high=looped["a0_high"], out_high=looped["out_high"], gbw_hz=looped["gbw_hz"],
        slew_v_per_us=stepped["slew_v_per_us"], tau_us=stepped["tau_us"],
        opamp_noise_nv=noise(corner), unit_ohm=networked["unit_ohm"],
        network_offset_sigma_mv=networked["network_offset_sigma_mv"],
        network_gain_sigma=networked["network_gain_sigma"],
        latch_offset_sigma_mv=latch_offset_sigma_mv(), latch_noise_mv=LATCH_NOISE_MV,
        bias_sigma=biased["bias_sigma"], start_error_slope=settled["start_error_slope"])
    extra = {"pm_deg": looped["pm_deg"], "fc_mhz": looped["fc_mhz"], "nominal_offset_mv": nominal,
             "range_mv": trimmed["range_mv"], "bias_ua": biased["bias_ua"]}
    return parameters, extra
