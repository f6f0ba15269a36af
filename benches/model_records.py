#!/usr/bin/env python3
"""Records from the model: frequency at every code at each corner, and drift over supply and temperature.

Reads model_parameters.json of the model bench run with MODEL_DRIFT=1 at each corner (make
model-records) and runs model/model_tb.sv in Icarus with those parameters. Writes, in the folder:
  model_codes.csv   corner,code,freq_mhz at the corner's own supply and temperature
  model_drift.csv   corner,vdd,temp,freq_mhz at the corner's trim code over the grid
  model_check.csv   the grid's model frequency beside the core's transient at the same point
Each file's first line is a comment naming the model, the runs and the commit.
"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import model_fit  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
GRID_VDD = (1.08, 1.2, 1.32)
GRID_TEMP = (-40.0, 27.0, 85.0)


def load(folder, corner):
    path = Path(folder) / corner / "spec" / "model" / corner / "model_parameters.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise model_fit.FitError(f"cannot read {path}: {error}") from None
    if record.get("corner") != corner or "CHARGE_VDD_EXP" not in record.get("parameters", {}):
        raise model_fit.FitError(f"{path} is not a drift fit at {corner}")
    return record


def model_run(params, trim_code, folder, name, vdd, temp):
    """The model's frequency at each code at vdd and temp."""
    given = dict(params, VDD_V=vdd, TEMP_C=temp)
    return model_fit.model_freqs(model_fit.parse_bursts(model.run_model(given, trim_code, folder, name)))


def write(path, header, columns, rows):
    lines = [f"# {header}", ",".join(columns)] + [",".join(str(value) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the --out folder of the model bench runs, one subfolder a corner")
    parser.add_argument("--commit", default="unknown", help="the commit that the runs were made from")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    codes, drift, check = [], [], []
    try:
        records = {corner: load(folder, corner) for corner in CORNERS}
        for corner, record in records.items():
            params, trim_code = record["parameters"], record["trim_code"]
            freqs = model_run(params, trim_code, folder, f"codes_{corner}", params["VDD_V"], params["TEMP_C"])
            codes += [(corner, code, f"{freqs[code]:.3f}") for code in range(32)]
            core = {(round(p["vdd"], 6), round(p["temp"], 6)): p["freq_mhz"] for p in record["points"]
                    if p["code"] == trim_code and p["freq_mhz"] > 0}
            for vdd in GRID_VDD:
                for temp in GRID_TEMP:
                    name = f"drift_{corner}_{vdd}_{temp:g}"
                    freq = model_run(params, trim_code, folder, name, vdd, temp)[trim_code]
                    drift.append((corner, vdd, f"{temp:g}", f"{freq:.3f}"))
                    measured = core.get((vdd, temp))
                    if measured is None:
                        raise model_fit.FitError(f"no core point at {corner}, {vdd} V, {temp:g} C")
                    check.append((corner, trim_code, vdd, f"{temp:g}", f"{freq:.3f}", f"{measured:.3f}",
                                  f"{100 * (freq / measured - 1):.2f}"))
    except (model_fit.FitError, model.ModelError, KeyError) as error:
        print(f"Error: model_records: {error}")
        return 1

    runs = ", ".join(str(folder / corner) for corner in CORNERS)
    source = f"from the model (model/hawburstclock.sv), parameters from benches/model.py --drift in {runs}, commit {args.commit}"
    write(folder / "model_codes.csv", source, ("corner", "code", "freq_mhz"), codes)
    write(folder / "model_drift.csv", f"{source}; each corner at its trim code", ("corner", "vdd", "temp", "freq_mhz"), drift)
    write(folder / "model_check.csv", f"{source}; core_mhz is the extracted core's first period at the same point",
          ("corner", "code", "vdd", "temp", "model_mhz", "core_mhz", "error_pct"), check)
    worst = max(check, key=lambda row: abs(float(row[-1])))
    print(f"model records in {folder}: model_codes.csv, model_drift.csv, model_check.csv")
    print(f"worst drift-grid error of the model against the core: {worst[-1]} % at {worst[0]}, {worst[2]} V, {worst[3]} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
