"""Fit of the hawburstclock model to the core's points, and its comparison with them.

The model's stage delay is td = QSTAGE / I + TFIXED and its frequency 1 / (14 td), with
I = IBASE + code ILSB + IVDD the starve current of one ring stage (TFIXED = 0 gives
f = I / (14 QSTAGE)). The core bench (benches/model.sp) gives, for each point, that
current at the operating point (ring at rest) and, for most points, the ring's frequency.
"""

import math
import re
from dataclasses import dataclass

FIT_CODES = (0, 31)
BURST_EDGES = 32
SUPPLY_STEP = 0.05
NUMBER = r"([-+0-9.eE]+|nan|inf)"
POINT = re.compile(rf"^model point code {NUMBER} vdd {NUMBER} temp {NUMBER} current_ua {NUMBER} freq_mhz {NUMBER}\s*$")
BURST = re.compile(rf"^burst (\w+) code (\d+) ph1 (\d+) ph2 (\d+) freq_mhz {NUMBER} latency_ns {NUMBER}\s*$")


class FitError(Exception):
    """The points or the model's output cannot give a result."""


@dataclass(frozen=True)
class Point:
    code: int
    vdd: float
    temp: float
    current_ua: float
    freq_mhz: float


@dataclass(frozen=True)
class Burst:
    label: str
    code: int
    ph1: int
    ph2: int
    freq_mhz: float
    latency_ns: float


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise FitError(f"not a finite number: {text}")
    return value


def whole(text, low=0, high=31):
    value = number(text)
    if value != round(value) or not low <= value <= high:
        raise FitError(f"not a code from {low} to {high}: {text}")
    return int(round(value))


def parse_points(text):
    """The points that benches/model.sp printed."""
    points = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("model point"):
            match = POINT.match(line)
            if not match:
                raise FitError(f"garbled line: {line}")
            code, vdd, temp, current, freq = match.groups()
            points.append(Point(whole(code), number(vdd), number(temp), number(current), number(freq)))
    if not points:
        raise FitError("the bench printed no points")
    for point in points:
        if point.current_ua <= 0 or point.freq_mhz < 0:
            raise FitError(f"a point has no current or a negative frequency: {point}")
    return points


def near(first, second):
    return abs(first - second) < 1e-6


def single(points, what):
    if len(points) != 1:
        raise FitError(f"{len(points)} points {what}, not one")
    return points[0]


def corner_points(points, vdd, temp):
    """Points with a frequency at the corner's own supply and temperature, by code."""
    found = {}
    for point in points:
        if near(point.vdd, vdd) and near(point.temp, temp) and point.freq_mhz > 0:
            if point.code in found:
                raise FitError(f"code {point.code} measured twice at the corner")
            found[point.code] = point
    return found


def stage_delay_ns(freq_mhz):
    """A ring stage's delay, td = 1 / (14 f)."""
    return 1e3 / (14 * freq_mhz)


def fit(points, vdd, temp):
    """The model's terms at the corner, from codes 0 and 31 and the supply points (code 0 at the
    corner's supply less and more SUPPLY_STEP, no frequency). IVDD_UA is the supply-proportional
    part of the current, vdd dI/dvdd. The stage delay is td = QSTAGE / I + TFIXED, fitted exactly
    at the two codes: the current sets most of it, the rest is the stage's own switching time."""
    corner = corner_points(points, vdd, temp)
    missing = [code for code in FIT_CODES if code not in corner]
    if missing:
        raise FitError(f"no point at the corner for the fit codes {missing}")
    low = single([p for p in points if p.code == 0 and near(p.vdd, vdd * (1 - SUPPLY_STEP)) and near(p.temp, temp)],
                 "at the lower supply")
    high = single([p for p in points if p.code == 0 and near(p.vdd, vdd * (1 + SUPPLY_STEP)) and near(p.temp, temp)],
                  "at the higher supply")
    first, last = (corner[code] for code in FIT_CODES)
    if last.current_ua <= first.current_ua or last.freq_mhz <= first.freq_mhz:
        raise FitError(f"code {last.code} is not above code {first.code} in current and frequency")
    ivdd = vdd * (high.current_ua - low.current_ua) / (high.vdd - low.vdd)
    ilsb = (last.current_ua - first.current_ua) / (last.code - first.code)
    ibase = first.current_ua - first.code * ilsb - ivdd
    qstage = ((stage_delay_ns(first.freq_mhz) - stage_delay_ns(last.freq_mhz))
              / (1 / first.current_ua - 1 / last.current_ua))
    tfixed = stage_delay_ns(last.freq_mhz) - qstage / last.current_ua
    return {"IBASE_UA": ibase, "ILSB_UA": ilsb, "IVDD_UA": ivdd, "QSTAGE_FC": qstage, "TFIXED_NS": tfixed,
            "VDD_FIT_V": vdd, "TEMP_FIT_C": temp}


def model_current_ua(params, code, vdd=None, temp=None):
    """The model's ring current, as model/hawburstclock.sv computes it."""
    vdd = params["VDD_FIT_V"] if vdd is None else vdd
    temp = params["TEMP_FIT_C"] if temp is None else temp
    base = params["IBASE_UA"] + code * params["ILSB_UA"] + params["IVDD_UA"] * vdd / params["VDD_FIT_V"]
    return base * (1 + 1e-6 * params.get("CURRENT_TC_PPM", 0.0) * (temp - params["TEMP_FIT_C"]))


def model_freq_mhz(params, code, vdd=None, temp=None):
    """The model's frequency, as model/hawburstclock.sv computes it."""
    vdd = params["VDD_FIT_V"] if vdd is None else vdd
    temp = params["TEMP_FIT_C"] if temp is None else temp
    charge = (params["QSTAGE_FC"] * (vdd / params["VDD_FIT_V"]) ** params.get("CHARGE_VDD_EXP", 0.0)
              * (1 + 1e-6 * params.get("CHARGE_TC_PPM", 0.0) * (temp - params["TEMP_FIT_C"])))
    delay = charge / model_current_ua(params, code, vdd, temp) + params.get("TFIXED_NS", 0.0)
    return 1e3 / (14 * delay)


def fit_drift(points, params, code):
    """Supply and temperature terms at the held code, from its points on the corner's own supply
    (other temperatures) and at its own temperature (other supplies): CURRENT_TC_PPM from the
    currents, then CHARGE_VDD_EXP and CHARGE_TC_PPM from each point's stage charge over the
    charge at the corner, I (td - TFIXED)."""
    vdd, temp = params["VDD_FIT_V"], params["TEMP_FIT_C"]
    held = [p for p in points if p.code == code and p.freq_mhz > 0]
    anchor = single([p for p in held if near(p.vdd, vdd) and near(p.temp, temp)], "at the corner for the held code")
    by_temp = [p for p in held if near(p.vdd, vdd) and not near(p.temp, temp)]
    by_vdd = [p for p in held if near(p.temp, temp) and not near(p.vdd, vdd)]
    if not by_temp or not by_vdd:
        raise FitError("the drift fit needs points at other temperatures and at other supplies")
    drift = dict(params, CHARGE_VDD_EXP=0.0, CHARGE_TC_PPM=0.0)
    drift["CURRENT_TC_PPM"] = 1e6 * (sum((p.temp - temp) * (p.current_ua / anchor.current_ua - 1) for p in by_temp)
                                     / sum((p.temp - temp) ** 2 for p in by_temp))

    def charge(point):
        current = model_current_ua(drift, code, point.vdd, point.temp)
        return current * (stage_delay_ns(point.freq_mhz) - params["TFIXED_NS"])

    ratio = {point: charge(point) / charge(anchor) for point in by_temp + by_vdd}
    if min(ratio.values()) <= 0:
        raise FitError("a point's stage delay is below the fixed share")
    drift["CHARGE_VDD_EXP"] = (sum(math.log(p.vdd / vdd) * math.log(ratio[p]) for p in by_vdd)
                               / sum(math.log(p.vdd / vdd) ** 2 for p in by_vdd))
    drift["CHARGE_TC_PPM"] = 1e6 * (sum((p.temp - temp) * (ratio[p] - 1) for p in by_temp)
                                    / sum((p.temp - temp) ** 2 for p in by_temp))
    return drift


def parse_bursts(text):
    """The bursts that model/model_tb.sv printed; every code from 0 to 31 once under "code"."""
    bursts = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("burst"):
            match = BURST.match(line)
            if not match:
                raise FitError(f"garbled line: {line}")
            label, code, ph1, ph2, freq, latency = match.groups()
            bursts.append(Burst(label, whole(code), int(ph1), int(ph2), number(freq), number(latency)))
    codes = sorted(burst.code for burst in bursts if burst.label == "code")
    if codes != list(range(32)):
        raise FitError("the model printed no burst, or not one at each code")
    return bursts


def worst_edges(bursts, left_out=("cut",)):
    """The edge count farthest from 32 over both phases of every burst (a cut burst left out)."""
    counts = [count for burst in bursts if burst.label not in left_out for count in (burst.ph1, burst.ph2)]
    if not counts:
        raise FitError("no burst to count")
    return max(counts, key=lambda count: abs(count - BURST_EDGES))


def model_freqs(bursts):
    """The model's frequency at each code, MHz."""
    return {burst.code: burst.freq_mhz for burst in bursts if burst.label == "code"}


def worst_error(model, measured):
    """(code, %) of the largest |model f / transistor f - 1| over the measured codes."""
    if not measured:
        raise FitError("no code to compare")
    errors = []
    for code, freq in sorted(measured.items()):
        if code not in model or model[code] <= 0 or freq <= 0:
            raise FitError(f"no frequency to compare at code {code}")
        errors.append((code, 100 * abs(model[code] / freq - 1)))
    return max(errors, key=lambda item: item[1])
