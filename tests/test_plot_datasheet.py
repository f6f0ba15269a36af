"""Tests of benches/plot_datasheet.py: reading a signoff run's drift rows and burst logs, and the
model's frequency record."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import plot_datasheet as pd  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")


def run_folder(tmp_path, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for vdd in (1.08, 1.32):
            for temp in (-40, 27, 85):
                if (corner, vdd, temp) != skip:
                    lines.append(f"drift,{corner} temp={temp} vdd={vdd},{abs(temp) / 10 + vdd},%,schematic")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("\n".join(lines) + "\n")
    for number, corner in enumerate(CORNERS):
        folder = tmp_path / "spec/burst" / corner
        folder.mkdir(parents=True)
        folder.joinpath("command.log").write_text(
            f"lat_start_ns        =  {0.1 + number}\nlat_en_ns = {0.2 + number}\nlat_a_ns = {0.5 + number}\n"
            f"lat_ph1_ns = {0.7 + number}\n")
    return tmp_path


def test_drift_points_by_corner(tmp_path):
    points = pd.drift_points(run_folder(tmp_path))
    assert sorted(points) == sorted(CORNERS)
    assert (1.32, -40.0, pytest.approx(5.32)) in points["slow_cold"]
    assert len(points["typical"]) == 6


def test_drift_points_fail_without_a_corner(tmp_path):
    folder = run_folder(tmp_path)
    text = folder.joinpath("spec/values.csv").read_text()
    folder.joinpath("spec/values.csv").write_text("\n".join(line for line in text.splitlines() if "fast_hot" not in line))
    with pytest.raises(pd.PlotError):
        pd.drift_points(folder)


def test_latency_parts_in_order_and_a_missing_part_fails(tmp_path):
    folder = run_folder(tmp_path)
    parts = pd.latency_parts(folder)
    assert parts["slow_cold"]["lat_ph1_ns"] == pytest.approx(1.7)
    assert parts["typical"]["lat_start_ns"] == pytest.approx(0.1)
    folder.joinpath("spec/burst/fast_hot/command.log").write_text("lat_start_ns = 0.1\n")
    with pytest.raises(pd.PlotError):
        pd.latency_parts(folder)


def test_frequencies_need_every_code_once(tmp_path):
    path = tmp_path / "codes.csv"
    rows = [f"{corner},{code},{100 + 3 * code}" for corner in CORNERS for code in range(32)]
    path.write_text("# model record\ncorner,code,freq_mhz\n" + "\n".join(rows) + "\n")
    curves = pd.frequencies(path)
    assert dict(curves["typical"])[31] == pytest.approx(193)
    path.write_text("corner,code,freq_mhz\n" + "\n".join(rows[:-1]) + "\n")
    with pytest.raises(pd.PlotError):
        pd.frequencies(path)
    path.write_text("corner,code,freq_mhz\n" + "\n".join(rows).replace(",193", ",x") + "\n")
    with pytest.raises(pd.PlotError):
        pd.frequencies(path)
