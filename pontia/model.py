# SPDX-License-Identifier: Apache-2.0
import subprocess
import sys
from pathlib import Path

import numpy as np

from pontia import MeasurementError, format_figure, read_vector, read_wrdata
from pontia.eye import eye_height_pct
from pontia.model_fit import (SETTINGS, bandwidth, fit_rational, input_parameters, low_corner, model_card,
                              noise_fit, read_complex, stage_parameters, transimpedance_parameters)
from pontia.op import read_deck_figures, simulate
from pontia.stability import SimulationError, environment

SOURCE = "model/pontia_rx.va"
BLOCKS = "benches/model_blocks.sp"
SWING = "benches/model_swing.sp"
MODEL_AC = "benches/model_ac.sp"
MODEL_PRBS = "benches/model_prbs.sp"
FIXTURE = ("benches/receiver.inc", "benches/pins_static.inc", "benches/prbs7.inc")
CARD = "pontia_fit"

PHOTODIODE_CAPACITANCE = 0.5e-12
PHOTODIODE_RESISTANCE = 50.0
BIT_RATE = 1.25e9
EYE_START = 2e-9
EYE_SKIP = 10
SERVO_REFERENCE = 10e6


# RUNS

def deck(body, includes, root, before=()):
    """The body's title line, the includes, any further lines, then the rest of the body."""
    lines = (root / body).read_text().splitlines()
    text = [lines[0]] + [f'.include "{path}"' for path in includes] + list(before) + lines[1:]
    return "\n".join(text) + "\n"


def compile_model(root, directory):
    target = directory / "pontia_rx.osdi"
    result = subprocess.run(["openvaf", str(root / SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf could not compile {SOURCE}: {result.stderr.strip()[-300:]}")
    return target


# FIT

def block_responses(directory, setting):
    """Input impedance, transimpedance, gain stage, buffer and receiver responses at one setting.

    The current is the one drawn out of IN through the photodiode's series resistor, and the
    stage's output falls with it, so the transimpedance and the gain stage are fitted negated.
    """
    frequency, (drawn, voltage, stage, gain, output) = read_complex(directory / f"blocks_{setting}", 5)
    return frequency, {
        "input": -voltage/drawn,
        "transimpedance": -stage/drawn,
        "gain": -gain/stage,
        "buffer": output/gain,
        "receiver": output,
    }


def swing_limit(directory):
    """Largest differential swing of the gain stage on its 100 fF-loaded buffers, from a DC sweep."""
    sweep, values = read_wrdata(directory / "swing")
    swing = values[:, 0]
    if sweep[0] > -0.5 or sweep[-1] < 0.5:
        raise MeasurementError(f"the swing sweep runs {sweep[0]:g} to {sweep[-1]:g} V, -0.5 to 0.5 V is needed")
    high, low = swing.max(), swing.min()
    if high <= 0 or low >= 0:
        raise MeasurementError("the gain stage's swing does not change sign over the sweep")
    return min(high, -low)


def fit_parameters(directory, operating_point):
    parameters = {}
    responses = {}
    for setting in SETTINGS:
        frequency, blocks = block_responses(directory, setting)
        responses[setting] = (frequency, blocks)
        parameters.update(input_parameters(setting, fit_rational(frequency, blocks["input"], 1, 2)))
        parameters.update(transimpedance_parameters(setting, fit_rational(frequency, blocks["transimpedance"], 2, 3)))

        # The servo is an integrator into IN, so its corner is its gain times the receiver's.
        corner = low_corner(frequency, blocks["receiver"], SERVO_REFERENCE)
        midband = np.interp(SERVO_REFERENCE, frequency, np.abs(blocks["receiver"]))
        parameters[f"ks{setting}"] = 2*np.pi*corner/midband

    frequency, blocks = responses[3]
    parameters.update(stage_parameters(fit_rational(frequency, blocks["gain"], 0, 2),
                                       fit_rational(frequency, blocks["buffer"], 0, 1)))
    parameters["vlim"] = swing_limit(directory)
    parameters["vin0"] = operating_point["in_v"]
    parameters["vcm"] = operating_point["out_cm_v"]

    noise_frequency, density = read_vector(directory / "noise_density")
    white, flicker, series = noise_fit(noise_frequency, density, PHOTODIODE_CAPACITANCE, PHOTODIODE_RESISTANCE)
    parameters.update({"inw": white, "ifl": flicker, "enw": series})
    return parameters, responses


# BENCH

def run_bench(header, netlist, directory, root):
    for name in (SOURCE, BLOCKS, SWING, MODEL_AC, MODEL_PRBS) + FIXTURE:
        if not (root / name).is_file():
            raise SimulationError(f"{root / name} is missing")

    log = simulate(directory, deck(BLOCKS, [header, netlist], root), "blocks")
    operating_point = read_deck_figures(log, ["in_v", "out_cm_v", "stage_cm_v", "transistor_irn_rms_na"])
    stage_cm = f".param stage_cm={operating_point['stage_cm_v']:.6g}"
    simulate(directory, deck(SWING, [header, netlist], root, [stage_cm]), "swing")

    parameters, responses = fit_parameters(directory, operating_point)
    (directory / "pontia_fit.spice").write_text(model_card(CARD, parameters))

    osdi = compile_model(root, directory)
    model_includes = [header, directory / "pontia_fit.spice"]
    loader = [".control", f"pre_osdi {osdi}", ".endc"]
    log = simulate(directory, deck(MODEL_AC, model_includes, root, loader), "model_ac")
    model_noise = read_deck_figures(log, ["model_irn_rms_na"])["model_irn_rms_na"]
    simulate(directory, deck(MODEL_PRBS, model_includes, root, loader), "model_prbs")

    figures = {}
    for setting in SETTINGS:
        frequency, blocks = responses[setting]
        transistor = bandwidth(frequency, blocks["receiver"])
        model_frequency, (model_output,) = read_complex(directory / f"model_{setting}", 1)
        model = bandwidth(model_frequency, model_output)
        figures[f"bw_err_g{setting}_pct"] = 100*abs(model/transistor - 1)
        figures[f"bw_g{setting}_mhz"] = model/1e6
        figures[f"transistor_bw_g{setting}_mhz"] = transistor/1e6
        figures[f"zt_g{setting}_dbohm"] = 20*np.log10(np.interp(1e8, model_frequency, np.abs(model_output)))

    time, difference = read_vector(directory / "model_eye.txt")
    figures["eye_height_pct"] = eye_height_pct(time, difference, 1/BIT_RATE, EYE_SKIP, start=EYE_START)
    figures["irn_rms_na"] = model_noise
    figures["transistor_irn_rms_na"] = operating_point["transistor_irn_rms_na"]
    return figures


def main():
    try:
        header, netlist, directory = environment()
        figures = run_bench(header, netlist, directory, Path.cwd())
        lines = [format_figure(name, value) for name, value in figures.items()]
    except (MeasurementError, SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
