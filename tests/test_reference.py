"""Constant-gm reference block."""

import pytest

from pecktap.blocks import BIAS_REF, ReferenceParams, reference, reference_subckt
from pecktap.blocks.reference import NETS, PORTS, reference_devices
from pecktap.primitives.params import ResistorParams, RingParams
from pecktap.ring_check import check

from geometry import one_net_each

@pytest.fixture(scope="module")
def drawn():
    print("drawing the reference")
    return reference(BIAS_REF)


def test_every_name_is_one_net_and_every_net_one_name(drawn):
    # the guard ring is strapped to the VSS track, so VSS is one piece of metal too
    assert one_net_each(drawn) == set(NETS)


def test_ports_are_on_the_channel_in_met2(drawn):
    top = [port for port in drawn.ports if port.layer == "met2"]
    assert sorted(port.name for port in top) == sorted(PORTS)
    assert [port.name for port in drawn.ports if port.layer == "met1"] == ["VSS"]


def test_the_ring_check_passes(drawn):
    passed, message = check(drawn.layout, drawn.cell, "p")
    print(message)
    assert passed


def test_schematic_matches_the_sizing():
    lines = reference_devices(BIAS_REF)
    text = reference_subckt(BIAS_REF)
    assert text.splitlines()[2] == ".subckt bias_ref VDD VSS IBIAS_TEST VBN VBP VCN VCP"
    count = lambda prefix: sum(line.startswith(prefix) for line in lines)

    # k = 4: four fingers of M2 for the diode's one, two stripes each
    assert count("XM2_X2_") == 4 * count("XN_VBN_") == 8
    # the pfet mirror is 1:1, its resistor side a diode and only its other side cascoded
    assert count("XP_VBP_") == count("XP_X4_") == count("XP4C_VBN_") // 2 == 8
    assert all(line.split()[1:4] == ["VBP", "VBP", "VDD"] for line in lines if line.startswith("XP_VBP_"))
    assert not any(line.startswith("XP3C_") for line in lines)
    assert count("XR_R1 ") == 1 and count("XR_DUMMY") == 2
    assert "XR_R1 S2 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.6" in lines
    assert count("XC_") == 16 + 20
    assert all(" m=" not in line for line in lines)


@pytest.mark.parametrize("changes, error, message", [
    ({"name": "bias ref"}, ValueError, "plain identifier"),
    ({"resistor": "r"}, ValueError, "resistor must be ResistorParams"),
    ({"decap": 3}, ValueError, "decap must be CapParams"),
    ({"ring": "p"}, ValueError, "ring must be RingParams"),
    ({"ring": RingParams(kind="n", net="VSS")}, ValueError, "p ring on VSS"),
    ({"ring": RingParams(kind="p", net="GND")}, ValueError, "p ring on VSS"),
])
def test_bad_references_are_refused(changes, error, message):
    with pytest.raises(error, match=message):
        ReferenceParams(**changes)


def test_a_longer_resistor_still_routes():
    params = ReferenceParams(name="ref_long", resistor=ResistorParams("ref_long_r", w=1.41, l=8.005, stripes=3))
    drawn = reference(params)
    assert sorted(port.name for port in drawn.ports if port.layer == "met2") == sorted(PORTS)


def test_reference_needs_its_params():
    with pytest.raises(TypeError):
        reference("bias_ref")
