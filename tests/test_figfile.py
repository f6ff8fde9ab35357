"""tadlo.figfile: the detector benches' figures files."""

import pytest

from tadlo import ddoffset, figfile, pdoffset


def test_known_answer(tmp_path):
    f = tmp_path / "f.txt"
    f.write_text("offset_pct = 1.4947\n\noffset_worst_seed = 12\noffset_nominal_freq = f48\n")
    assert figfile.read_figures(f) == {"offset_pct": 1.4947, "offset_worst_seed": "12",
                                       "offset_nominal_freq": "f48"}


@pytest.mark.parametrize("text", ["offset_pct 1.49\n", "offset_pct = \n", "= 3\n", "", "\n\n"])
def test_garbled_or_empty_fails_with_the_given_error(tmp_path, text):
    f = tmp_path / "f.txt"
    f.write_text(text)
    with pytest.raises(ddoffset.DdError):
        ddoffset.read_figures(f)
    with pytest.raises(pdoffset.PdOffsetError):
        pdoffset.read_figures(f)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        figfile.read_figures(tmp_path / "none.txt")


def test_check_per_rate():
    good = [("f32", {"offset_nominal_ps": 1.0, "offset_ps": 2.0}), ("f48", {"offset_nominal_ps": -1.5, "offset_ps": 3.0})]
    assert figfile.check_per_rate(good, "offset_nominal_ps") == {"offset_nominal_ps", "offset_ps"}
    for bad, match in (([], "no frequency"), (good[:1] * 2, "repeated"),
                       ([good[0], ("f48", {"offset_nominal_ps": 1.0})], "other figures"),
                       ([("f32", {"offset_ps": 2.0})], "no offset_nominal_ps")):
        with pytest.raises(pdoffset.PdOffsetError, match=match):
            figfile.check_per_rate(bad, "offset_nominal_ps", pdoffset.PdOffsetError)
