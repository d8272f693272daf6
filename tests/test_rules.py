"""Rule table"""

import re

from kodal import rules

KIT_RULE = re.compile(r"^[a-z0-9]+\.[0-9]+[a-z]?$")


def test_every_entry_draws_at_least_the_kit_value():
    for name, rule in rules.RULES.items():
        print(f"{name}: drawn {rule.drawn:g}, kit {rule.kit:g} ({rule.kit_rule})")
        assert rule.drawn >= rule.kit - 1e-9, name


def test_every_entry_names_a_kit_rule():
    for name, rule in rules.RULES.items():
        assert KIT_RULE.match(rule.kit_rule), f"{name}: {rule.kit_rule!r}"
        assert rule.about, name


def test_nfets_are_drawn_at_the_full_kit_width():
    assert rules.value("nfet_width") >= 0.42
