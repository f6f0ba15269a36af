#!/usr/bin/env python3
"""Fit the hawburstclock model to the core at the corner and compare the two (signoff command bench).

benches/trim_core.sp finds the trim code on the extracted core at 1.2 V and 27 C, and
benches/model.sp then measures the core's ring current and frequency at codes 0, 31, 8, 16 and
the trim code at the corner's supply and temperature. benches/model_fit.py fits the model from
codes 0 and 31, and model/model_tb.sv runs the model in Icarus with those parameters. Figures:
  error_pct  worst |model f / transistor f - 1| in % over the codes that the fit left out
  edges      the rising-edge count on either phase farthest from 32, over the model's bursts
With --drift (or MODEL_DRIFT=1 in the environment, as make model-records sets it) the deck also
measures the trim code over the supply and temperature grid, and the drift terms are fitted.
The parameters go to model_parameters.json in $SIGNOFF_DIR.
"""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import whole_circuit  # noqa: E402

# Strobe fall to the first ph1 rise, from the burst bench (whole circuit) of the CI run in
# README.md. It sets no frequency and no edge count; the model bench cannot measure it.
LATENCY_NS = {"typical": 0.72, "slow_cold": 1.40, "fast_hot": 0.45}
SOURCES = ["model/hawburstclock.sv", "model/model_tb.sv"]


class ModelError(Exception):
    """The model cannot be built or run."""


def run_model(params, trim_code, folder, name="model"):
    """Compile and run model/model_tb.sv with params; its output."""
    binary = Path(folder) / f"{name}.vvp"
    defines = [f"-Pmodel_tb.{key}={value!r}" for key, value in sorted(params.items())]
    defines.append(f"-Pmodel_tb.TRIM_CODE={int(trim_code)}")
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), *defines, *SOURCES], check=True,
                       capture_output=True, text=True)
        done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise ModelError(f"Icarus is not installed: {error}") from None
    except subprocess.CalledProcessError as error:
        raise ModelError(f"{error.cmd[0]} failed: {error.stderr.strip() or error.stdout.strip()}") from None
    except subprocess.TimeoutExpired:
        raise ModelError("the model did not finish") from None
    (Path(folder) / f"{name}.log").write_text(done.stdout)
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--drift", action="store_true",
                        help="also fit the supply and temperature terms (also set by MODEL_DRIFT=1, for make model-records)")
    args = parser.parse_args(argv)
    drift = args.drift or os.environ.get("MODEL_DRIFT") == "1"
    root = Path.cwd()
    try:
        needed = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP")}
        if not all(needed.values()) or not os.environ.get("PDK_ROOT"):
            raise ModelError("run it as a signoff command bench: a SIGNOFF_ variable or PDK_ROOT is not set")
        corner, vdd, temp = needed["CORNER"], float(needed["VDD"]), float(needed["TEMP"])
        if corner not in LATENCY_NS:
            raise ModelError(f"no latency for the corner {corner}")
        stdcells = Path(os.environ["PDK_ROOT"], whole_circuit.STDCELLS)
        setting = {"header": needed["HEADER"], "netlist": needed["NETLIST"], "stdcells": stdcells}
        trim = whole_circuit.simulate(whole_circuit.compose(root / "benches/trim_core.sp", root, **setting),
                                      needed["DIR"], "trim_core")
        trim_code = whole_circuit.core_code(trim)
        deck = whole_circuit.compose(root / "benches/model.sp", root, params={"model_trim": trim_code,
                                     "model_drift": int(drift)}, **setting)
        log = whole_circuit.simulate(deck, needed["DIR"], "points")
        # whole_circuit.errors does not see the .control parser's own errors
        if "PPerror" in log:
            raise ModelError("ngspice could not parse a .control line of benches/model.sp (PPerror in points.log)")
        points = model_fit.parse_points(log)
        params = model_fit.fit(points, vdd, temp)
        if drift:
            params = model_fit.fit_drift(points, params, trim_code)
        params["LATENCY_NS"] = LATENCY_NS[corner]
        params["VDD_V"] = vdd
        params["TEMP_C"] = temp
        bursts = model_fit.parse_bursts(run_model(params, trim_code, needed["DIR"]))

        measured = {code: point.freq_mhz for code, point in model_fit.corner_points(points, vdd, temp).items()
                    if code not in model_fit.FIT_CODES}
        if trim_code not in measured:
            raise ModelError(f"the trim code {trim_code} is not among the compared codes {sorted(measured)}")
        model = model_fit.model_freqs(bursts)
        worst_code, error = model_fit.worst_error(model, measured)
        for code, freq in sorted(measured.items()):
            print(f"model code {code}: {model[code]:.3f} MHz, transistors {freq:.3f} MHz")
        print(f"model worst code {worst_code}, trim code {trim_code}")

        record = {"corner": corner, "trim_code": trim_code, "run": str(Path(needed["DIR"]).resolve()),
                  "parameters": params, "points": [vars(point) for point in points]}
        (Path(needed["DIR"]) / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    except (whole_circuit.BenchError, model_fit.FitError, ModelError, OSError, ValueError) as error:
        print(f"Error: model: {error}")
        return 1

    for key in ("IBASE_UA", "ILSB_UA", "IVDD_UA", "QSTAGE_FC", "TFIXED_NS", "LATENCY_NS"):
        print(f"{key.lower()} = {params[key]:.6g}")
    print(f"trim_code = {trim_code}")
    print(f"error_pct = {error:.4f}")
    print(f"edges = {model_fit.worst_edges(bursts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
