"""Tests of benches/model_fit.py and of the model in Icarus (benches/model.py's run_model)."""

import json
import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
import model_records  # noqa: E402
import model_fit as mf  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KNOWN = {"IBASE_UA": 2.0, "ILSB_UA": 0.2, "IVDD_UA": 5.0, "QSTAGE_FC": 4.0, "TFIXED_NS": 0.05,
         "VDD_FIT_V": 1.2, "TEMP_FIT_C": 27.0}
DRIFT = {"CURRENT_TC_PPM": -800.0, "CHARGE_VDD_EXP": 0.7, "CHARGE_TC_PPM": 1500.0}


def line(code, vdd, temp, current, freq):
    return f"model point code {code} vdd {vdd} temp {temp} current_ua {current} freq_mhz {freq}"


def points_of(params, codes, vdd=1.2, temp=27.0, grid=()):
    """Bench lines from a known model: its current and frequency at each code, the supply points,
    and the held code 11 at each (vdd, temp) of grid."""
    rows = [line(c, vdd, temp, mf.model_current_ua(params, c), mf.model_freq_mhz(params, c)) for c in codes]
    rows += [line(0, vdd * f, temp, mf.model_current_ua(params, 0, vdd * f), 0) for f in (0.95, 1.05)]
    rows += [line(11, v, t, mf.model_current_ua(params, 11, v, t), mf.model_freq_mhz(params, 11, v, t)) for v, t in grid]
    return "\n".join(rows)


def test_frequency_of_a_known_current_and_charge():
    # 14 uA on 1 fC: td = 1/14 ns, f = 1 GHz
    params = dict(KNOWN, IBASE_UA=14.0, ILSB_UA=0.0, IVDD_UA=0.0, QSTAGE_FC=1.0, TFIXED_NS=0.0)
    assert mf.model_freq_mhz(params, 5) == pytest.approx(1000.0)
    assert mf.model_freq_mhz(dict(params, TFIXED_NS=1 / 14), 5) == pytest.approx(500.0)


def test_parse_points_of_a_bench_log():
    points = mf.parse_points((CASES / "model_points.log").read_text())
    assert len(points) == 7
    assert points[0] == mf.Point(0, 1.2, 27.0, 7.59768, 124.053)
    assert [p.freq_mhz for p in points if p.vdd != 1.2] == [0, 0]


def test_parse_points_fails_on_a_garbled_or_missing_line():
    with pytest.raises(mf.FitError, match="garbled"):
        mf.parse_points("model point code 3 vdd 1.2 temp 27 current_ua\n")
    with pytest.raises(mf.FitError, match="no points"):
        mf.parse_points("Doing analysis at TEMP = 27\n")
    with pytest.raises(mf.FitError, match="no current"):
        mf.parse_points(line(3, 1.2, 27, -1.0, 100))
    with pytest.raises(mf.FitError, match="code"):
        mf.parse_points(line(32, 1.2, 27, 1.0, 100))


def test_fit_gives_back_the_known_terms():
    params = mf.fit(mf.parse_points(points_of(KNOWN, (0, 31, 8, 16))), 1.2, 27.0)
    for key, value in KNOWN.items():
        assert params[key] == pytest.approx(value, rel=1e-9), key


def test_fit_keeps_the_sign_of_the_supply_share():
    params = mf.fit(mf.parse_points(points_of(dict(KNOWN, IBASE_UA=9.0, IVDD_UA=-2.0), (0, 31))), 1.2, 27.0)
    assert params["IVDD_UA"] == pytest.approx(-2.0)
    assert params["IBASE_UA"] == pytest.approx(9.0)


def test_fit_fails_without_a_fit_code_or_a_supply_point():
    with pytest.raises(mf.FitError, match="fit codes"):
        mf.fit(mf.parse_points(points_of(KNOWN, (0, 8))), 1.2, 27.0)
    text = "\n".join(row for row in points_of(KNOWN, (0, 31)).splitlines() if "vdd 1.26" not in row)
    with pytest.raises(mf.FitError, match="higher supply"):
        mf.fit(mf.parse_points(text), 1.2, 27.0)


def test_fit_drift_gives_back_the_known_terms():
    known = dict(KNOWN, **DRIFT)
    grid = [(v, t) for v in (1.08, 1.2, 1.32) for t in (-40, 27, 85)]
    points = mf.parse_points(points_of(known, (0, 31), grid=grid))
    drift = mf.fit_drift(points, mf.fit(points, 1.2, 27.0), 11)
    for key, value in DRIFT.items():
        assert drift[key] == pytest.approx(value, rel=1e-6), key
    assert mf.model_freq_mhz(drift, 11, 1.08, -40) == pytest.approx(mf.model_freq_mhz(known, 11, 1.08, -40))


def test_fit_drift_fails_without_other_supplies():
    points = mf.parse_points(points_of(KNOWN, (0, 31), grid=[(1.2, 27), (1.2, -40)]))
    with pytest.raises(mf.FitError, match="other supplies"):
        mf.fit_drift(points, mf.fit(points, 1.2, 27.0), 11)


def burst(label, code, ph1, ph2, freq=160.0):
    return f"burst {label} code {code} ph1 {ph1} ph2 {ph2} freq_mhz {freq} latency_ns 0.7"


def bursts_text(extra):
    return "\n".join([burst("code", c, 32, 32) for c in range(32)] + extra)


def test_worst_edges_in_both_orders():
    for extra in ([burst("spaced", 11, 31, 32), burst("drained", 11, 33, 34)],
                  [burst("drained", 11, 33, 34), burst("spaced", 11, 31, 32)]):
        assert mf.worst_edges(mf.parse_bursts(bursts_text(extra))) == 34
    for extra in ([burst("a", 11, 32, 30), burst("b", 11, 33, 32)], [burst("b", 11, 33, 32), burst("a", 11, 32, 30)]):
        assert mf.worst_edges(mf.parse_bursts(bursts_text(extra))) == 30
    assert mf.worst_edges(mf.parse_bursts(bursts_text([burst("cut", 11, 14, 13)]))) == 32


def test_parse_bursts_fails_on_a_garbled_line_or_a_missing_code():
    with pytest.raises(mf.FitError, match="garbled"):
        mf.parse_bursts(bursts_text(["burst spaced code 11 ph1 32"]))
    with pytest.raises(mf.FitError, match="each code"):
        mf.parse_bursts("\n".join(burst("code", c, 32, 32) for c in range(31)))


def test_worst_error_in_both_orders():
    measured = {8: 100.0, 16: 200.0}
    assert mf.worst_error({8: 101.0, 16: 194.0}, measured) == (16, pytest.approx(3.0))
    assert mf.worst_error({8: 97.0, 16: 202.0}, measured) == (8, pytest.approx(3.0))
    with pytest.raises(mf.FitError, match="code 16"):
        mf.worst_error({8: 101.0}, measured)


def test_the_model_in_icarus(tmp_path, monkeypatch):
    # frequency from its equation at every code, 32 edges a burst, ring over 32 on rclk
    monkeypatch.chdir(ROOT)
    params = dict(KNOWN, LATENCY_NS=0.7, VDD_V=1.2, TEMP_C=27.0)
    bursts = mf.parse_bursts(model.run_model(params, 11, tmp_path))
    for code, freq in mf.model_freqs(bursts).items():
        assert freq == pytest.approx(mf.model_freq_mhz(params, code), rel=1e-6)
    assert {(b.ph1, b.ph2) for b in bursts if b.label != "cut"} == {(32, 32)}
    assert {b.label for b in bursts} >= {"spaced", "drained", "after_drain", "after_init", "after_test"}
    assert all(math.isclose(b.latency_ns, 0.7, abs_tol=1e-6) for b in bursts if b.label == "code")
    test_line = next(row for row in (tmp_path / "model.log").read_text().splitlines() if row.startswith("test "))
    ph1, rclk = int(test_line.split()[2]), int(test_line.split()[4])
    assert rclk > 0 and abs(ph1 / rclk - 32) < 1


def test_the_model_fails_without_its_source(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(model.ModelError):
        model.run_model(dict(KNOWN), 11, tmp_path)


def write_record(folder, corner, params, points):
    path = folder / corner / "spec" / "model" / corner / "model_parameters.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"corner": corner, "trim_code": 11, "parameters": params, "points": points}))


def test_model_records_from_known_parameters(tmp_path, monkeypatch):
    # the core's grid points made by the same model: every check error is 0
    monkeypatch.chdir(ROOT)
    params = dict(KNOWN, **DRIFT, LATENCY_NS=0.7, VDD_V=1.2, TEMP_C=27.0)
    grid = [(v, t) for v in (1.08, 1.2, 1.32) for t in (-40.0, 27.0, 85.0)]
    points = [{"code": 11, "vdd": v, "temp": t, "current_ua": 1.0, "freq_mhz": mf.model_freq_mhz(params, 11, v, t)}
              for v, t in grid]
    for corner in model_records.CORNERS:
        write_record(tmp_path, corner, params, points)
    assert model_records.main([str(tmp_path), "--commit", "abc1234"]) == 0
    codes = (tmp_path / "model_codes.csv").read_text().splitlines()
    assert codes[0].startswith("# from the model") and "abc1234" in codes[0] and codes[1] == "corner,code,freq_mhz"
    assert len(codes) == 2 + 3 * 32
    assert float(codes[2 + 31].split(",")[2]) == pytest.approx(mf.model_freq_mhz(params, 31), rel=1e-4)
    drift = (tmp_path / "model_drift.csv").read_text().splitlines()
    assert drift[1] == "corner,vdd,temp,freq_mhz" and len(drift) == 2 + 3 * 9
    check = (tmp_path / "model_check.csv").read_text().splitlines()[2:]
    assert {row.split(",")[-1] for row in check} <= {"0.00", "-0.00"}


def test_model_records_fail_without_a_drift_fit(tmp_path):
    for corner in model_records.CORNERS:
        write_record(tmp_path, corner, dict(KNOWN), [])
    assert model_records.main([str(tmp_path)]) == 1
    (tmp_path / "typical" / "spec" / "model" / "typical" / "model_parameters.json").write_text("{garbled")
    assert model_records.main([str(tmp_path)]) == 1
