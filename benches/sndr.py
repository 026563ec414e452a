#!/usr/bin/env python3
"""SNDR of the model with the block parameters of one corner"""

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_params  # noqa: E402
from lescad import measure  # noqa: E402
from lescad import model  # noqa: E402
from lescad import spicedata  # noqa: E402

SAMPLES = 4096
CYCLES = 199
AMPLITUDE_DBFS = -0.5
# the sine's phase at reset release, away from a zero crossing on a frame boundary
PHASE_RAD = 0.3

# Parameter files of the run: the corner's own, then the two diagnostics
NOISY = "model_noise.params"
QUIET = "model_quiet.params"
LATE = "model_b1_late.params"


def sine_codes(vvp, params, samples=SAMPLES, cycles=CYCLES, amplitude_dbfs=AMPLITUDE_DBFS):
    """Codes of a coherent sine about mid-scale, one a frame."""
    full = measure.FULL_SCALE_UA
    amplitude = full / 2 * 10 ** (amplitude_dbfs / 20)
    frequency = cycles * model.SAMPLE_RATE_HZ / samples
    return model.run(vvp, params, samples, offset_ua=full / 2, amplitude_ua=amplitude, frequency_hz=frequency,
                     phase_rad=PHASE_RAD)


def variants(noisy_path, workdir):
    """The corner's file with noise off, and with b1 decided on the current that N2 holds."""
    values = model.read_params(noisy_path)
    quiet = model.write_params(dict(values, noise=0), os.path.join(workdir, QUIET),
                               "Lescad model parameters, noise off", ["As " + NOISY + " with noise off."])
    late = model.write_params(dict(values, b1_late=1), os.path.join(workdir, LATE),
                              "Lescad model parameters, b1 late", ["As " + NOISY + " with b1 decided at the end of sampling."])
    return quiet, late


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"sndr: model at {corner}, {SAMPLES} samples, {CYCLES} cycles, {AMPLITUDE_DBFS} dBFS", flush=True)
    noisy = os.path.join(workdir, NOISY)
    model_params.make(os.path.join(workdir, "model_params"), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), corner, True, noisy)
    quiet, late = variants(noisy, workdir)
    for key, value in model.read_params(noisy).items():
        print(f"# {key} {value:.9g}")

    vvp = model.build(os.path.join(workdir, "lescad_model.vvp"))
    figures = {}
    for name, params in (("sndr_db", noisy), ("sndr_noise_off_db", quiet), ("sndr_b1_late_db", late)):
        print(f"sndr: model run with {os.path.basename(params)}", flush=True)
        figures[name] = measure.sndr_db(sine_codes(vvp, params))
    print("# diagnostics without a limit: noise off, and b1 decided on the current that N2 holds")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (model_params.ParameterError, spicedata.SimulationError, model.ModelError,
            measure.MeasurementError) as error:
        raise SystemExit(f"sndr.py: {error}")
