from pathlib import Path

import pytest

from snic import lef

LEFS = sorted((Path(__file__).resolve().parent.parent / "lef").glob("*.lef"))


def macro(*pins, name="pairs"):
    """LEF text of one macro with a Metal2 stripe for each (pin, x) in pins."""
    lines = [f"MACRO {name}", "  SIZE 9.6 BY 7.56 ;"]
    for pin, x in pins:
        lines += [f"  PIN {pin}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT", "      LAYER Metal2 ;",
                  f"        RECT {x - 0.1:.3f} 2.1 {x + 0.1:.3f} 5.46 ;", "    END", f"  END {pin}"]
    return "\n".join(lines + [f"END {name}", "END LIBRARY", ""])


def test_the_library_has_abstracts():
    assert [path.stem for path in LEFS] == ["mcml_abut", "mcml_and2", "mcml_ao21", "mcml_bias", "mcml_buf",
                                            "mcml_xor2"]


@pytest.mark.parametrize("path", LEFS, ids=lambda path: path.stem)
def test_each_pair_of_a_committed_abstract_is_on_adjacent_tracks(path):
    assert lef.pair_faults(path.read_text()) == []


def test_the_committed_pairs_are_read():
    pairs = {path.stem: sorted(pin for pin in lef.read_pins(path.read_text())[path.stem] if pin.endswith("_N"))
             for path in LEFS}
    assert pairs["mcml_ao21"] == ["A1_N", "A2_N", "B_N", "Y_N"]
    assert pairs["mcml_buf"] == ["A_N", "Y_N"]
    assert pairs["mcml_bias"] == [] and pairs["mcml_abut"] == []


@pytest.mark.parametrize("pins", [(("A", 0.72), ("A_N", 1.20)), (("A_N", 0.72), ("A", 1.20))],
                         ids=["true left", "true right"])
def test_a_pair_one_track_apart_in_either_order_holds(pins):
    assert lef.pair_faults(macro(*pins)) == []


@pytest.mark.parametrize("apart, on_track", [(0.96, True), (0.485, False), (0.475, False), (1.44, True)])
def test_a_pair_not_one_track_apart_fails(apart, on_track):
    faults = lef.pair_faults(macro(("A", 0.72), ("A_N", 0.72 + apart), ("B", 5.04), ("B_N", 5.52)))
    off = [] if on_track else [f"pairs: the pin A_N at x = {lef.number(0.72 + apart)} um is on no site-centre track"]
    assert faults == off + [f"pairs: A and A_N lie {lef.number(apart)} um apart, "
                            "not on adjacent Metal2 tracks 0.48 um apart"]


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_a_pair_one_pitch_apart_but_off_the_tracks_fails(offset):
    faults = lef.pair_faults(macro(("A", 0.72 + offset), ("A_N", 1.20 + offset)))
    assert faults == [f"pairs: the pin A at x = {lef.number(0.72 + offset)} um is on no site-centre track",
                      f"pairs: the pin A_N at x = {lef.number(1.20 + offset)} um is on no site-centre track"]


def test_the_nested_order_of_two_pairs_fails_for_the_outer_pair_only():
    text = macro(("A1", 0.72), ("A2", 1.20), ("A2_N", 1.68), ("A1_N", 2.16))
    assert lef.pair_faults(text) == ["pairs: A1 and A1_N lie 1.44 um apart, not on adjacent Metal2 tracks 0.48 um "
                                     "apart"]


def test_a_lone_negative_pin_fails():
    assert lef.pair_faults(macro(("A_N", 0.72))) == ["pairs: the pin A_N has no partner A"]


def test_a_pin_of_two_columns_fails():
    stray = "        RECT 3.000 1.0 3.2 2.0 ;\n"
    text = macro(("A", 0.72), ("A_N", 1.20)).replace("        RECT 1.100", stray + "        RECT 1.100")
    with pytest.raises(lef.LefError, match="the pin A_N is not one Metal2 stripe: 2 Metal2 rectangles at x = 1.2, 3.1"):
        lef.pair_faults(text)


def test_a_pin_with_no_metal2_fails():
    text = macro(("A", 0.72), ("A_N", 1.20)).replace("LAYER Metal2", "LAYER Metal3", 1)
    with pytest.raises(lef.LefError, match="the pin A is not one Metal2 stripe: 0 Metal2 rectangles at x = none"):
        lef.pair_faults(text)


PAIR = macro(("A", 0.72), ("A_N", 1.20))


@pytest.mark.parametrize("text, message", [
    ("", "holds no macro"),
    ("VERSION 5.7 ;\nEND LIBRARY\n", "holds no macro"),
    (PAIR.replace("RECT 0.620", "RECT 0.6x0"), "a garbled rectangle at line"),
    (PAIR.replace("5.46 ;", "5.46", 1), "an unread line in the pin A at line"),
    (PAIR.replace("    USE SIGNAL ;", "    ANTENNAGATEAREA 0.2 ;", 1), "an unread line in the pin A"),
    (PAIR.split("  END A_N")[0], "ends inside the pin A_N"),
    (macro(("A", 0.72)).replace("END pairs", ""), "ends inside the macro pairs"),
], ids=["empty", "no macro", "garbled number", "short rectangle", "unknown statement", "cut in a pin",
        "cut in a macro"])
def test_unreadable_text_fails(text, message):
    with pytest.raises(lef.LefError, match=message):
        lef.pair_faults(text)
