"""Extracted gate capacitance of the capacitor bank against a hand calculation."""

import math
import os
import pathlib
import re
import subprocess

import pytest

from pecktap import tech
from pecktap.primitives.capacitor import CAPBANK_4X4

ROOT = pathlib.Path(__file__).resolve().parents[1]

# configuration whose capbank bench runs the bank
CONFIG = "signoff/primitives.toml"

MODEL = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8_lvt.pm3.spice"
EPSILON_0 = 8.8541878128e-12
SILICON_DIOXIDE = 3.9

# At tt_27 the schematic gave 0.93 of the oxide figure and the extracted bank 0.98, because the
# channel charge sits a little below the oxide while gate overlap and wiring add some back, so
# 0.85 to 1.15 holds both and still fails a bank at half or twice its drawn gate area.
BAND = (0.85, 1.15)


def model_path():
    if "PDK_ROOT" not in os.environ:
        raise ValueError("PDK_ROOT is not set, so the kit's model file cannot be found")
    return pathlib.Path(os.environ["PDK_ROOT"]) / tech.KIT / MODEL


def read_toxe(path):
    """Electrical oxide thickness of the first model card in a kit model file, in m."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no model file at {path}")
    found = re.search(r"^\+?\s*toxe\s*=\s*\{?\s*([^*}\s]+)", path.read_text(errors="replace"), re.MULTILINE)
    if found is None:
        raise ValueError(f"{path} gives no toxe")
    try:
        toxe = float(found.group(1))
    except ValueError:
        raise ValueError(f"toxe {found.group(1)!r} in {path} is not a number") from None
    if not 1e-9 <= toxe <= 1e-8:
        raise ValueError(f"toxe = {toxe:g} m in {path} is not a thin gate oxide")
    return toxe


def hand_gate_cap_ff(toxe, w, l, units):
    """Oxide capacitance of the drawn gate area, w and l in um, in fF."""
    return SILICON_DIOXIDE * EPSILON_0 / toxe * w * l * 1e-12 * units * 1e15


def read_figure(output, name="gate_cap_ff"):
    """The one positive value printed as 'name = value' or 'name=value' in a simulator's output."""
    values = re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\S+)", output)
    if len(values) != 1:
        raise ValueError(f"expected one {name} in the output, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{name} = {values[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value:g} is not a positive capacitance")
    return value


def judge(measured, hand, band=BAND):
    """Returns measured over hand, or raises when it falls outside the band."""
    ratio = measured / hand
    if not band[0] <= ratio <= band[1]:
        raise ValueError(f"gate_cap_ff = {measured:.2f} fF is {ratio:.3f} of the hand figure {hand:.2f} fF, "
                         f"outside {band[0]} to {band[1]}")
    return ratio


# parsing and judging
def test_hand_figure_of_a_worked_case():
    # 3.9 * 8.854e-12 / 4.148e-9 = 8.325e-3 F/m2, so 1 um2 of gate is 8.325 fF
    assert hand_gate_cap_ff(4.148e-9, 1.0, 1.0, 1) == pytest.approx(8.3246, rel=1e-4)
    assert hand_gate_cap_ff(4.148e-9, 2.0, 1.005, 16) == pytest.approx(267.73, rel=1e-4)


def test_kit_model_gives_toxe():
    assert read_toxe(model_path()) == pytest.approx(4.148e-9)


@pytest.mark.parametrize("text, message", [
    (None, "no model file"),
    ("* a model file\n+ tox = 4.1e-9\n", "gives no toxe"),
    ("+ toxe = {abc*mult}\n", "'abc' in .* is not a number"),
    ("+ toxe = 4.148e-6\n", "is not a thin gate oxide"),
])
def test_missing_or_garbled_model_file_fails(tmp_path, text, message):
    path = tmp_path / "model.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_toxe(path)


@pytest.mark.parametrize("output, value", [
    ("capbank tt_27: gate_cap_ff=261.82\n", 261.82),
    ("No. of Data Rows : 1\ngate_cap_ff = 2.618200e+02\n", 261.82),
])
def test_figure_is_read_from_signoff_and_ngspice_lines(output, value):
    assert read_figure(output) == pytest.approx(value)


@pytest.mark.parametrize("output, message", [
    ("", "found 0"),
    ("capbank tt_27: run failed\n", "found 0"),
    ("gate_cap_ff = nan\n", "not a positive capacitance"),
    ("gate_cap_ff = -3.1\n", "not a positive capacitance"),
    ("gate_cap_ff = 26l.8\n", "'26l.8' is not a number"),
    ("gate_cap_ff = 261.8\ngate_cap_ff = 262.0\n", "found 2"),
    ("old_gate_cap_ff = 261.8\n", "found 0"),
])
def test_missing_or_garbled_sim_output_fails(output, message):
    with pytest.raises(ValueError, match=message):
        read_figure(output)


def test_band_ends_pass_and_just_past_them_fail():
    hand = 267.73
    low, high = BAND
    assert judge(low * hand, hand) == pytest.approx(low)
    assert judge(high * hand, hand) == pytest.approx(high)
    for ratio in (low * (1 - 1e-4), high * (1 + 1e-4), 0.5, 2.0):
        with pytest.raises(ValueError, match="outside"):
            judge(ratio * hand, hand)


# simulation
def test_extracted_gate_cap_matches_the_hand_figure():
    command = ["signoff", "sim", CONFIG, "capbank", "--corner", "tt_27"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"signoff sim exited with {result.returncode}:\n{output[-3000:]}"
    measured = read_figure(result.stdout)

    # compare with the oxide capacitance of the active gates
    params = CAPBANK_4X4
    hand = hand_gate_cap_ff(read_toxe(model_path()), params.w, params.l, params.units)
    ratio = judge(measured, hand)
    print(f"gate_cap_ff = {measured:.2f} fF, hand {hand:.2f} fF, ratio {ratio:.3f}")
