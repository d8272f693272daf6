"""Drawing rule table"""

import dataclasses
import re


@dataclasses.dataclass(frozen=True)
class Rule:
    drawn: float
    kit: float
    kit_rule: str
    about: str = ""


# Values in um. drawn is what the generators use; kit is the sky130 minimum of kit_rule.
RULES = {
    # Devices
    "nfet_width": Rule(0.42, 0.42, "difftap.2", "nfet width, also inside areaid.standardc where the kit allows 0.36"),
    "pfet_width": Rule(0.42, 0.42, "difftap.2", "pfet width"),
    "gate_length": Rule(0.15, 0.15, "poly.1a", "gate length"),

    # Diffusion and poly
    "diff_width": Rule(0.15, 0.15, "difftap.1", "diffusion width"),
    "diff_space": Rule(0.27, 0.27, "difftap.3", "diffusion to diffusion"),
    "poly_width": Rule(0.15, 0.15, "poly.1a", "poly wire width"),
    "poly_space": Rule(0.21, 0.21, "poly.2", "poly to poly"),
    "poly_diff_space": Rule(0.075, 0.075, "poly.4", "field poly to diffusion"),
    "poly_endcap": Rule(0.13, 0.13, "poly.8", "gate poly past diffusion"),
    "diff_past_poly": Rule(0.25, 0.25, "poly.7", "diffusion past gate poly"),

    # Contacts
    "licon_size": Rule(0.17, 0.17, "licon.1", "contact edge"),
    "licon_space": Rule(0.19, 0.17, "licon.2", "contact to contact"),
    "licon_diff_enclosure": Rule(0.04, 0.04, "licon.5a", "diffusion around a contact, along the gate"),
    "licon_diff_enclosure_end": Rule(0.06, 0.06, "licon.5c", "diffusion around a contact, across the gate"),
    "licon_gate_space": Rule(0.055, 0.055, "licon.11", "diffusion contact to gate, also where areaid.standardc allows 0.05"),
    "licon_poly_enclosure": Rule(0.08, 0.08, "licon.8a", "poly around a poly contact, two opposite sides"),
    "licon_poly_enclosure_side": Rule(0.05, 0.05, "licon.8", "poly around a poly contact, other sides"),
    "poly_licon_diff_space": Rule(0.19, 0.19, "licon.14", "poly contact to diffusion"),
    "poly_licon_pdiff_space": Rule(0.235, 0.235, "licon.9", "poly contact to p diffusion, as Magic codes licon.9 with psd.5a"),
    "poly_licon_psdm_space": Rule(0.11, 0.11, "licon.9", "poly contact to psdm"),
    "npc_enclosure": Rule(0.10, 0.10, "licon.15", "npc around a poly contact"),
    "npc_gate_space": Rule(0.09, 0.09, "npc.4", "npc to gate"),
    "npc_space": Rule(0.27, 0.27, "npc.2", "npc to npc, closer shapes are merged"),

    # Local interconnect
    "li_width": Rule(0.17, 0.17, "li.1", "li1 width"),
    "li_space": Rule(0.17, 0.17, "li.3", "li1 spacing"),
    "li_licon_enclosure": Rule(0.08, 0.08, "li.5", "li1 past a contact on two opposite sides"),
    "li_area": Rule(0.0561, 0.0561, "li.6", "li1 area"),
    "mcon_size": Rule(0.17, 0.17, "ct.1", "mcon edge"),
    "mcon_space": Rule(0.19, 0.19, "ct.2", "mcon spacing"),

    # Metal 1 and 2
    "met1_width": Rule(0.14, 0.14, "m1.1", "met1 width"),
    "met1_space": Rule(0.14, 0.14, "m1.2", "met1 spacing"),
    "met1_mcon_enclosure": Rule(0.03, 0.03, "m1.4", "met1 around mcon"),
    "met1_mcon_enclosure_end": Rule(0.06, 0.06, "m1.5", "met1 around mcon on two opposite sides"),
    "met1_area": Rule(0.083, 0.083, "m1.6", "met1 area"),
    "via_size": Rule(0.15, 0.15, "via.1a", "via edge"),
    "via_space": Rule(0.17, 0.17, "via.2", "via spacing"),
    "met1_via_enclosure": Rule(0.055, 0.055, "via.4a", "met1 around via"),
    "met1_via_enclosure_end": Rule(0.085, 0.085, "via.5a", "met1 around via on two opposite sides"),
    "met2_width": Rule(0.14, 0.14, "m2.1", "met2 width"),
    "met2_space": Rule(0.14, 0.14, "m2.2", "met2 spacing"),
    "met2_via_enclosure": Rule(0.055, 0.055, "m2.4", "met2 around via"),
    "met2_via_enclosure_end": Rule(0.085, 0.085, "m2.5", "met2 around via on two opposite sides"),
    "met2_area": Rule(0.0676, 0.0676, "m2.6", "met2 area"),

    # Wells and implants
    "nwell_pdiff_enclosure": Rule(0.18, 0.18, "difftap.8", "nwell around p diffusion"),
    "nwell_ndiff_space": Rule(0.34, 0.34, "difftap.9", "n diffusion to nwell"),
    "implant_diff_enclosure": Rule(0.125, 0.125, "nsd.5a", "nsdm or psdm around diffusion"),
    "implant_width": Rule(0.38, 0.38, "nsd.1", "nsdm or psdm width"),
    "hvtp_pfet_enclosure": Rule(0.18, 0.18, "hvtp.3", "hvtp around a high-threshold pfet gate"),
    "hvtp_width": Rule(0.38, 0.38, "hvtp.1", "hvtp width"),
    "tap_licon_enclosure": Rule(0.12, 0.12, "licon.7", "isolated tap around a contact"),
}


KIT_RULE = re.compile(r"^[a-z0-9]+\.[0-9]+[a-z]?$")


def problems(table):
    """Entries that draw under the kit's minimum or name no kit rule."""
    found = []
    for name, rule in table.items():
        if rule.drawn < rule.kit - 1e-9:
            found.append(f"{name} draws {rule.drawn:g} um, under the kit's {rule.kit:g} um of {rule.kit_rule}")
        if not KIT_RULE.match(rule.kit_rule):
            found.append(f"{name} names {rule.kit_rule!r}, which is no kit rule")
    return found


def value(name):
    return RULES[name].drawn
