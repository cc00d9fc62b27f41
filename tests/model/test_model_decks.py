import pytest

from watlift.measure import MeasureError
from watlift.model import decks

OUTPUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
switch_nand         =  7.993019e-01
switch_nand = 7.993019000000001e-01
zf_0_0 = 1.25e+02,-3.5e+03
held_f = 1.799979112139948e+00
"""


def test_printed_values_real_and_complex():
    values = decks.printed_values(OUTPUT, ["switch_nand", "zf_0_0", "held_f"])
    assert values["switch_nand"] == pytest.approx(0.7993019000000001)
    assert values["zf_0_0"] == complex(125, -3500)
    assert values["held_f"] == pytest.approx(1.8, abs=1e-4)


def test_printed_values_missing_raises():
    with pytest.raises(MeasureError, match="held_n"):
        decks.printed_values(OUTPUT, ["held_f", "held_n"])


@pytest.mark.parametrize("text", ["nan", "inf", "1.2.3", "1,2,3"])
def test_printed_values_garbled_raises(text):
    with pytest.raises(MeasureError):
        decks.printed_values(f"noise_nand = {text}\n", ["noise_nand"])


def test_render_fills_and_rejects_leftovers(tmp_path):
    template = tmp_path / "deck.spice"
    template.write_text("* title\n.include @HEADER@\nv1 a 0 @LEVEL@\n")
    assert decks.render(template, {"HEADER": "h.spice", "LEVEL": 1.8}).splitlines()[1:] == [
        ".include h.spice", "v1 a 0 1.8"]
    with pytest.raises(MeasureError, match="@LEVEL@"):
        decks.render(template, {"HEADER": "h.spice"})
