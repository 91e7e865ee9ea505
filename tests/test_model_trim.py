"""Tests of the model's trim input"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_records as records  # noqa: E402

# R3 and a trim unit apart from the defaults, so that a default left in place shows
R3 = 400e3
RT = 5e3


def value_of(pins):
    """The code's value of a pin code 0 .. 7 (bit 0 on trim0), two's complement."""
    return pins - 8 if pins & 4 else pins


@pytest.fixture(scope="module")
def codes(tmp_path_factory):
    out = tmp_path_factory.mktemp("trim")
    print(f"model at 27 C with R3 {R3:g} ohm and RT {RT:g} ohm at every pin code")
    rows = records.fields(records.run(out, {"R3": R3, "RT": RT}, 2e-6, ["+mode=codes"], "codes"), "code", 2)
    assert [int(k) for k, _ in rows] == list(range(8))
    return {int(k): v for k, v in rows}


@pytest.mark.parametrize("pins, value", [(3, 3), (4, -4), (1, 1), (2, 2), (7, -1)])
def test_ratio_known_answer(codes, pins, value):
    print(f"pins {pins:03b} (trim2 trim1 trim0): VREF(v) / VREF(0) = 1 + {value} RT / R3")
    assert value_of(pins) == value
    assert codes[pins] / codes[0] == pytest.approx(1 + value * RT / R3, rel=1e-7)


def test_every_code_on_the_line(codes):
    print("every code's VREF lies on VREF(0) (1 + v RT / R3) and rises with v")
    for pins, vref in codes.items():
        assert vref == pytest.approx(codes[0] * (1 + value_of(pins) * RT / R3), rel=1e-7), pins
    ordered = [codes[pins & 7] for pins in range(-4, 4)]
    assert ordered == sorted(ordered)


def test_points_follow_the_pins(tmp_path):
    print("the bench's points mode at +trim=4 (v = -4) against +trim=0, at every temperature")
    params = {"R3": R3, "RT": RT}
    base = records.fields(records.run(tmp_path, params, 2e-6, ["+mode=points", "+trim=0"], "base"), "point", 8)
    low = records.fields(records.run(tmp_path, params, 2e-6, ["+mode=points", "+trim=4"], "low"), "point", 8)
    assert [p[0] for p in base] == [p[0] for p in low] == [float(t) for t in range(0, 101, 5)]
    for b, l in zip(base, low):
        assert l[5] / b[5] == pytest.approx(1 - 4 * RT / R3, rel=1e-8), b[0]
    with pytest.raises(records.RecordError):
        records.run(tmp_path, params, 2e-6, ["+mode=points", "+trim=9"], "wrong")
