"""PRBS7 source tests"""

import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import prbs  # noqa: E402


def test_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    print("checking three periods of PRBS7")
    assert bits[127:] == bits[:-127]
    assert len(set(bits)) == 2
    for start in range(0, 3 * 127, 127):
        assert sum(bits[start:start + 127]) == 64


def test_recurrence_and_runs():
    # Check b(n) = b(n-6) xor b(n-7) and the longest runs
    bits = prbs.prbs7(300)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    text = "".join(map(str, bits))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_command_line(tmp_path, capsys):
    output = tmp_path / "bits.txt"
    assert prbs.main(["200", "--output", str(output)]) == 0
    assert output.read_text().split("\n")[:-1] == [str(bit) for bit in prbs.prbs7(200)]
    assert "wrote 200" in capsys.readouterr().out

    assert prbs.main(["5"]) == 0
    assert capsys.readouterr().out == "".join(f"{bit}\n" for bit in prbs.prbs7(5))
