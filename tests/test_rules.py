import pytest

from kelbit.layout.rules import RULES, KitRuleError, drift, kit_values, parse_values, rules_document

SAMPLE = """\
5.14 Cont
 Cnt.a             Min. and max. Cont width                                   0.16
 Cnt.b             Min. Cont space                                            0.18
 Cnt.b1            Min. Cont space in a contact array of more than 4 rows and more   0.20
                   than 4 columns
 Cnt.c             Min. Activ enclosure of Cont                               0.07
 Cnt.g             Cont must be within Activ or GatPoly

7.2.2 Additional Rules for Subtrate and NWell Ties
 LU.b              Max. space from any portion of N+Activ inside PWell to an  20.00
                   pSD-PWell tie

8.1.2 Cont
 Cnt.c             Min. Activ enclosure of Cont inside DigiBnd                0.05
"""

RAISED = ["Cnt.b", "pSD.c", "pSD.d", "pSD.j", "V1.c"]


def table_as_text(table):
    return "\n".join(f" {name}   Min. {text}   {value}" for name, (value, text) in table.items())


def test_table_matches_kit():
    try:
        kit = kit_values(RULES)
    except KitRuleError as error:
        pytest.fail(f"the kit's layout rules can't be read: {error}")
    assert set(kit) == set(RULES)
    differences = drift(kit)
    assert not differences, "RULES differs from the kit's layout rules:\n" + "\n".join(differences)


def test_first_line_of_a_rule_is_read():
    values = parse_values(SAMPLE, ["Cnt.a", "Cnt.b", "Cnt.b1", "Cnt.c", "LU.b"])
    assert values == {"Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.b1": 0.20, "Cnt.c": 0.07, "LU.b": 20.0}


def test_absent_rule_refused():
    with pytest.raises(KitRuleError, match=r"Cnt\.z"):
        parse_values(SAMPLE, ["Cnt.a", "Cnt.z"])


@pytest.mark.parametrize("line", [
    " Cnt.b             Min. Cont space                                            0.1B",
    " Cnt.b             Min. Cont space                                            0,18",
    " Cnt.b             Min. Cont space",
    " Cnt.b",
])
def test_garbled_value_refused(line):
    text = SAMPLE.replace(" Cnt.b             Min. Cont space                                            0.18", line)
    with pytest.raises(KitRuleError, match=r"Cnt\.b"):
        parse_values(text, ["Cnt.a", "Cnt.b"])


def test_rule_without_value_refused():
    with pytest.raises(KitRuleError, match=r"Cnt\.g"):
        parse_values(SAMPLE, ["Cnt.g"])


def test_absent_document_refused(tmp_path, monkeypatch):
    with pytest.raises(KitRuleError, match="absent.pdf"):
        kit_values(RULES, document=tmp_path / "absent.pdf")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert rules_document().is_relative_to(tmp_path)
    with pytest.raises(KitRuleError, match="no layout rules document"):
        kit_values(RULES)


def test_absent_pdftotext_refused(tmp_path, monkeypatch):
    document = tmp_path / "rules.pdf"
    document.write_bytes(b"%PDF-1.4\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(KitRuleError, match="pdftotext"):
        kit_values(RULES, document=document)


def test_unreadable_document_refused(tmp_path):
    document = tmp_path / "rules.pdf"
    document.write_text("not a pdf\n")
    with pytest.raises(KitRuleError):
        kit_values(RULES, document=document)


def test_changed_kit_value_caught():
    names = ["Cnt.a", "Cnt.b", "Cnt.c"]
    kit = parse_values(SAMPLE.replace("0.18", "0.20"), names)
    assert drift(kit, {name: RULES[name] for name in names}) == ["Cnt.b: table 0.18, kit 0.2"]


@pytest.mark.parametrize("name", RAISED)
def test_raised_table_value_caught(name):
    kit = parse_values(table_as_text(RULES), RULES)
    assert drift(kit) == []

    value, text = RULES[name]
    raised = dict(RULES, **{name: (value * 1.1, text)})
    differences = drift(kit, raised)
    assert len(differences) == 1 and differences[0].startswith(f"{name}: ")


def test_rule_absent_from_kit_reported():
    kit = parse_values(SAMPLE, ["Cnt.a"])
    assert drift(kit, {"Cnt.a": RULES["Cnt.a"], "Cnt.b": RULES["Cnt.b"]}) == ["Cnt.b: table 0.18, kit has no value"]
