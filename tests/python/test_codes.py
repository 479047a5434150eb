"""Coarse code table against the bit steps"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from suwline.codes import CODE_TABLE_PS, CodeError, code_delay_ps  # noqa: E402


def test_every_code_is_listed_once():
    print("checking that all eight codes are listed")
    assert sorted(CODE_TABLE_PS) == sorted(f"{value:03b}" for value in range(8))


@pytest.mark.parametrize("code", sorted(CODE_TABLE_PS))
def test_table_equals_the_sum_of_its_bits(code):
    print(f"code {code}: table {CODE_TABLE_PS[code]} ps, bits {code_delay_ps(code)} ps")
    assert CODE_TABLE_PS[code] == code_delay_ps(code)


def test_code_011_is_44_ps_and_the_second_33_ps_code_is_110():
    print("checking the case of the second reading: 011 is B2 + B3")
    assert code_delay_ps("011") == 44.0
    assert code_delay_ps("110") == 33.0
    assert code_delay_ps("101") == 33.0


@pytest.mark.parametrize("code", ["01", "0110", "0a1", "", None, 11])
def test_garbled_code_is_refused(code):
    print(f"refusing {code!r}")
    with pytest.raises(CodeError):
        code_delay_ps(code)
