#!/usr/bin/env python3
#============================================================================
# model.py  model parameters from block runs, and the model's agreement
#============================================================================
"""Runs at one corner, in $SIGNOFF_DIR: the block decks that give the model
its parameters, the model in Icarus, and the whole amplifier at gain 4.
Prints the parameters and gain_agreement_pct.

    python3 benches/model.py
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DECKS = ("model_core", "model_caps", "model_step", "model_amplify")
PLATEAUS = (2.495e-6, 3.995e-6)     # ends of the servo's +0.8 and -0.8 V plateaus, s
LIMITS = (4.995e-6, 5.995e-6)       # ends of the servo's +2 and -2 V plateaus, s
TAU_LEVELS = (30e-3, 3e-3)          # errors between which the time constant is read, V
SLEW_GRID = 0.25e-9                 # slope grid of the step, s
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


#----------------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------------
def extracted_core(netlist):
    """Fails unless the cells' netlist holds orcgain_core as extracted from its layout.

    The extracted core is flat: it places no leaf of its own, and it holds
    the extracted capacitors.
    """
    lines = netlist.splitlines()
    starts = [number for number, line in enumerate(lines) if re.match(r"\.subckt\s+orcgain_core\s", line, re.I)]
    if len(starts) != 1:
        raise MeasureError(f"the netlist defines orcgain_core {len(starts)} times")
    start = starts[0]
    if start == 0 or "extracted" not in lines[start - 1].lower():
        raise MeasureError("orcgain_core in the netlist is not marked as extracted")
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\.ends", line, re.I):
            break
        body.append(line)
    else:
        raise MeasureError("orcgain_core has no .ends")
    leaves = [line for line in body if re.search(r"\borcgain_(ota|cmfb)\b", line, re.I)]
    if leaves:
        raise MeasureError(f"the core places a leaf: {leaves[0].strip()}")
    if not any(re.match(r"c\S*\s", line, re.I) for line in body):
        raise MeasureError("the core holds no extracted capacitor")


def expand(text, values):
    """The deck with $NAME replaced for each given name; any other $NAME left is an error."""
    for name, value in values.items():
        text = text.replace(f"${name}", value)
    left = re.findall(r"\$[A-Z_]+", text)
    if left:
        raise MeasureError(f"the deck names {left[0]}, which has no value")
    return text


#----------------------------------------------------------------------------
# Parameters
#----------------------------------------------------------------------------
def chord_gain(waves):
    """The core's chord gain (V/V) between the servo's +0.8 and -0.8 V plateaus."""
    time, outp, outn, inp, inn = measure.need(waves, "time", "outp", "outn", "inp", "inn")
    gain_db, swing, _ = measure.chord_gain_db(time, outp, outn, inp, inn, *PLATEAUS)
    if swing < 1.5:
        raise MeasureError(f"the servo swung the output by {swing:.3g} V, not 1.6 V")
    return 10 ** (gain_db / 20)


def swing(waves):
    """The output's swing limit (V, differential): the smaller |V_od| where the servo asks for +-2 V."""
    time, outp, outn = measure.need(waves, "time", "outp", "outn")
    high, low = (measure.value_at(time, outp - outn, when) for when in LIMITS)
    if high < 0.8 or low > -0.8:
        raise MeasureError(f"the output reached only {high:.3g} and {low:.3g} V, not full scale")
    return min(high, -low)


def capacitances(folder):
    """C1 (mean unit), the whole feedback capacitance and the summing node's other capacitance, in pF.

    Each is the mean of the two sides from the sampler_caps runs, which
    reach the sampler through its ports alone.
    """
    sides = measure.sampler_capacitances(folder).values()
    c1, feedback, other = (sum(values[name] for values in sides) / 2 * 1e12 for name in ("c1", "feedback", "other"))
    return c1 / 4, feedback, other


def step(waves, start, stop):
    """(slew rate in V/ns, time constant in ns, final V_od) of the phase-2 step in [start, stop].

    The time constant comes from the last instants at which the error
    exceeds the two TAU_LEVELS, the error being taken against the value at
    the end of the phase.
    """
    time, outp, outn = measure.need(waves, "time", "outp", "outn")
    grid = np.arange(start, stop, SLEW_GRID)
    od = np.interp(grid, time, outp - outn)
    final = od[-1]
    size = abs(final - od[0])
    if size < 10 * TAU_LEVELS[0]:
        raise MeasureError(f"the step at {start:.4g} s is only {size:.3g} V")
    slope = np.gradient(od, grid) * np.sign(final - od[0])
    error = np.abs(od - final)
    last = []
    for level in TAU_LEVELS:
        above = np.nonzero(error > level)[0]
        if above.size == 0 or above[-1] >= len(grid) - 2:
            raise MeasureError(f"the step at {start:.4g} s never settles inside {level * 1e3:.3g} mV")
        last.append(grid[above[-1]])
    tau = (last[1] - last[0]) / math.log(TAU_LEVELS[0] / TAU_LEVELS[1])
    if tau <= 0:
        raise MeasureError(f"the step at {start:.4g} s gives no time constant")
    # The final value is read at the end of the phase, so the phase must run
    # on well past the last level.
    if stop - last[1] < 3 * tau:
        raise MeasureError(f"the step at {start:.4g} s ends {(stop - last[1]) * 1e9:.3g} ns after it settles, "
                           f"less than three time constants")
    return float(slope.max() * 1e-9), float(tau * 1e9), float(final)


def delay_ns(slew, tau, size, settled_ns, band=measure.BAND):
    """The dead time that makes the model's step settle to band at the block run's instant.

    The model slews until its error is slew x tau, then settles with one time
    constant.
    """
    knee = slew * tau
    model_ns = (size - knee) / slew + tau * math.log(knee / band) if size > knee else tau * math.log(size / band)
    return settled_ns - model_ns


def stage(full, quarter, vdd):
    """Offset, common-mode error, slew rates, time constants and dead times from the step runs."""
    time, outp, outn, vcmo = measure.need(full, "time", "outp", "outn", "vcmo")
    windows = measure.phase_two_windows(full, vdd, after=1.3e-6)
    if len(windows) < 2:
        raise MeasureError("the full-bias step run holds fewer than two phases 2 after hold")
    (_, offset_at), (start, stop) = windows[0], windows[1]
    od = outp - outn
    offset = measure.value_at(time, od, offset_at)
    cm_error = measure.value_at(time, (outp + outn) / 2 - vcmo, stop)
    slew, tau, final = step(full, start, stop)
    settled = measure.settle_time(time, od, start, stop, final)
    parameters = {
        "offset_v": offset,
        "cm_error_v": cm_error,
        "slew_v_ns": slew,
        "tau_ns": tau,
        "lag_ns": delay_ns(slew, tau, abs(final), settled * 1e9),
    }
    windows = measure.phase_two_windows(quarter, vdd, after=1.3e-6)
    if len(windows) < 2:
        raise MeasureError("the quarter-bias step run holds fewer than two phases 2 after hold")
    start, stop = windows[1]
    slew, tau, final = step(quarter, start, stop)
    time, outp, outn = measure.need(quarter, "time", "outp", "outn")
    settled = measure.settle_time(time, outp - outn, start, stop, final)
    parameters.update({
        "slew_q_v_ns": slew,
        "tau_q_ns": tau,
        "lag_q_ns": delay_ns(slew, tau, abs(final), settled * 1e9),
    })
    return parameters


PARAMETERS = {
    "CHORD_GAIN": "chord_gain",
    "CHORD_GAIN_Q": "chord_gain_q",
    "C1_PF": "c1_pf",
    "C2_PF": "c2_pf",
    "CP_PF": "cp_pf",
    "OFFSET_V": "offset_v",
    "CM_ERROR_V": "cm_error_v",
    "TAU_NS": "tau_ns",
    "SLEW_V_NS": "slew_v_ns",
    "TAU_Q_NS": "tau_q_ns",
    "SLEW_Q_V_NS": "slew_q_v_ns",
    "LAG_NS": "lag_ns",
    "LAG_Q_NS": "lag_q_ns",
    "SWING_V": "swing_v",
    "SWING_Q_V": "swing_q_v",
}


def parameter_file(parameters, corner):
    """The model's parameters as a macro for its instance."""
    missing = [key for key in PARAMETERS.values() if key not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    values = ", ".join(f".{name}({parameters[key]:.9g})" for name, key in PARAMETERS.items())
    return (f"// orcgain model parameters at {corner}, generated by benches/model.py\n"
            f"`define ORCGAIN_PARAMS {values}\n")


#----------------------------------------------------------------------------
# Agreement
#----------------------------------------------------------------------------
def model_samples(text):
    """(V_id, V_od) pairs that model_tb printed."""
    pairs = []
    for line in text.splitlines():
        if line.startswith("sample"):
            match = re.fullmatch(r"sample vid=(\S+) vod=(\S+)", line.strip())
            if not match:
                raise MeasureError(f"unread model line: {line.strip()}")
            pairs.append((float(match[1]), float(match[2])))
    if not all(math.isfinite(value) for pair in pairs for value in pair):
        raise MeasureError("the model printed a value that is not finite")
    return pairs


def agreement_pct(model, transistors):
    """The larger |G_model / G_transistors - 1| x 100 over the samples, paired in order."""
    if len(model) != len(transistors) or not model:
        raise MeasureError(f"{len(model)} model samples against {len(transistors)} of the transistors")
    errors = []
    for (model_vid, model_vod), (vid, vod) in zip(model, transistors):
        if min(abs(model_vid), abs(vid), abs(vod)) < 1e-3:
            raise MeasureError("a sample has no input or no output")
        errors.append(abs((model_vod / model_vid) / (vod / vid) - 1) * 100)
    return max(errors)


#----------------------------------------------------------------------------
# Runs
#----------------------------------------------------------------------------
def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": folder})
    with open(os.path.join(folder, log), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command[:2])} exited with {result.returncode} (see {log})")
    return result.stdout


def icarus(name, sources, folder):
    """vvp's output for NAME.vvp, compiled from the project's sources with the folder on the include path."""
    paths = [os.path.join(ROOT, source) for source in sources]
    run(["iverilog", "-g2012", "-I", folder, "-o", f"{name}.vvp", *paths], folder, f"{name}_iverilog.log")
    return run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


def spice(deck, folder, values):
    with open(os.path.join(ROOT, "benches", f"{deck}.sp")) as stream:
        text = expand(stream.read(), values)
    with open(os.path.join(folder, f"{deck}.sp"), "w") as stream:
        stream.write(text)
    run(["ngspice", "-b", f"{deck}.sp", "-o", f"{deck}.out"], folder, f"{deck}.log")
    with open(os.path.join(folder, f"{deck}.out")) as stream:
        output = stream.read()
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|timestep too small|aborted", line, re.I)]
    if errors:
        raise MeasureError(f"{deck}: {errors[0].strip()}")


def setting(name):
    if not os.environ.get(name):
        raise MeasureError(f"{name} is not set")
    return os.environ[name]


def run_decks(decks):
    """Runs each deck in $SIGNOFF_DIR with the cells' netlist, after checking that it holds the extracted core."""
    folder = setting("SIGNOFF_DIR")
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    with open(netlist) as stream:
        extracted_core(stream.read())
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(SPICEINIT)

    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": ROOT}
    for deck in decks:
        spice(deck, folder, values)
    return folder


def main():
    folder = run_decks(DECKS)
    corner = setting("SIGNOFF_CORNER")
    vdd = float(setting("SIGNOFF_VDD"))

    def waves(name):
        return measure.read_waves(os.path.join(folder, name))

    parameters = {
        "chord_gain": chord_gain(waves("model_core_full.txt")),
        "chord_gain_q": chord_gain(waves("model_core_quarter.txt")),
        "swing_v": swing(waves("model_core_full.txt")),
        "swing_q_v": swing(waves("model_core_quarter.txt")),
    }
    parameters["c1_pf"], parameters["c2_pf"], parameters["cp_pf"] = capacitances(folder)
    parameters.update(stage(waves("model_step_full.txt"), waves("model_step_quarter.txt"), vdd))
    with open(os.path.join(folder, "orcgain_params.svh"), "w") as stream:
        stream.write(parameter_file(parameters, corner))

    model = model_samples(icarus("model_tb", ("rtl/orcgain_sequencer.sv", "model/orcgain_model.sv",
                                              "benches/model_tb.sv"), folder))

    transistors = [(record["vid"], record["vod"])
                   for record in measure.samples(waves("model_amplify.txt"), vdd) if record["gain"] == 4]
    figures = dict(parameters)
    for index, ((model_vid, model_vod), (vid, vod)) in enumerate(zip(model, transistors), start=1):
        figures[f"gain_model_{index}"] = model_vod / model_vid
        figures[f"gain_transistors_{index}"] = vod / vid
    figures["gain_agreement_pct"] = agreement_pct(model, transistors)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
