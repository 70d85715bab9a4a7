import subprocess

import numpy as np
import pytest

from snorx.measure.raw import RawError, read_raw

RC_DECK = """rc step for the raw reader
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
tran 1p 5n 0 5p
write rc.raw v(out) i(v1)
.endc
.end
"""


@pytest.fixture
def rc_raw(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "rc.sp").write_text(RC_DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "rc.raw"


def test_rc_step_reads_back(rc_raw):
    vectors = read_raw(rc_raw)
    assert set(vectors) == {"time", "v(out)", "i(v1)"}
    t, v = vectors["time"], vectors["v(out)"]
    assert np.interp(1e-9, t, v) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(5e-9, t, v) == pytest.approx(1 - np.exp(-5), abs=0.01)
    assert vectors["i(v1)"][len(t) // 10] < 0


def test_truncated_raw_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(RawError):
        read_raw(cut)


def test_garbled_header_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Pints:"))
    with pytest.raises(RawError):
        read_raw(garbled)
    missing = tmp_path / "text.raw"
    missing.write_bytes(data.replace(b"Binary:", b"Values:"))
    with pytest.raises(RawError):
        read_raw(missing)


def test_garbled_data_fails(rc_raw, tmp_path):
    data = bytearray(rc_raw.read_bytes())
    start = data.find(b"Binary:\n") + 8
    data[start + 8 * 3:start + 8 * 4] = np.array([np.nan]).tobytes()
    bad = tmp_path / "nan.raw"
    bad.write_bytes(bytes(data))
    with pytest.raises(RawError):
        read_raw(bad)
