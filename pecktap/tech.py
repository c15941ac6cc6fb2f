"""SKY130 layers and the drawing rules the generators use."""

import math
from dataclasses import dataclass

KIT = "sky130A"

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "urpm": (79, 20),
    "poly_res": (66, 13),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
}

GRID = 0.005


@dataclass(frozen=True)
class Rule:
    value: float
    kit_rule: str
    about: str


# Values in um, each with the rule name under which the kit's Magic tech file
# (libs.tech/magic/sky130A.tech) or KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc) states it
RULES = {
    "diff_width": Rule(0.15, "diff/tap.1", "diffusion width"),
    "diff_space": Rule(0.27, "diff/tap.3", "diffusion and tap spacing"),
    "tap_nwell_enclosure": Rule(0.18, "diff/tap.10", "n-well overlap of n-tap"),
    "pdiff_nwell_enclosure": Rule(0.18, "diff/tap.8", "n-well overlap of p-diffusion"),
    "ndiff_nwell_space": Rule(0.34, "diff/tap.9", "n-diffusion spacing to n-well"),
    "ptap_nwell_space": Rule(0.13, "diff/tap.11", "p-tap spacing to n-well"),
    "poly_width": Rule(0.15, "poly.1a", "poly width"),
    "poly_space": Rule(0.21, "poly.2", "poly spacing"),
    "poly_diff_space": Rule(0.075, "poly.4", "poly spacing to diffusion"),
    "poly_tap_space": Rule(0.055, "poly.5", "poly spacing to tap"),
    "diff_gate_extension": Rule(0.25, "poly.7", "diffusion overhang of a gate"),
    "gate_endcap": Rule(0.13, "poly.8", "poly overhang of a gate"),
    "licon_size": Rule(0.17, "licon.1", "contact width"),
    "licon_space": Rule(0.17, "licon.2", "contact spacing"),
    "licon_diff_enclosure": Rule(0.04, "licon.5a", "diffusion overlap of a contact"),
    "licon_diff_enclosure_end": Rule(0.06, "licon.5c", "diffusion overlap of a contact in one direction"),
    "licon_tap_enclosure_end": Rule(0.12, "licon.7", "tap overlap of a contact in one direction"),
    "licon_poly_enclosure": Rule(0.05, "licon.8", "poly overlap of a contact"),
    "licon_poly_enclosure_end": Rule(0.08, "licon.8a", "poly overlap of a contact in one direction"),
    "licon_gate_space": Rule(0.055, "licon.11", "diffusion contact to gate"),
    "poly_licon_diff_space": Rule(0.19, "licon.14", "poly contact spacing to diffusion"),
    "poly_licon_pdiff_space": Rule(0.235, "licon.9 + psdm.5a", "poly contact spacing to p-diffusion"),
    "npc_enclosure": Rule(0.10, "licon.15", "npc overlap of a poly contact"),
    "npc_width": Rule(0.27, "npc.1", "npc width"),
    "li_width": Rule(0.17, "li.1", "local interconnect width"),
    "li_space": Rule(0.17, "li.3", "local interconnect spacing"),
    "li_licon_enclosure_end": Rule(0.08, "li.5", "local interconnect overlap of a contact in one direction"),
    "li_area": Rule(0.0561, "li.6", "local interconnect area, um2"),
    "mcon_size": Rule(0.17, "mcon.1", "mcon width"),
    "mcon_space": Rule(0.19, "mcon.2", "mcon spacing"),
    "met1_width": Rule(0.14, "met1.1", "metal 1 width"),
    "met1_space": Rule(0.14, "met1.2", "metal 1 spacing"),
    "met1_mcon_enclosure": Rule(0.03, "met1.4", "metal 1 overlap of mcon"),
    "met1_mcon_enclosure_end": Rule(0.06, "met1.5", "metal 1 overlap of mcon in one direction"),
    "met1_area": Rule(0.083, "met1.6", "metal 1 area, um2"),
    "via_size": Rule(0.15, "via.1a_a", "via width"),
    "via_space": Rule(0.17, "via.2", "via spacing"),
    "met1_via_enclosure": Rule(0.055, "via.4a", "metal 1 overlap of via"),
    "met1_via_enclosure_end": Rule(0.085, "via.5a", "metal 1 overlap of via on one of two adjacent sides"),
    "met2_width": Rule(0.14, "met2.1", "metal 2 width"),
    "met2_space": Rule(0.14, "met2.2", "metal 2 spacing"),
    "met2_via_enclosure": Rule(0.055, "m2.4", "metal 2 overlap of via"),
    "met2_via_enclosure_end": Rule(0.085, "m2.5", "metal 2 overlap of via on one of two adjacent sides"),
    "met2_area": Rule(0.0676, "m2.6", "metal 2 area, um2"),
    "implant_enclosure": Rule(0.125, "nsd.5a", "select implant overlap of diffusion"),
    "implant_width": Rule(0.38, "nsdm.2", "select implant width"),
    "implant_space": Rule(0.38, "nsdm.1", "select implant spacing"),
    "lvtn_width": Rule(0.38, "lvtn.1a", "lvtn width"),
    "lvtn_enclosure": Rule(0.18, "lvtn.4b", "lvtn overlap of a gate"),
    "lvtn_space": Rule(0.38, "lvtn.2", "lvtn spacing"),
    "nwell_width": Rule(0.84, "nwell.1", "n-well width"),
    "nwell_space": Rule(1.27, "nwell.2a", "n-well spacing"),
    "latchup_tap_distance": Rule(15.0, "LU.2", "diffusion distance to a tap of its well"),
    "res_width": Rule(0.35, "P+ poly.1a", "precision resistor body width and length"),
    "res_space": Rule(0.21, "poly.2", "spacing between precision resistors"),
    "res_poly_space": Rule(0.48, "poly.9", "precision resistor spacing to other poly"),
    "res_diff_space": Rule(0.48, "poly.9", "precision resistor spacing to diffusion and tap"),
    "res_contact_width": Rule(0.19, "licon.1b", "width of a poly resistor contact slot"),
    "res_contact_length": Rule(2.0, "licon.1c", "length of a poly resistor contact slot"),
    "res_contact_space": Rule(0.52, "licon.2c", "slot spacing side by side as Magic writes it, over 0.51"),
    "res_contact_extension": Rule(2.16, "licon.1c + li.5", "poly resistor contact extension beyond the body"),
    "urpm_width": Rule(1.27, "urpm.1a", "urpm width"),
    "urpm_space": Rule(0.84, "urpm.2", "urpm spacing"),
    "urpm_enclosure": Rule(0.20, "rpm.3", "urpm overlap of the resistor poly"),
    "res_psdm_enclosure": Rule(0.11, "rpm.4", "psdm overlap of the resistor poly"),
    "res_npc_enclosure": Rule(0.095, "rpm.5", "npc overlap of the resistor poly"),
}


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    min_w: float
    min_l: float


DEVICES = {
    "nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", "n", 0.42, 0.15),
    "pfet_01v8_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", "p", 0.42, 0.35),
}


# widths of res_xhigh_po that the kit models, in um
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def rule(name):
    return RULES[name].value


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"unknown kit {kit!r}: Pecktap draws for {KIT} only")


def device(name):
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise ValueError(f"unknown device {name!r}: use one of {known}")
    return DEVICES[name]


def xhigh_po_model(w):
    """The kit's subcircuit of res_xhigh_po at one of its widths."""
    if not any(abs(w - known) < 1e-9 for known in XHIGH_PO_WIDTHS):
        known = ", ".join(f"{width:g}" for width in XHIGH_PO_WIDTHS)
        raise ValueError(f"w = {w} um is not a width that the kit models for res_xhigh_po: use one of {known}")
    return f"sky130_fd_pr__res_xhigh_po_{w:.2f}".replace(".", "p")


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
