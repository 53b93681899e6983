# ============================================================================
# modelbench.py  noise, agree and thd benches of the model
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from kemscfilter import extract, model, post
from kemscfilter.extract import environment_number
from kemscfilter.waveform import MeasureError

NOISE_LOW    = 10.0       # Hz, lower end of the noise band
THD_TONE     = 5e3        # Hz
THD_CENTRE   = 0.4        # V
THD_SWING    = 0.15       # V, 0.3 Vpp
THD_PERIODS  = 200
THD_SETTLE   = 20         # tone periods dropped before the record
THD_LIMIT    = -60.0      # dB, stretch
STEP_BENCH   = extract.ROOT / "benches" / "step.sp"
STEP2_BENCH  = extract.ROOT / "benches" / "step2.sp"
INCLUDE      = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def corner_parameters(simulator, **options):
    """Clock, supply and the model's parameters at the run's corner.

    The parameters are written and read back, so the model runs on the file.
    """
    fclk, vdd, temperature = (environment_number(name) for name in
                              ("SIGNOFF_FCLK", "SIGNOFF_VDD", "SIGNOFF_TEMP"))
    parameters, core, wire = extract.parameters(simulator, vdd, temperature, **options)
    path = simulator.folder / "parameters.json"
    parameters.save(path)
    return fclk, vdd, model.Parameters.load(path), core, wire


def capacitance_lines(parameters, core, wire):
    return [
        f"c1_ff = {1e15 * parameters.c1:.6g}",
        f"cc_ff = {1e15 * parameters.cc:.6g}",
        f"cx_ff = {1e15 * parameters.cx:.6g}",
        f"cx_core_ff = {1e15 * core['cx_core']:.6g}",
        f"coupling_ff = {1e15 * core['coupling']:.6g}",
        f"cin_ff = {1e15 * parameters.cin:.6g}",
        f"wire_x_ff = {1e15 * wire:.6g}",
        f"alpha_eff = {model.alpha_eff(parameters):.6g}",
    ]


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise(simulator):
    fclk, vdd, parameters, core, wire = corner_parameters(simulator, with_injection=False)

    filter_model = model.Filter(parameters)
    slope = float(np.gradient(filter_model.output(np.array([0.399, 0.4, 0.401])), 0.001)[1])
    fraction = model.band_fraction(filter_model.p, NOISE_LOW, fclk)
    sampled = abs(slope) * np.sqrt(model.sampled_noise_variance(parameters) * fraction)
    figures = extract.buffer_noise(simulator, fclk, NOISE_LOW)
    total = np.hypot(sampled, figures["buffer"])

    for label, name in (("rz", "XRZ of the buffer"), ("rb", "XRB of the bias")):
        if not figures[label] > 0:
            raise MeasureError(f"the poly resistor {name} makes no noise in .noise")

    return [
        "Estimate, not a simulation of the clocked filter: the buffer's .noise from 10 Hz to fs/2 "
        "plus the sampled kT/C noise of the pole, summed in power.",
        *capacitance_lines(parameters, core, wire),
        f"buffer_noise_uvrms = {1e6 * figures['buffer']:.6g}",
        f"ktc_noise_uvrms = {1e6 * sampled:.6g}",
        f"rz_noise_uvrms = {1e6 * figures['rz']:.6g}",
        f"rb_noise_uvrms = {1e6 * figures['rb']:.6g}",
        f"noise_uvrms = {1e6 * total:.6g}",
    ]


# ----------------------------------------------------------------------------
# Agreement with the transistor step
# ----------------------------------------------------------------------------

def inline(path, seen=()):
    """Deck text with its includes inlined, less the leaf cells of build/netlist.

    The cells come from SIGNOFF_NETLIST instead, extracted where drawn.
    """
    path = Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match[1]).resolve()
        if target.parent == extract.CELLS.resolve():
            lines.append(f"* {target.name} from the cells of the run")
            continue
        lines += inline(target, seen + (path,))
    return lines


def transistor_step(simulator, vdd, fclk, bench=STEP_BENCH, name="step"):
    lines = inline(bench)
    folder, _ = simulator.run(name, simulator.compose(lines[0], lines[1:], extract.told_settings()))
    return post.MEASURES[name](folder / f"{name}.dat", vdd, fclk)


def agree(simulator):
    fclk, vdd, parameters, core, wire = corner_parameters(simulator)

    record = model.step_record(model.Filter(parameters), fclk, vdd, simulator.folder / "model_step.dat")
    modelled = post.measure_step(record, vdd, fclk)
    measured = transistor_step(simulator, vdd, fclk)

    return [
        *capacitance_lines(parameters, core, wire),
        f"model_f3db_hz = {modelled['f3db_hz']:.6g}",
        f"model_offset_mv = {modelled['offset_mv']:.6g}",
        f"transistor_f3db_hz = {measured['f3db_hz']:.6g}",
        f"transistor_offset_mv = {measured['offset_mv']:.6g}",
        f"f3db_agree_pct = {100 * (modelled['f3db_hz'] / measured['f3db_hz'] - 1):.6g}",
    ]


def agree2(simulator):
    fclk, vdd, temperature = (environment_number(name) for name in
                              ("SIGNOFF_FCLK", "SIGNOFF_VDD", "SIGNOFF_TEMP"))
    first, second, core, (wire_a, wire_b) = extract.cascade_parameters(simulator, vdd, temperature)
    paths = [first.save(simulator.folder / "parameters_a.json"),
             second.save(simulator.folder / "parameters_b.json")]
    cascade = model.Cascade(*(model.Parameters.load(path) for path in paths))

    record = model.step_record(cascade, fclk, vdd, simulator.folder / "model_step2.dat",
                               before=model.STEP2_CYCLES, after=model.STEP2_AFTER)
    modelled = post.MEASURES["step2"](record, vdd, fclk)
    measured = transistor_step(simulator, vdd, fclk, STEP2_BENCH, "step2")
    a1, a2 = cascade.coefficients

    return [
        f"c1_ff = {1e15 * first.c1:.6g}",
        f"cc_ff = {1e15 * first.cc:.6g}",
        f"cxa_ff = {1e15 * first.cx:.6g}",
        f"cxb_ff = {1e15 * second.cx:.6g}",
        f"vin_side_ff = {1e15 * core['vin_side']:.6g}",
        f"wire_xa_ff = {1e15 * wire_a:.6g}",
        f"wire_xb_ff = {1e15 * wire_b:.6g}",
        f"model_a1 = {a1:.8g}",
        f"model_a2 = {a2:.8g}",
        f"model_f3db_hz = {modelled['f3db_hz']:.6g}",
        f"transistor_a1 = {measured['a1']:.8g}",
        f"transistor_a2 = {measured['a2']:.8g}",
        f"transistor_f3db_hz = {measured['f3db_hz']:.6g}",
        f"f3db2_agree_pct = {100 * (modelled['f3db_hz'] / measured['f3db_hz'] - 1):.6g}",
    ]


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

def thd(simulator):
    fclk, vdd, parameters, core, wire = corner_parameters(simulator)

    cycles = THD_TONE / fclk
    count = int(round(THD_PERIODS / cycles))
    settle = int(round(THD_SETTLE / cycles))
    index = np.arange(settle + count)
    vin = THD_CENTRE + THD_SWING * np.sin(2 * np.pi * cycles * index)
    filter_model = model.Filter(parameters)
    _, vout = filter_model.run(vin, x0=float(filter_model.input_term(THD_CENTRE)))
    figure = model.thd_db(vout[settle + 1:settle + 1 + count], cycles)

    lines = [
        f"{THD_PERIODS} tone periods of {THD_TONE:g} Hz, {2 * THD_SWING:g} Vpp at {THD_CENTRE:g} V, "
        "model with the buffer's DC transfer and the injection curve, noise left out",
        *capacitance_lines(parameters, core, wire),
        f"thd_db = {figure:.6g}",
    ]
    if figure > THD_LIMIT:
        lines.append(f"THD misses the stretch limit of {THD_LIMIT:g} dB")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = {"noise": noise, "agree": agree, "agree2": agree2, "thd": thd}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemscfilter.modelbench",
                                     description="Run a bench of the behavioural model under signoff.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)

    simulator = None
    try:
        simulator = extract.Simulator.from_environment()
        lines = BENCHES[arguments.bench](simulator)
        for line in lines:
            name, equals, value = line.partition(" = ")
            if equals and not np.isfinite(float(value)):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"Error: {' '.join(str(error).split())}")
        return 1
    except Exception as error:
        print(f"Error: {arguments.bench} bench failed ({type(error).__name__}: {' '.join(str(error).split())})")
        return 1
    print("\n".join(lines))
    print(f"ngspice CPU time {simulator.cpu_seconds:.1f} s in {simulator.runs} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
