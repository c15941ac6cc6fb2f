"""The res_xhigh_po coefficient applied by hand, against the kit's equations."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bias_study  # noqa: E402
from pecktap import coefficient  # noqa: E402

MODELS = pathlib.Path(bias_study.KIT) / "continuous/models_resistors.spice"

# one 1.41 um stripe, 4 um long, at tt: body and heads by the kit's equations
W, L = 1.41, 4.0
BODY = 2000.0 * (L - 0.0592) / (W - 0.056)
HEADS = 2 * 188.2 / (W - 0.056 + 1.41)

STRIPE = """V1 a 0 0.1
X1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4
.control
op
let r_ohm = 0.1 / (-i(V1))
print r_ohm
.endc
.end
"""


def hand(temp):
    """The stripe with the body's and the heads' coefficients of the kit's model file, typed out."""
    delta = temp - 25.0
    body = 1 + (-1.47e-3 - 5e-7 * 2000.0) * delta + 2.7e-6 * delta ** 2
    heads = 1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2
    return BODY * body + HEADS * heads


def _stripe(folder, temp, view):
    return bias_study.run(folder, "one stripe", bias_study.header("tt", temp, "typical"), "", STRIPE,
                          view)["r_ohm"][0]


@pytest.mark.parametrize("temp", [85, -40])
def test_a_scaled_stripe_follows_the_hand_formula(tmp_path, temp):
    scaled = _stripe(tmp_path / "tc", temp, "tc")
    flat = _stripe(tmp_path / "flat", temp, "flat")
    print(f"{temp} C: {scaled:.1f} Ohm scaled, {hand(temp):.1f} Ohm by hand, {flat:.1f} Ohm as simulated")
    # a swapped sign of tc1 is 30% off at either temperature
    assert scaled == pytest.approx(hand(temp), rel=2e-3)
    # the simulator alone leaves the body flat, which is why the check exists
    assert flat == pytest.approx(BODY + HEADS, rel=3e-3)


def test_the_hand_formula_tells_the_signs_apart():
    assert hand(85) < BODY + HEADS < hand(-40)
    assert hand(85) == pytest.approx(5141, abs=2)
    assert hand(-40) == pytest.approx(6954, abs=2)


def test_the_scaled_body_model_has_no_coefficients_left():
    scaled = coefficient.scale_models(MODELS.read_text(), 85)
    assert scaled.count(".model resbody r tc1 = 0 tc2 = 0 tnom = 25") == 1
    assert "rbody t1 t2 resbody r = {(1 + (-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(60)" in scaled
    # nothing but the xhigh body is touched
    assert len(scaled.splitlines()) == len(MODELS.read_text().splitlines())


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  other_po "), "one sky130"),
    (lambda text: text.replace(".model resbody r tc1", "* .model resbody r tc1"), "one resbody model"),
    (lambda text: text.replace("tc2 = 2.7e-6 tnom = 25", "tnom = 25"), "no tc2"),
    (lambda text: text.replace("rbody t1 t2 resbody r = {", "rbody t1 t2 resbody {"), "one rbody line"),
])
def test_a_garbled_model_file_is_refused(garble, message):
    with pytest.raises(coefficient.CoefficientError, match=message):
        coefficient.scale_models(garble(MODELS.read_text()), 85)


def test_a_header_needs_one_resistor_include_and_a_temperature(tmp_path):
    head = bias_study.header("tt", 85, "typical")
    with pytest.raises(coefficient.CoefficientError, match="include of models_resistors"):
        coefficient.scale_header(head.replace("models_resistors.spice", "models_other.spice"), tmp_path)
    with pytest.raises(coefficient.CoefficientError, match="include of models_resistors"):
        coefficient.scale_header(head + head, tmp_path)
    with pytest.raises(coefficient.CoefficientError, match=r"\.temp line"):
        coefficient.scale_header(head.replace(".temp 85", ""), tmp_path)
    moved = head.replace(str(bias_study.KIT), str(tmp_path / "nokit"))
    with pytest.raises(coefficient.CoefficientError, match="no file"):
        coefficient.scale_header(moved, tmp_path)


def _main(tmp_path, bench_text, header=True, netlist=True):
    bench = tmp_path / "bench.sp"
    bench.write_text(bench_text)
    (tmp_path / "header.sp").write_text(bias_study.header("tt", 27, "typical"))
    (tmp_path / "cells.sp").write_text("* no cells\n")
    argv = [str(bench), "--folder", str(tmp_path / "run")]
    argv += ["--header", str(tmp_path / ("header.sp" if header else "missing.sp"))]
    argv += ["--netlist", str(tmp_path / ("cells.sp" if netlist else "missing.sp"))]
    (tmp_path / "run").mkdir(exist_ok=True)
    return coefficient.main(argv)


def test_the_command_prints_the_bench_figures(tmp_path, capsys):
    assert _main(tmp_path, "* stripe\n" + STRIPE) == 0
    assert "r_ohm = 5" in capsys.readouterr().out


@pytest.mark.parametrize("text, reason", [
    ("* nothing printed\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", "printed no figures"),
    ("* broken\nV1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n", "ngspice failed"),
    ("V1 a 0 1\n", "no title line"),
])
def test_the_command_fails_on_a_bad_run(tmp_path, capsys, text, reason):
    assert _main(tmp_path, text) == 1
    assert reason in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["header", "netlist"])
def test_the_command_needs_its_inputs(tmp_path, missing):
    with pytest.raises(SystemExit):
        _main(tmp_path, "* stripe\n" + STRIPE, **{missing: False})


def test_a_run_takes_the_kits_ngspice_settings(tmp_path):
    lines = coefficient.kit_init()
    print(f"the kit's settings: {lines}")
    assert "set ngbehavior=hsa" in lines
    coefficient.run("* one resistor\nR1 a 0 1k\nV1 a 0 1\n.op\n.end\n", tmp_path)
    written = (tmp_path / ".spiceinit").read_text().splitlines()
    assert written[:len(lines)] == lines and written[-1] == "set num_threads=1"
    assert "Compatibility modes selected: hs" in (tmp_path / "ngspice.log").read_text()


def test_a_kit_without_its_settings_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(coefficient.CoefficientError, match="no file"):
        coefficient.kit_init()
    spinit = tmp_path / "nokit/libs.tech/ngspice/spinit"
    spinit.parent.mkdir(parents=True)
    spinit.write_text("set ng_nomodcheck\n")
    with pytest.raises(coefficient.CoefficientError, match="sets no ngbehavior=hsa"):
        coefficient.kit_init(tmp_path)
