"""Tests of benches/trim_search.inc (the trim search) on a stand-in with a known answer.

Each case runs ngspice on tests/cases/trim_known.sp, an oscillator whose frequency is
f0 + fstep * code + fcurve * code^2, and checks the code and frequency that the search leaves.
"""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "trim_known.sp"


def search(tmp_path, f0, fstep, fcurve=0.0):
    text = CASE.read_text()
    text = re.sub(r"(?m)^\.param f0=\S+ fstep=\S+ fcurve=\S+$", f".param f0={f0:g} fstep={fstep:g} fcurve={fcurve:g}", text)
    text = text.replace("TRIM_SEARCH", str(ROOT / "benches" / "trim_search.inc"))
    deck = tmp_path / "trim_known.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    out = done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^\s*(?:const\.)?(trim_code|trim_fmhz)\s*=\s*(\S+)", out))
    return out, {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("f0, fstep, code", [
    (131e6, 2.1e6, 14),   # f(13) = 158.3, f(14) = 160.4: the neighbour above is nearer
    (132e6, 2.1e6, 13),   # f(13) = 159.3, f(14) = 161.4: the code below is nearer
    (100e6, 0.5e6, 31),   # every code below 160 MHz: the top code
    (170e6, 1.0e6, 0),    # every code above 160 MHz: the bottom code
])
def test_search_finds_the_nearest_code(tmp_path, f0, fstep, code):
    out, found = search(tmp_path, f0, fstep)
    assert "Error" not in out
    assert found["trim_code"] == code
    assert found["trim_fmhz"] == pytest.approx((f0 + fstep * code) / 1e6, abs=0.05)


def test_a_curved_span_walks_from_the_interpolated_code(tmp_path):
    # f(19) = 156.1 MHz, f(20) = 161.0 MHz; interpolation between codes 0 and 31 guesses 14
    out, found = search(tmp_path, 101e6, 1e6, 0.1e6)
    assert "Error" not in out
    assert found["trim_code"] == 20
    assert found["trim_fmhz"] == pytest.approx(161.0, abs=0.05)


def test_frequency_is_not_off_by_two(tmp_path):
    out, found = search(tmp_path, 115e6, 3e6)  # f(15) = 160.0 MHz exactly
    assert found["trim_code"] == 15
    assert found["trim_fmhz"] == pytest.approx(160.0, abs=0.05)


def test_a_silent_node_fails(tmp_path):
    out, found = search(tmp_path, 0, 0)  # no crossing: the measure finds nothing
    assert "Error: trim search" in out
    assert "trim_code" not in found
