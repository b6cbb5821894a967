# ----------------------------------------------------------------------------
#  blocks.py   block runs that set the model's parameters
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np

from .channel import BITS, ModelError, Parameters

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise_charge  # noqa: E402

PERIOD         = 31.25e-9
CYCLE          = 20 * PERIOD
WINDOW         = 6 * PERIOD
EDGE           = 0.3e-9

FRONT_CHARGES  = [0.16e-12, 0.32e-12, 0.8e-12, 1.6e-12, 4e-12, 8e-12, 12e-12, 16e-12]
SUM_CHARGES    = [0.0, 0.25e-12, 0.5e-12, 0.75e-12, 1.0e-12]
MIRROR_TEST    = 0.3e-3
CHANNEL_CHARGE = 8e-12
CHANNEL_VREF   = 0.712

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such vector|failed!|unable to open|undefined parameter|unknown subckt", re.I | re.M)


# ============================================================================
#  Running ngspice
# ============================================================================

class Setting:
    """Where a run works and what it includes, from signoff's environment."""

    def __init__(self, environment=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set: run the model through signoff")
        self.folder = environment["SIGNOFF_DIR"]
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        for path in (self.folder, self.header, self.netlist):
            if not os.path.exists(path):
                raise ModelError(f"{path} does not exist")
        self.corner = environment.get("SIGNOFF_CORNER", "")
        try:
            self.vdd = float(environment.get("SIGNOFF_VDD", ""))
            self.temperature = float(environment.get("SIGNOFF_TEMP", ""))
        except ValueError:
            raise ModelError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None

    def top(self, title):
        return [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']


def read_figures(text, names):
    """Values of 'name = number' lines. A missing, repeated-but-different or unreadable one fails."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise ModelError(f"no figure {name} in the run")
        try:
            value = float(found[-1])
        except ValueError:
            raise ModelError(f"figure {name} is not a number: {found[-1]}") from None
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is {value}")
        figures[name] = value
    return figures


def simulate(setting, name, lines, names):
    """Write the deck into the run folder, run it, and return its named figures."""
    deck = os.path.join(setting.folder, f"{name}.sp")
    log = os.path.join(setting.folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck], cwd=setting.folder, stdout=output,
                              stderr=subprocess.STDOUT, check=False)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0:
        raise ModelError(f"ngspice exit code {done.returncode} in {name}; see {log}")
    if failure := FAILURE.search(text):
        raise ModelError(f"{name}: {failure.group(0).strip()}; see {log}")
    try:
        return read_figures(text, names)
    except ModelError as error:
        raise ModelError(f"{name}: {error}; see {log}") from None


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points) + ")"


def logic_wave(changes, initial):
    """PWL of a logic level with 0.3 ns edges, from (time, new level) pairs."""
    points, level = [(0, f"{{{initial}*vdd}}")], initial
    for time, new in changes:
        points += [(time, f"{{{level}*vdd}}"), (time + EDGE, f"{{{new}*vdd}}")]
        level = new
    return pwl(points)


def pulse(start, charge):
    """5 ns trapezoid with 1 ns edges."""
    height = charge / 5e-9
    return [(start, 0), (start + 1e-9, height), (start + 5e-9, height), (start + 6e-9, 0)]


# ============================================================================
#  Front end: charge gain, code ratios, idle and cancel
# ============================================================================
# The conveyor and gain mirror feed a virtual ground at the summing level, as
# in the channel with the integrator's loop closed. Windows open 10 ns before
# each pulse and last as long as the integrator's, release to sample.

FRONT_START   = 0.5e-6
FRONT_SPACING = 0.3e-6


def front_end(setting):
    lines = setting.top("model front end: charge gain, code ratios, idle and cancel")
    lines += [
        ".option klu",
        "vdd        VDD 0 {vdd}",
        "ven        en_in 0 {vdd}",
        "xben       en_in 0 0 VDD VDD en sky130_fd_sc_hd__buf_2",
    ]
    for bit in range(4):
        lines += [f"vg{bit}        g{bit}_in 0 0",
                  f"xbg{bit}       g{bit}_in 0 0 VDD VDD g{bit} sky130_fd_sc_hd__buf_2"]

    points = [(0, 0)]
    for index, charge in enumerate(FRONT_CHARGES):
        points += pulse(FRONT_START + index * FRONT_SPACING + 10e-9, charge)
    stop = FRONT_START + len(FRONT_CHARGES) * FRONT_SPACING

    lines += [
        "xreference VDD 0 en ib_fe ib_mir ib_ota ib_int pips_reference",
        "cdet       anode 0 30p",
        f"ianode     anode 0 {pwl(points)}",
        "idc        anode 0 dc 0",
        "xconveyor  VDD 0 anode x cancel en ib_fe pips_conveyor",
        "xmirror    VDD 0 x mirror_out vsum g3 g2 g1 g0 en ib_mir pips_gain_mirror",
        "vmirror    mirror_out sum 0",
        "vcancel    cancel sum 0",
        "vlevel     vsum 0 {5*vdd/9}",
        "vsum       sum 0 {5*vdd/9}",
        ".control",
        "save i(vmirror) i(vcancel)",
        f"tran 0.1n {stop * 1e9:.1f}n 0 0.2n",
        "let isum = i(vmirror) + i(vcancel)",
        f"meas tran q_idle integ isum from={(FRONT_START - FRONT_SPACING) * 1e9:.1f}n to={(FRONT_START - FRONT_SPACING + WINDOW) * 1e9:.3f}n",
        f"meas tran i_mirror avg i(vmirror) from={(FRONT_START - FRONT_SPACING) * 1e9:.1f}n to={(FRONT_START - FRONT_SPACING + WINDOW) * 1e9:.3f}n",
        f"meas tran i_cancel avg i(vcancel) from={(FRONT_START - FRONT_SPACING) * 1e9:.1f}n to={(FRONT_START - FRONT_SPACING + WINDOW) * 1e9:.3f}n",
    ]
    for index, charge in enumerate(FRONT_CHARGES):
        start = FRONT_START + index * FRONT_SPACING
        lines += [f"meas tran q{index} integ isum from={start * 1e9:.1f}n to={(start + WINDOW) * 1e9:.3f}n",
                  f"let gain{index} = (q{index} - q_idle) / {charge:.6e} * 16",
                  f'echo "gain{index} = $&gain{index}"']
    lines += ['echo "mirror_idle = $&i_mirror"', 'echo "cancel = $&i_cancel"']

    # static output current of each code bit, idle and at the test current
    for name, bit in (("r0", None), ("r1", 0), ("r2", 1), ("r4", 2), ("r8", 3)):
        if bit is not None:
            lines.append(f"alter vg{bit} dc = {setting.vdd}")
        for level, current in (("idle", 0), ("test", MIRROR_TEST)):
            lines += [f"alter idc dc = {current}", "op", "let value = i(vmirror)", f'echo "{name}_{level} = $&value"']
        if bit is not None:
            lines.append(f"alter vg{bit} dc = 0")
    lines.append(".endc")
    return lines


def read_front_end(setting):
    lines = front_end(setting)
    steps = [f"r{units}_{level}" for units in (0, 1, 2, 4, 8) for level in ("idle", "test")]
    names = [f"gain{index}" for index in range(len(FRONT_CHARGES))] + ["mirror_idle", "cancel"] + steps
    figures = simulate(setting, "model_front_end", lines, names)
    gains = np.array([figures[f"gain{index}"] for index in range(len(FRONT_CHARGES))])
    if np.any(gains < 0.3) or np.any(gains > 1.5):
        raise ModelError(f"front-end gains out of range: {gains}")
    signal = {units: figures[f"r{units}_test"] - figures[f"r{units}_idle"] for units in (0, 1, 2, 4, 8)}
    if signal[0] <= 0:
        raise ModelError("the mirror gives no output current at code 0")
    bits = np.array([signal[units] / signal[0] for units in (1, 2, 4, 8)])
    ratio = np.array([1 + sum(bits[index] - 1 for index in range(4) if code >> index & 1) for code in range(16)])
    return {"charges": np.array(FRONT_CHARGES), "front_gain": gains, "mirror_ratio": ratio,
            "mirror_idle": figures["mirror_idle"], "cancel": figures["cancel"]}


# ============================================================================
#  Integrator, sampling and DAC weights
# ============================================================================
# The integrator drives the converter as in the channel. Bench pulses stand in
# for the front end at the summing node, and the control levels follow the
# logic's cycle (release at 0, track at 4, sample at 6, reset at 7, hold and
# track at 17).
#
# A last, longer cycle of 0.5 pC leaves the top plate 0.35 V below vhold, the
# middle of its range in a conversion, and steps each bit up for one cycle
# and down for the next, with the comparator idle. Each weight is top - vhold
# with the bit up less the mean of the same before and after, because the
# floating plate drifts by leakage (4 uV a cycle at ff_hot), which read as
# +2.5 % on bit 1 when every bit was taken against one early baseline.
# Strobing the comparator during the steps was tried and left out: its
# decisions moved the baseline by up to 0.1 mV from cycle to cycle.

BACK_START  = 0.3e-6
BIT_CHARGE  = 0.5e-12
BIT_CYCLE   = 33 * PERIOD


def back_end(setting):
    lines = setting.top("model integrator and DAC: sampled level against charge, bit weights")
    lines += [
        f'.include "{ROOT}/design/pips_integrator.spice"',
        f'.include "{ROOT}/design/pips_adc.spice"',
        ".option klu",
        "vdd         VDD 0 {vdd}",
        "ven         en_in 0 {vdd}",
        "xben        en_in 0 0 VDD VDD en sky130_fd_sc_hd__buf_2",
        f"vref        vref_source 0 {CHANNEL_VREF}",
        "rref        vref_source vref_board 10",
        "cref        vref_board 0 1n",
        "rref_bond   vref_board vref 2",
        "xreference  VDD 0 en ib_fe ib_mir ib_ota ib_int pips_reference",
        "xintegrator VDD 0 sum out vhold vsum rst hold en ib_ota pips_integrator",
        "xadc        VDD 0 out vhold vref track compare clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp pips_adc",
        "ccmp        cmp 0 5f",
        "vclk        clk 0 0",
        "vcompare    compare_l 0 0",
        "xbcompare   compare_l 0 0 VDD VDD compare sky130_fd_sc_hd__buf_2",
        "cw_sum      sum 0 40f",
        "cw_out      out 0 60f",
        "cw_vhold    vhold 0 40f",
        "cw_vsum     vsum 0 40f",
    ]

    reset, hold, track, signal = [], [], [], [(0, 0)]
    starts = [BACK_START + index * CYCLE for index in range(len(SUM_CHARGES) + 1)]
    for start, charge, end in zip(starts, SUM_CHARGES + [BIT_CHARGE], [17] * len(SUM_CHARGES) + [31]):
        reset += [(start, 0), (start + 7 * PERIOD, 1)]
        hold += [(start, 0), (start + end * PERIOD, 1)]
        track += [(start, 0), (start + 4 * PERIOD, 1), (start + 6 * PERIOD, 0), (start + end * PERIOD, 1)]
        signal += pulse(start + 10e-9, charge) if charge > 0 else []
    bits_start = starts[-1]
    for name, changes, initial in (("rst", reset, 1), ("hold", hold, 1), ("track", track, 1)):
        lines += [f"v{name}  {name}_l 0 {logic_wave(changes, initial)}",
                  f"xb{name} {name}_l 0 0 VDD VDD {name} sky130_fd_sc_hd__buf_2"]

    def up(bit):
        return bits_start + (9 + 2 * (BITS - 1 - bit)) * PERIOD

    for bit in range(BITS):
        lines += [f"vd{bit}  d{bit}_l 0 {logic_wave([(up(bit), 1), (up(bit) + PERIOD, 0)], 0)}",
                  f"xbd{bit} d{bit}_l 0 0 VDD VDD d{bit} sky130_fd_sc_hd__buf_2"]
    lines.append(f"isignal 0 sum {pwl(signal)}")

    stop = bits_start + BIT_CYCLE
    lines += [".control", "save v(xadc.top) v(vhold)", f"tran 0.1n {stop * 1e9:.1f}n 0 0.5n",
              "let difference = v(xadc.top) - v(vhold)"]
    for index, start in enumerate(starts[:-1]):
        lines += [f"meas tran sampled{index} find difference at={(start + 7 * PERIOD - 1e-9) * 1e9:.3f}n",
                  f'echo "sampled{index}_v = $&sampled{index}"']

    # top - vhold before, with and after each bit
    for bit in range(BITS):
        for name, shift in (("before", -1), ("with", 0), ("after", 1)):
            at = up(bit) + shift * PERIOD + PERIOD / 2 - 1e-9
            lines.append(f"meas tran {name}{bit} find difference at={at * 1e9:.3f}n")
        lines += [f"let weight{bit} = with{bit} - (before{bit} + after{bit}) / 2", f'echo "weight{bit} = $&weight{bit}"']
    lines.append(".endc")
    return lines


def read_back_end(setting):
    names = [f"weight{bit}" for bit in range(BITS)] + [f"sampled{index}_v" for index in range(len(SUM_CHARGES))]
    figures = simulate(setting, "model_back_end", back_end(setting), names)
    weights = np.array([figures[f"weight{bit}"] for bit in range(BITS)])
    sampled = np.array([figures[f"sampled{index}_v"] for index in range(len(SUM_CHARGES))])
    ideal = CHANNEL_VREF * 2.0 ** np.arange(BITS) / 1024
    if np.any(np.abs(weights / ideal - 1) > 0.3):
        raise ModelError(f"DAC weights far from their ideal: {weights}")
    if np.any(np.diff(sampled) >= 0):
        raise ModelError(f"sampled levels do not fall with charge: {sampled}")
    return {"weights": weights, "vref_run": CHANNEL_VREF, "sum_charges": np.array(SUM_CHARGES), "sampled": sampled,
            "window": WINDOW}


# ============================================================================
#  Comparator offset, integration time and noise
# ============================================================================
# inp ramps through inn at 0.1 mV a strobe. Both inputs see the converter's
# 4.9 pF through 10 kohm, so kickback settles between strobes as it does on
# the floating top plate and hold capacitor.
#
# .noise can't see a clocked latch: at its balanced operating point the input
# pair sits in triode. The noise is therefore the pair's thermal noise,
# 2 x 4kT gamma / gm with gamma = 1, averaged over the integration time (the
# strobe's rise to p falling by a quarter of the supply), with gm taken from
# the transient halfway through it.

BOLTZMANN = 1.380649e-23

RAMP_SPAN    = 3.2e-3
RAMP_STROBES = 32


def comparator(setting):
    lines = setting.top("model comparator: offset and integration time")
    start, stop = 50e-9, 50e-9 + RAMP_STROBES * PERIOD
    lines += [
        ".option klu",
        "vdd      VDD 0 {vdd}",
        f"vstrobe  strobe_l 0 pulse(0 {{vdd}} {start * 1e9:.3f}n 0.3n 0.3n {PERIOD / 2 * 1e9 - 0.3:.3f}n {PERIOD * 1e9:.3f}n)",
        "xstrobe  strobe_l 0 0 VDD VDD strobe sky130_fd_sc_hd__buf_2",
        "vlevel   level 0 {2*vdd/3}",
        f"vramp    ramp_source level pwl(0 {-RAMP_SPAN / 2} {start * 1e9:.3f}n {-RAMP_SPAN / 2} {stop * 1e9:.3f}n {RAMP_SPAN / 2})",
        "rinp     ramp_source inp 10k",
        "cinp     inp 0 4.9p",
        "rinn     level inn 10k",
        "cinn     inn 0 4.9p",
        "xcmp     VDD 0 inp inn strobe outp outn pips_comparator",
        "xbp      outp 0 0 VDD VDD cmp sky130_fd_sc_hd__buf_2",
        "xbn      outn 0 0 VDD VDD outn_load sky130_fd_sc_hd__buf_2",
        ".control",
        "save v(inp) v(inn) v(outp) v(strobe) v(xcmp.p) v(VDD) @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[gm]",
        f"tran 0.05n {stop * 1e9 + 20:.1f}n 0 0.2n",
        "let half = v(VDD)[0] / 2",
        "let early = v(VDD)[0] * 0.75",
        "let difference = v(inp) - v(inn)",
        "meas tran flip when v(outp)=half rise=1",
        "meas tran offset find difference at=flip",
        "meas tran first when v(strobe)=half rise=1",
        "meas tran falls when v(xcmp.p)=early fall=1",
        "let integration = falls - first",
        "let middle = first + integration / 2",
        "meas tran pair_gm find @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[gm] at=middle",
        'echo "offset_v = $&offset"',
        'echo "integration_s = $&integration"',
        'echo "pair_gm = $&pair_gm"',
        ".endc",
    ]
    return lines


def read_comparator(setting):
    figures = simulate(setting, "model_comparator", comparator(setting), ["offset_v", "integration_s", "pair_gm"])
    if abs(figures["offset_v"]) >= RAMP_SPAN / 2 * 0.95:
        raise ModelError(f"comparator offset at the end of the ramp: {figures['offset_v']}")
    if not 0 < figures["integration_s"] < PERIOD / 2:
        raise ModelError(f"comparator integration time out of range: {figures['integration_s']}")
    if not 1e-6 < figures["pair_gm"] < 1:
        raise ModelError(f"input pair gm out of range: {figures['pair_gm']}")
    density = 2 * 4 * BOLTZMANN * (setting.temperature + 273.15) / figures["pair_gm"]
    return {"offset": figures["offset_v"], "comparator_noise": math.sqrt(density / (2 * figures["integration_s"]))}


# ============================================================================
#  Noise from .noise
# ============================================================================
# The circuits of the noise bench (benches/noise.sp), at fewer points. KLU
# is left out because it breaks .noise.

NOISE_POINTS = 5
NOISE_LOW    = 10


def noise_circuits():
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        text = handle.read()
    if "\n.control" not in text:
        raise ModelError("benches/noise.sp has no .control section")
    body = text.split("\n.control")[0].split("\n")[1:]
    body = [line.replace(".include design/", f'.include {ROOT}/design/') for line in body]
    if not any("pips_integrator.spice" in line for line in body):
        raise ModelError("benches/noise.sp no longer includes the integrator")
    return body


def noise(setting):
    lines = setting.top("model noise: front end and integrator samples") + noise_circuits()
    lines += [
        ".control",
        "set filetype = ascii",
        "op",
        "let gate = v(xintegrator3.xloop.g12)",
        "let balance = v(xintegrator3.xloop.g14)",
        "alter vgate2 dc = $&gate",
        "alter vbal2 dc = $&balance",
        "ac lin 1 1meg 1meg",
        "let c_front = -imag(i(vsum4)) / (2 * pi * 1e6) + 40e-15",
        'set c_text = "$&c_front"',
        "alter csum2 = $c_text",
        "alter csum3 = $c_text",
        "ac dec 10 1k 1meg",
        "let ratio = mag(v(top2)/v(sum2))",
        "meas ac noise_gain find ratio at=100k",
        'set gain_text = "$&noise_gain"',
        "alter egain3 gain = $gain_text",
        'echo "noise_gain = $&noise_gain"',
    ]
    for output, source, raw in (("v(current)", "ianode", "front_end"), ("v(top2)", "vdummy", "tracking"),
                                ("v(start3)", "vdummy", "start")):
        lines += [f"noise {output} {source} dec {NOISE_POINTS} {NOISE_LOW} 10g 1", "setplot previous",
                  f"write model_noise_{raw}.raw"]
    lines += ['echo "noise_runs = 3"', ".endc"]
    return lines


def two_sample_noise(end, start, interval):
    """rms of the end sample less the start sample, adding each device's
    S_end + S_start - 2 sqrt(S_end S_start) cos(2 pi f T) over the devices,
    as noise_charge.sampled_shares does, on one shared grid."""
    frequency = end["frequency"]
    if len(frequency) != len(start["frequency"]) or not np.allclose(frequency, start["frequency"]):
        raise ModelError("noise: tracking and start runs have different frequency grids")
    end_groups, start_groups = noise_charge.contributions(end, 1.0), noise_charge.contributions(start, 1.0)
    if not end_groups or not start_groups:
        raise ModelError("noise: no device densities in the integrator runs")

    grid = np.unique(np.concatenate([np.geomspace(frequency[0], frequency[-1], 4000),
                                     np.linspace(frequency[0], frequency[-1], 40000)]))
    log_grid, log_frequency = np.log(grid), np.log(frequency)
    cosine = np.cos(2 * math.pi * grid * interval)
    silent = np.zeros(len(frequency))

    def power(density):
        return np.exp(np.interp(log_grid, log_frequency, np.log(np.maximum(density ** 2, 1e-300))))

    total = np.zeros(len(grid))
    for name in set(end_groups) | set(start_groups):
        end_power, start_power = power(end_groups.get(name, silent)), power(start_groups.get(name, silent))
        total += end_power + start_power - 2 * np.sqrt(end_power * start_power) * cosine
    return math.sqrt(max(np.trapezoid(total, grid), 0.0))


def read_noise(setting):
    figures = simulate(setting, "model_noise", noise(setting), ["noise_gain", "noise_runs"])
    if not 1 <= figures["noise_gain"] < 4:
        raise ModelError(f"noise gain {figures['noise_gain']} out of range")
    try:
        plots = {name: noise_charge.read_raw(os.path.join(setting.folder, f"model_noise_{name}.raw"))
                 for name in ("front_end", "tracking", "start")}
    except (OSError, ValueError) as error:
        raise ModelError(f"noise: {error}") from None

    # front end, referred to the anode by its low-frequency current gain
    front = plots["front_end"]
    frequency = front["frequency"]
    band = (frequency > 1e3) & (frequency < 1e5)
    gain = float(np.median(front["onoise_spectrum"][band] / front["inoise_spectrum"][band]))
    if not 0.01 < gain < 1:
        raise ModelError(f"front-end current gain {gain} out of range")
    front_noise = noise_charge.window_charge(frequency, front["onoise_spectrum"], WINDOW) / gain

    # integrator, end sample less start sample, on C_INT
    integrator_noise = two_sample_noise(plots["tracking"], plots["start"], WINDOW) * 1.5e-12 / gain
    for name, value in (("front end", front_noise), ("integrator", integrator_noise)):
        if not 0 < value < 1e-12:
            raise ModelError(f"{name} noise {value} C out of range")
    return {"front_noise": front_noise, "integrator_noise": integrator_noise}


# ============================================================================
#  Whole channel on transistors, one 8 pC conversion
# ============================================================================

def channel(setting):
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as handle:
        fixture = handle.read()
    with open(os.path.join(ROOT, "benches", "channel.spice")) as handle:
        fixture_line = ".include benches/fixture.spice"
        text = handle.read()
    with open(os.path.join(ROOT, "design", "pips_ctrl_cosim.spice")) as handle:
        cosim = handle.read()
    if fixture_line not in text or "$ROOT/build/rtl/pips_ctrl.vvp" not in cosim:
        raise ModelError("benches/channel.spice or design/pips_ctrl_cosim.spice changed its includes")

    # ngspice lowers the case of sim_args, so the logic is linked into the run folder.
    logic = os.path.join(setting.folder, "pips_ctrl.vvp")
    if os.path.lexists(logic):
        os.remove(logic)
    os.symlink(os.path.join(ROOT, "build", "rtl", "pips_ctrl.vvp"), logic)
    cosim = cosim.replace("$ROOT/build/rtl/pips_ctrl.vvp", "./pips_ctrl.vvp")
    fixture = fixture.replace(".include design/", f".include {ROOT}/design/")
    text = text.replace(fixture_line, fixture) + "\n" + cosim

    first = 10e-9 + 60 * PERIOD
    lines = setting.top("model channel: one 8 pC conversion at unity gain") + text.split("\n")
    lines += [
        f".param vref_v = {CHANNEL_VREF}",
        ".param cdet = 30p",
        "ven    en    0 pwl(0 0 5n 0 5.5n {vdd})",
        "vrst_n rst_n 0 pwl(0 0 5n 0 5.5n {vdd})",
        f"vtrig  trig  0 pwl(0 0 {(first - PERIOD / 2) * 1e9:.3f}n 0 {(first - PERIOD / 2) * 1e9 + 0.5:.3f}n {{vdd}}"
        f" {(first + PERIOD / 2) * 1e9:.3f}n {{vdd}} {(first + PERIOD / 2) * 1e9 + 0.5:.3f}n 0)",
        "vg3 g3 0 0", "vg2 g2 0 0", "vg1 g1 0 0", "vg0 g0 0 0",
        f"ipulse anode 0 {pwl(pulse(first + 10e-9, CHANNEL_CHARGE))}",
        ".control",
        "save v(valid) " + " ".join(f"v(code{bit})" for bit in range(BITS - 1, -1, -1)),
        f"tran 1n {(first + 19 * PERIOD) * 1e9:.1f}n 0 2n",
        f"let half = {setting.vdd} / 2",
        "let code = " + " + ".join(f"{1 << bit}*(v(code{bit}) gt half)" for bit in range(BITS - 1, -1, -1)),
        f"meas tran code_read find code at={(first + 17.5 * PERIOD) * 1e9:.3f}n",
        f"meas tran valid_read find v(valid) at={(first + 17.5 * PERIOD) * 1e9:.3f}n",
        'echo "channel_code = $&code_read"',
        'echo "channel_valid = $&valid_read"',
        ".endc",
    ]
    return lines


def read_channel(setting):
    figures = simulate(setting, "model_channel", channel(setting), ["channel_code", "channel_valid"])
    if figures["channel_valid"] < setting.vdd / 2:
        raise ModelError("the channel's conversion gave no valid pulse")
    code = figures["channel_code"]
    if code != int(code) or not 0 <= code < 1 << BITS:
        raise ModelError(f"the channel's code is not a code: {code}")
    return {"code": int(code), "vref": CHANNEL_VREF, "charge": CHANNEL_CHARGE}


# ============================================================================
#  All block runs of one corner
# ============================================================================

def parameters(setting, with_noise=True):
    found = {}
    found.update(read_front_end(setting))
    found.update(read_back_end(setting))
    found.update(read_comparator(setting))
    if with_noise:
        found.update(read_noise(setting))
    return Parameters(**found).check()
