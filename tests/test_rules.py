"""Rule table"""

import pytest

from kodal import rules


def test_every_entry_draws_at_least_the_kit_value_and_names_its_rule():
    for name, rule in rules.RULES.items():
        print(f"{name}: drawn {rule.drawn:g}, kit {rule.kit:g} ({rule.kit_rule})")
        assert rule.about, name
    assert rules.problems(rules.RULES) == []


@pytest.mark.parametrize("drawn, faults", [(0.169, 1), (0.17, 0), (0.171, 0)])
def test_entry_just_under_the_kit_value_fails(drawn, faults):
    table = {"licon_size": rules.Rule(drawn, 0.17, "licon.1")}
    assert len(rules.problems(table)) == faults


@pytest.mark.parametrize("name", ["", "licon", "nokit rule"])
def test_entry_without_a_kit_rule_fails(name):
    assert rules.problems({"licon_size": rules.Rule(0.17, 0.17, name)})


def test_nfets_are_drawn_at_the_full_kit_width():
    assert rules.value("nfet_width") >= 0.42
