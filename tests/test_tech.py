"""Tech rules against the kit's own decks."""

import os
import pathlib
import re

import pytest

from pecktap import tech

KIT_TECH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
MAGIC = KIT_TECH / "magic" / "sky130A.tech"
KLAYOUT = KIT_TECH / "klayout" / "drc" / "sky130A_mr.drc"

# Rules that no DRC statement names: Magic draws these layers itself when it
# writes GDS, so the value is the last number of a statement in the layer's
# cifoutput section, a grow or the size, border and spacing of its slots
GENERATED = {
    "licon.15": ("layer NPC pc", "grow 100"),
    "lvtn.4b": ("layer LVTN", "grow 180"),
    "rpm.3": ("layer URPM", "bloat-all uhrpoly xpc grow 200"),
    "rpm.4": ("or xhrpoly,uhrpoly,xpc", "grow 110"),
    "rpm.5": ("layer NPC xpc,xhrpoly,uhrpoly", "grow 95"),
    "licon.1b": ("layer CONT xpc", "slots 80 190"),
    "licon.2c": ("layer CONT xpc", "slots 80 190 520"),
    "licon.1c": ("layer CONT xpc", "slots 80 190 520 80 2000"),
}

# Magic's names for the layers as it reads GDS
MAGIC_LAYERS = {
    "nwell": "NWELL", "diff": "DIFF", "tap": "TAP", "poly": "POLY", "licon": "CONT",
    "npc": "NPC", "urpm": "URPM", "poly_res": "POLYRES", "nsdm": "NSDM", "psdm": "PSDM", "lvtn": "LVTN", "li": "LI",
    "li_label": "LITXT", "mcon": "MCON", "met1": "MET1", "met1_label": "MET1TXT",
    "met1_pin": "MET1PIN", "via": "VIA1", "met2": "MET2", "met2_label": "MET2TXT", "met2_pin": "MET2PIN",
}


def _numbers(text):
    return {float(value) for value in re.findall(r"(?<![\w.])(\d+(?:\.\d+)?)", text)}


def _stated(rule):
    """Values that the kit's decks give next to the rule's name."""
    values = set()
    names = [part.strip() for part in rule.kit_rule.split("+")]
    magic = MAGIC.read_text().splitlines()
    for index, line in enumerate(magic):
        if f"({rule.kit_rule})" in line:
            nearby = " ".join(magic[max(0, index - 2):index + 1])
            values |= {value / 1000 for value in _numbers(nearby)}
            values |= {value / 1e6 for value in _numbers(nearby)}
            values |= _numbers(nearby)
    for line in KLAYOUT.read_text().splitlines():
        if any(f'"{name} ' in line or f'"{name}"' in line for name in names):
            values |= _numbers(line)
    return values


@pytest.mark.parametrize("key", sorted(tech.RULES))
def test_rule_value_is_the_kits(key):
    rule = tech.RULES[key]
    if rule.kit_rule in GENERATED:
        layer, statement = GENERATED[rule.kit_rule]
        text = " ".join(re.sub(r"#.*", "", MAGIC.read_text()).split())
        start = text.index(layer)
        assert statement in text[start:start + 200]
        assert float(statement.split()[-1]) / 1000 == pytest.approx(rule.value)
        return
    values = _stated(rule)
    assert values, f"{rule.kit_rule} is named nowhere in the kit's Magic tech file or KLayout deck"
    assert any(abs(value - rule.value) < 1e-9 for value in values), \
        f"{key}: {rule.value} is not the value stated for {rule.kit_rule}"


def test_layers_are_the_kits():
    stated = {}
    for line in MAGIC.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "calma" and words[2].isdigit():
            stated.setdefault(words[1], set()).add((int(words[2]), int(words[3])))
    assert set(MAGIC_LAYERS) == set(tech.LAYERS)
    for name, magic_name in MAGIC_LAYERS.items():
        assert tech.LAYERS[name] in stated[magic_name], name


def test_resistor_widths_are_the_kits():
    models = (KIT_TECH / "combined" / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text()
    magic = " ".join(MAGIC.read_text().replace("\\\n", " ").split())
    for w in tech.XHIGH_PO_WIDTHS:
        name = tech.xhigh_po_model(w)
        assert re.search(rf"^\.subckt {name} r0 r1 sub .*\n.* w={w:.2f} ", models, re.MULTILINE), name

        # Magic extracts that subcircuit from uhrpoly of this width
        assert f"device rsubcircuit {name} uhrpoly xpc nwell,pwell,space/w error w>{w - 0.01:.2f} w<{w + 0.01:.2f}" \
            in magic, name
    with pytest.raises(ValueError, match="not a width that the kit models"):
        tech.xhigh_po_model(1.0)


def test_devices_and_grid():
    assert tech.device("nfet_01v8_lvt").min_l == 0.15
    assert tech.device("pfet_01v8_lvt").min_l == 0.35
    assert tech.snap(0.1234) == 0.125
    assert tech.on_grid(0.125) and not tech.on_grid(0.126)


def test_unknown_device_and_kit_are_refused():
    with pytest.raises(ValueError, match="unknown device"):
        tech.device("nfet_01v8")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        tech.check_kit("nokit")
