# ==================================================================================================
# test_rawfile.py    ngspice raw files, whole, cut and missing
# ==================================================================================================
import subprocess

import numpy as np
import pytest

from model.rawfile import RawFileError, read_raw

DECK = """* rc low pass
v1 a 0 dc 1 ac 1
r1 a b 1k
c1 b 0 1n
.control
ac dec 10 1k 10meg
write rc.raw v(b)
.endc
.end
"""


@pytest.fixture
def raw_file(tmp_path):
    (tmp_path / "rc.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "rc.raw"


def test_whole_file_reads_its_pole(raw_file):
    data = read_raw(raw_file, ["v(b)"])
    pole = 1 / (2 * np.pi * 1e3 * 1e-9)
    assert len(data["axis"]) == 41
    assert np.allclose(data["v(b)"], 1 / (1 + 1j * data["axis"] / pole), rtol=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="missing"):
        read_raw(tmp_path / "absent.raw", ["v(b)"])


def test_file_cut_in_its_data_fails(raw_file):
    data = raw_file.read_bytes()
    raw_file.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(raw_file, ["v(b)"])


def test_file_cut_after_its_header_fails(raw_file):
    data = raw_file.read_bytes()
    raw_file.write_bytes(data[: data.index(b"Binary:") + len(b"Binary:\n")])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(raw_file, ["v(b)"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw", ["v(b)"])


def test_absent_trace_fails(raw_file):
    with pytest.raises(RawFileError, match="no trace"):
        read_raw(raw_file, ["v(c)"])
