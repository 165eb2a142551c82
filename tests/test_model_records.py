"""Reading the model's long records."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import model_records  # noqa: E402

CODES = "\n".join(f"code {code} vfall_v {1.4847 + 0.0049 * code:.6f} vrise_v {1.5244 + 0.0051 * code:.6f}"
                  for code in range(32))
RELEASE = ("ramp_us 100 rising_v 1.600400 crossed_us 88.920 released_us 129.420 release_us 40.500 "
           "early_release_v 0.0000")


def test_codes_in_order_with_both_thresholds():
    rows = model_records.parse_codes("model_records.sv:51: $finish called\n" + CODES)
    assert len(rows) == 32
    assert rows[0] == pytest.approx((1.4847, 1.5244))
    assert rows[31][0] == pytest.approx(1.4847 + 0.0049 * 31)
    assert rows[31][1] > rows[31][0]


def test_codes_read_whatever_order_they_come_in():
    shuffled = "\n".join(reversed(CODES.splitlines()))
    assert model_records.parse_codes(shuffled) == model_records.parse_codes(CODES)


@pytest.mark.parametrize("text", [CODES.rsplit("\n", 1)[0], CODES.replace("vfall_v 1.484700", "vfall_v abc"), ""])
def test_short_or_garbled_codes_fail(text):
    with pytest.raises(model_records.RecordError):
        model_records.parse_codes(text)


def test_release_is_timed_from_the_rising_threshold():
    found = model_records.parse_release(RELEASE)
    assert found["release_us"] == pytest.approx(40.5)
    assert found["ramp_us"] == pytest.approx(100.0)
    assert found["rising_v"] == pytest.approx(1.6004)


@pytest.mark.parametrize("text", ["", RELEASE + "\n" + RELEASE, RELEASE.replace("release_us 40.500", "release_us")])
def test_missing_doubled_or_garbled_release_fails(text):
    with pytest.raises(model_records.RecordError):
        model_records.parse_release(text)
