import pytest

from thump.model_card import CardError, read_card, spice_number
from thump.model_sim import VA

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def test_card_values_and_defaults():
    card = read_card(CASES / "model_card_tt.sp", VA)
    assert card["enc_electrons"] == 752.0
    assert card["model"]["tau_decay"] == pytest.approx(110e-9)
    assert card["model"]["trim_step"] == pytest.approx(5.2e-3)
    assert card["model"]["tau_servo"] == pytest.approx(60e-6)
    assert card["params"]["gain_mv_fc"] == pytest.approx(54.6)


def test_spice_suffixes():
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("2m") == pytest.approx(2e-3)
    assert spice_number("3f") == pytest.approx(3e-15)
    with pytest.raises(CardError):
        spice_number("abc")


@pytest.mark.parametrize("text, message", [
    (".model thump thump_channel charge_gain=1e12\n", "enc_electrons"),
    (".param enc_electrons=752\n", "no '.model"),
    (".param enc_electrons=752\n.model thump thump_channel charge_gain=lots\n", "not a number"),
    (".param enc_electrons=752\n.model thump thump_channel charge_gain={gain}\n", "expression"),
    (".param enc_electrons=752\n.model thump thump_channel charge_gain\n", "name=value"),
    (".param enc_electrons=-5\n.model thump thump_channel\n", "positive"),
    (".param enc_electrons=752\n.model thump thump_channel no_such_parameter=1\n", "does not have"),
    (".param enc_electrons=752\n.model thump npn\n", "not a thump_channel"),
])
def test_garbled_cards_fail(tmp_path, text, message):
    path = tmp_path / "card.sp"
    path.write_text(text)
    with pytest.raises(CardError, match=message):
        read_card(path, VA)


def test_missing_card_fails(tmp_path):
    with pytest.raises(CardError, match="not found"):
        read_card(tmp_path / "none.sp")
