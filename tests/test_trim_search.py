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


def search(tmp_path, f0, fstep, fcurve=0.0, guess=False):
    text = CASE.read_text()
    text = re.sub(r"(?m)^\.param f0=\S+ fstep=\S+ fcurve=\S+$", f".param f0={f0:g} fstep={fstep:g} fcurve={fcurve:g}", text)
    text = text.replace("TRIM_SEARCH", str(ROOT / "benches" / "trim_search.inc"))
    if guess:
        text = text.replace("* TRIM_GUESS", "set trim_guess")
    deck = tmp_path / "trim_known.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    out = done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^\s*(?:const\.)?(trim_code|trim_fmhz)\s*=\s*(\S+)", out))
    return out, {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("guess", [False, True])
@pytest.mark.parametrize("f0, fstep, code", [
    (131e6, 2.1e6, 14),   # f(13) = 158.3, f(14) = 160.4: the neighbour above is nearer
    (132e6, 2.1e6, 13),   # f(13) = 159.3, f(14) = 161.4: the code below is nearer
    (100e6, 0.5e6, 31),   # every code below 160 MHz: the top code
    (170e6, 1.0e6, 0),    # every code above 160 MHz: the bottom code
])
def test_search_finds_the_nearest_code(tmp_path, f0, fstep, code, guess):
    out, found = search(tmp_path, f0, fstep, guess=guess)
    assert "Error" not in out
    assert found["trim_code"] == code
    assert found["trim_fmhz"] == pytest.approx((f0 + fstep * code) / 1e6, abs=0.05)


@pytest.mark.parametrize("guess", [False, True])
def test_a_curved_span_walks_from_the_interpolated_code(tmp_path, guess):
    # f(19) = 156.1 MHz, f(20) = 161.0 MHz; interpolation between codes 0 and 31 guesses 14
    out, found = search(tmp_path, 101e6, 1e6, 0.1e6, guess=guess)
    assert "Error" not in out
    assert found["trim_code"] == 20
    assert found["trim_fmhz"] == pytest.approx(161.0, abs=0.05)


@pytest.mark.parametrize("guess", [False, True])
def test_a_span_curved_the_other_way_walks_down(tmp_path, guess):
    # f(22) = 158.96 MHz, f(23) = 160.26 MHz; interpolation guesses 28, where f = 164.96 MHz
    out, found = search(tmp_path, 100e6, 4e6, -0.06e6, guess=guess)
    assert "Error" not in out
    assert found["trim_code"] == 23
    assert found["trim_fmhz"] == pytest.approx(160.26, abs=0.05)


def test_the_guess_measures_the_pair_over_the_full_window_only(tmp_path):
    # codes 0 and 31 over one period each, then the pair 13 and 14 over four
    out, found = search(tmp_path, 131e6, 2.1e6, guess=True)
    assert found["trim_code"] == 14
    assert len(re.findall(r"(?m)^\s*trim_tm\s*=", out)) == 4
    assert len(re.findall(r"condition met: stop\s+when time", out)) == 2


def test_frequency_is_not_off_by_two(tmp_path):
    out, found = search(tmp_path, 115e6, 3e6)  # f(15) = 160.0 MHz exactly
    assert found["trim_code"] == 15
    assert found["trim_fmhz"] == pytest.approx(160.0, abs=0.05)


@pytest.mark.parametrize("guess", [False, True])
def test_a_silent_node_fails(tmp_path, guess):
    out, found = search(tmp_path, 0, 0, guess=guess)  # no crossing: the measure finds nothing
    assert "Error: trim search" in out
    assert "trim_code" not in found
