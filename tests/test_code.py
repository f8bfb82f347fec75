import pytest

from komet import code


def test_every_fine_code_turns_on_its_own_count_of_units():
    print("checking all 1024 fine codes")
    for fine in range(1024):
        assert code.units_on(code.lines(0, fine)) == fine


def test_centre_codes():
    levels = code.lines(32, 512)
    assert sum(levels[f"csel{j}"] for j in range(63)) == 32
    assert levels["full15"] == 1 and levels["full16"] == 0
    assert levels["sub80"] == 0
    assert code.lines(32, 513)["sub80"] == 1


def test_carry_switches_one_unit_net():
    below, above = code.lines(5, 31), code.lines(5, 32)
    assert [name for name in below if below[name] != above[name]] == ["full0"]
    inner_below, inner_above = code.lines(5, 47), code.lines(5, 48)
    changed = [name for name in inner_below if inner_below[name] != inner_above[name]]
    assert changed == ["sub5", "sub6", "sub7", "sub8", "sub9"]


def test_out_of_range_and_garbled_codes_fail():
    for coarse, fine in ((64, 0), (-1, 0), (0, 1024), (0, 2.5), ("32", 512)):
        with pytest.raises(ValueError):
            code.lines(coarse, fine)
