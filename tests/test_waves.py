import pathlib

import numpy as np
import pytest

import waves

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_columns_and_energy():
    result = waves.read(CASES / "wrdata_supply.txt")
    assert list(result.time) == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert result["v(out)"][2] == pytest.approx(0.35)
    # 2 mA drawn for 2 ns at 0.7 V is 2.8 pJ; ngspice gives a source's current as negative when it delivers
    assert result.energy("i(vdd_rx)", 0.7, 1e-9, 3e-9) == pytest.approx(2.8e-12, rel=1e-6)


def test_missing_file_fails():
    with pytest.raises(waves.WaveError):
        waves.read(CASES / "no_such_file.txt")


def test_garbled_file_fails():
    with pytest.raises(waves.WaveError):
        waves.read(CASES / "wrdata_garbled.txt")


def test_missing_vector_fails():
    with pytest.raises(waves.WaveError):
        waves.read(CASES / "wrdata_supply.txt")["v(absent)"]


def test_headerless_file_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 1\n1e-9 2\n")
    with pytest.raises(waves.WaveError):
        waves.read(path)
