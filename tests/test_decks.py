import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VECTOR = re.compile(r"\b([vi])\(([^()]+)\)", re.IGNORECASE)


def unsaved(deck):
    """Vectors read after a save line of the control section that the save line does not keep.

    A name written with a control variable (v(vvar$&k)) matches any saved name with a number in its place."""
    control = deck.split(".control", 1)[1].split(".endc", 1)[0]
    missing = []
    saved = None
    for line in control.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == "save":
            saved = {f"{kind.lower()}({name.lower()})" for kind, name in VECTOR.findall(line)}
            continue
        if saved is None:
            continue
        for kind, name in VECTOR.findall(line):
            vector = f"{kind.lower()}({name.lower()})"
            if "$&" in vector:
                pattern = re.escape(vector).replace(r"\$\&", "$&")
                pattern = re.sub(r"\$&\w+", r"\\d+", pattern)
                if not any(re.fullmatch(pattern, entry) for entry in saved):
                    missing.append(vector)
            elif vector not in saved:
                missing.append(vector)
    return missing


def test_unsaved_catches_a_vector_that_is_read_but_not_kept():
    deck = "t\n.control\nsave v(a) v(b3)\ntran 1p 1n\nmeas tran x avg v(c)\nlet y = v(b$&k) + i(Vx)\n.endc\n.end\n"
    assert unsaved(deck) == ["v(c)", "i(vx)"]
    assert unsaved(deck.replace("save v(a) v(b3)", "save v(a) v(c) i(Vx)")) == ["v(b$&k)"]
    assert unsaved(deck.replace("save v(a) v(b3)", "save v(a) v(b3) v(c) i(Vx)")) == []


def test_vco_deck_keeps_every_vector_it_reads():
    deck = (ROOT / "benches/vco.sp").read_text()
    assert len(re.findall(r"^\s*save ", deck, re.MULTILINE)) == 2
    assert unsaved(deck) == []


def test_pump_decks_keep_every_vector_they_read():
    from sampling_clock.pump import SWING, transfer_deck, vco_deck
    for deck in (vco_deck("* header", "* cells", 1.8, 2), transfer_deck("* header", "* cells", 1.8, 0.71, [-SWING, 0.0, SWING])):
        assert re.search(r"^save ", deck, re.MULTILINE)
        assert unsaved(deck) == []


@pytest.mark.parametrize("name", ["vco_deck", "transfer_deck"])
def test_pump_decks_without_noise_use_klu(name):
    import sampling_clock.pump as pump
    arguments = {"vco_deck": (2,), "transfer_deck": (0.71, [0.0])}[name]
    deck = getattr(pump, name)("* header", "* cells", 1.8, *arguments)
    assert ".options klu" in deck
    assert ".noise" not in deck and "\nnoise " not in deck
