"""SG13G2 layer and rule map"""

# Layers and rules are looked up by generic name, in the manner of the mapped-PDK
# interface of "Human Language to Analog Layout Using GLayout Layout Automation
# Framework", section 2.1. Values are typed from the kit's KLayout rule deck
# (libs.tech/klayout/tech/drc) and carry its rule names.

# GDS layer and datatype, from libs.tech/klayout/tech/sg13g2.map
LAYERS = {
    "active": (1, 0),
    "poly": (5, 0),
    "contact": (6, 0),
    "nsd": (7, 0),
    "met1": (8, 0),
    "met1_label": (8, 25),
    "met1_pin": (8, 2),
    "met2": (10, 0),
    "met2_label": (10, 25),
    "met2_pin": (10, 2),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "met3": (30, 0),
    "met3_label": (30, 25),
    "met3_pin": (30, 2),
    "nwell": (31, 0),
    "via3": (49, 0),
    "met4": (50, 0),
    "met4_label": (50, 25),
    "met4_pin": (50, 2),
    "met5": (67, 0),
    "topmet2": (134, 0),
    "substrate_label": (40, 25),
    "boundary": (189, 4),
}

# Generic layer name of each drawn metal level
METALS = ["met1", "met2", "met3", "met4"]
VIAS = {"met1": "contact", "met2": "via1", "met3": "via2", "met4": "via3"}

# Single-layer rules: (value, rule name)
_RULES = {
    "active": {
        "min_width": (0.15, "Act.a"),
        "min_separation": (0.21, "Act.b"),
        "min_extension_sd": (0.23, "Act.c"),
        "min_area": (0.122, "Act.d"),
    },
    "poly": {
        "min_width": (0.13, "Gat.a"),
        "min_separation": (0.18, "Gat.b"),
        "min_endcap": (0.18, "Gat.c"),
        "min_area": (0.09, "Gat.e"),
    },
    "contact": {
        "width": (0.16, "Cnt.a"),
        "min_separation": (0.18, "Cnt.b"),
    },
    "met1": {
        "min_width": (0.16, "M1.a"),
        "min_separation": (0.18, "M1.b"),
        "min_area": (0.09, "M1.d"),
        "wide_width": (0.30, "M1.e"),
        "wide_run": (1.0, "M1.e"),
        "wide_separation": (0.22, "M1.e"),
        "huge_width": (10.0, "M1.f"),
        "huge_run": (10.0, "M1.f"),
        "huge_separation": (0.6, "M1.f"),
    },
    "via1": {
        "width": (0.19, "V1.a"),
        "min_separation": (0.22, "V1.b"),
    },
    "via2": {
        "width": (0.19, "V2.a"),
        "min_separation": (0.22, "V2.b"),
    },
    "met2": {
        "min_width": (0.20, "M2.a"),
        "min_separation": (0.21, "M2.b"),
        "min_area": (0.144, "M2.d"),
        "wide_width": (0.39, "M2.e"),
        "wide_run": (1.0, "M2.e"),
        "wide_separation": (0.24, "M2.e"),
        "huge_width": (10.0, "M2.f"),
        "huge_run": (10.0, "M2.f"),
        "huge_separation": (0.6, "M2.f"),
    },
    "met3": {
        "min_width": (0.20, "M3.a"),
        "min_separation": (0.21, "M3.b"),
        "min_area": (0.144, "M3.d"),
        "wide_width": (0.39, "M3.e"),
        "wide_run": (1.0, "M3.e"),
        "wide_separation": (0.24, "M3.e"),
        "huge_width": (10.0, "M3.f"),
        "huge_run": (10.0, "M3.f"),
        "huge_separation": (0.6, "M3.f"),
    },
    "via3": {
        "width": (0.19, "V3.a"),
        "min_separation": (0.22, "V3.b"),
    },
    "met4": {
        "min_width": (0.20, "M4.a"),
        "min_separation": (0.21, "M4.b"),
        "min_area": (0.144, "M4.d"),
        "wide_width": (0.39, "M4.e"),
        "wide_run": (1.0, "M4.e"),
        "wide_separation": (0.24, "M4.e"),
        "huge_width": (10.0, "M4.f"),
        "huge_run": (10.0, "M4.f"),
        "huge_separation": (0.6, "M4.f"),
    },
    "met5": {
        "wide_width": (0.39, "M5.e"),
        "wide_run": (1.0, "M5.e"),
        "wide_separation": (0.24, "M5.e"),
        "huge_width": (10.0, "M5.f"),
        "huge_run": (10.0, "M5.f"),
        "huge_separation": (0.6, "M5.f"),
    },
    "topmet2": {
        "min_width": (2.0, "TM2.a"),
        "min_separation": (2.0, "TM2.b"),
        "wide_width": (5.0, "TM2.bR"),
        "wide_run": (50.0, "TM2.bR"),
        "wide_separation": (5.0, "TM2.bR"),
    },
    "nwell": {
        "min_width": (0.62, "NW.a"),
        "min_separation": (0.62, "NW.b"),
    },
    "psd": {
        "min_width": (0.31, "pSD.a"),
        "min_separation": (0.31, "pSD.b"),
        "min_area": (0.25, "pSD.k"),
    },
    "substrate_tie": {
        "max_distance": (20.0, "LU.b"),
    },
}

# Two-layer rules, keyed by (outer or first layer, inner or second layer)
_PAIR_RULES = {
    ("active", "contact"): {"min_enclosure": (0.07, "Cnt.c")},
    ("poly", "contact"): {"min_enclosure": (0.07, "Cnt.d")},
    ("contact", "active"): {"min_separation": (0.14, "Cnt.e")},
    ("contact", "poly"): {"min_separation": (0.11, "Cnt.f")},
    ("poly", "active"): {"min_separation": (0.07, "Gat.d"), "min_endcap": (0.18, "Gat.c")},
    ("met1", "contact"): {"min_enclosure": (0.0, "M1.c"), "min_endcap": (0.05, "M1.c1")},
    ("met1", "via1"): {"min_enclosure": (0.01, "V1.c"), "min_endcap": (0.05, "V1.c1")},
    ("met2", "via1"): {"min_enclosure": (0.005, "M2.c"), "min_endcap": (0.05, "M2.c1")},
    ("met2", "via2"): {"min_enclosure": (0.005, "V2.c"), "min_endcap": (0.05, "V2.c1")},
    ("met3", "via2"): {"min_enclosure": (0.005, "M3.c"), "min_endcap": (0.05, "M3.c1")},
    ("met3", "via3"): {"min_enclosure": (0.005, "V3.c"), "min_endcap": (0.05, "V3.c1")},
    ("met4", "via3"): {"min_enclosure": (0.005, "M4.c"), "min_endcap": (0.05, "M4.c1")},
    ("nwell", "pactive"): {"min_enclosure": (0.31, "NW.c")},
    ("nwell", "nactive"): {"min_separation": (0.31, "NW.d")},
    ("nwell", "ntap"): {"min_enclosure": (0.24, "NW.e")},
    ("psd", "pactive_nwell"): {"min_enclosure": (0.18, "pSD.c")},
    ("psd", "pactive"): {"min_enclosure": (0.03, "pSD.c1")},
    ("psd", "nactive"): {"min_separation": (0.18, "pSD.d")},
    ("psd", "pgate"): {"min_enclosure": (0.30, "pSD.i")},
    ("psd", "contact_on_nactive"): {"min_separation": (0.09, "Cnt.g1")},
    ("psd", "contact_on_pactive"): {"min_enclosure": (0.09, "Cnt.g2")},
}


class MappedSG13G2:
    """Generic names for the kit's layers and rules"""

    name = "ihp-sg13g2"
    grid = 0.005

    def get_glayer(self, layer):
        if layer not in LAYERS:
            raise KeyError(f"no layer {layer!r} in the SG13G2 map")
        return LAYERS[layer]

    def get_grule(self, layer, other=None):
        table = _RULES.get(layer, {}) if other is None else _PAIR_RULES.get((layer, other), {})
        if not table:
            raise KeyError(f"no rules for {layer!r}" + (f" and {other!r}" if other else ""))
        return {key: value for key, (value, _) in table.items()}

    def rule_name(self, layer, key, other=None):
        table = _RULES[layer] if other is None else _PAIR_RULES[(layer, other)]
        return table[key][1]

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 3)


pdk = MappedSG13G2()
