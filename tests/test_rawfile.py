import numpy as np
import pytest

from conftest import run_post, write_raw
from orapa60.rawfile import RawFileError, load, read

TRAN_DECK = """raw file reader check
V1 a 0 sin(0 1 1G)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 10p 2n
let vsrc = v(a)
let vout = 2 * v(b)
let isup = -i(v1)
write amplify.raw vsrc vout isup
write tran.raw v(a) i(v1)
set filetype=ascii
write tran_ascii.raw v(a) i(v1)
set filetype=binary
set appendwrite
ac lin 5 1Meg 1G
write two_plots.raw tran1.v(b)
write two_plots.raw ac1.v(b)
.endc
.end
"""

SP_DECK = """series pad between two 50 ohm ports
V1 a 0 dc 0 ac 1 portnum 1 z0 50
R1 a b 50
V2 b 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 120 1G 120G
write sparam.raw s_1_1 s_2_1 s_1_2 s_2_2
set filetype=ascii
write sparam_ascii.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
"""


@pytest.fixture
def tran(ngspice):
    return ngspice(TRAN_DECK)


def test_transient_binary_and_ascii(tran):
    binary, = read(tran / "tran.raw")
    text, = read(tran / "tran_ascii.raw")
    assert binary.name == "Transient Analysis" and binary.flags == "real"
    assert list(binary.vectors) == ["time", "v(a)", "i(v1)"]
    for name in binary.vectors:
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-12, atol=1e-18)

    time = binary["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
    np.testing.assert_allclose(binary["V(A)"], np.sin(2 * np.pi * 1e9 * time), atol=1e-9)


def test_let_vectors_and_two_plots(tran):
    plot = load(tran / "amplify.raw", "time", "vsrc", "vout", "isup")
    assert list(plot.vectors) == ["time", "v(vsrc)", "vout", "i(isup)"]
    np.testing.assert_allclose(plot["vout"], 2 * read(tran / "two_plots.raw")[0]["v(tran1.v(b))"])
    np.testing.assert_allclose(plot["isup"], -read(tran / "tran.raw")[0]["i(v1)"])

    first, second = read(tran / "two_plots.raw")
    assert (first.name, first.flags) == ("Transient Analysis", "real")
    assert (second.name, second.flags) == ("AC Analysis", "complex")
    np.testing.assert_allclose(second.scale, np.linspace(1e6, 1e9, 5))
    assert all(np.iscomplexobj(values) for values in second.vectors.values())


def test_complex_sp(ngspice):
    folder = ngspice(SP_DECK)
    binary, = read(folder / "sparam.raw")
    text, = read(folder / "sparam_ascii.raw")
    assert binary.flags == "complex"
    np.testing.assert_allclose(binary.scale, np.arange(1, 121) * 1e9)
    for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"):
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-12)

    # a 50 ohm series pad: S11 = 1/3, S21 = 2/3
    np.testing.assert_allclose(binary["s_1_1"], 1 / 3, atol=1e-9)
    np.testing.assert_allclose(binary["s_2_1"], 2 / 3, atol=1e-9)

    status, figures, _, _ = run_post(folder, "sparam")
    assert status == 0
    assert figures["s21_db"] == pytest.approx(20 * np.log10(2 / 3), abs=1e-5)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-5)
    assert figures["delta_max"] == pytest.approx(1 / 3, abs=1e-6)
    assert figures["k_min"] == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("name", ["tran.raw", "tran_ascii.raw"])
def test_truncated_file_fails(tran, name):
    data = (tran / name).read_bytes()
    (tran / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        read(tran / "cut.raw")

    header_end = data.index(b"Variables:")
    (tran / "cut.raw").write_bytes(data[:header_end])
    with pytest.raises(RawFileError, match="header cut short"):
        read(tran / "cut.raw")


@pytest.mark.parametrize("old, new", [(b"Flags: real", b"Flags: realistic"),
                                      (b"No. Points: ", b"No. Pints: "),
                                      (b"No. Variables: 3", b"No. Variables: x"),
                                      (b"No. Variables: 3", b"No. Variables: 4"),
                                      (b"\t2\ti(v1)", b"\t5\ti(v1)")])
def test_garbled_header_fails(tran, old, new):
    data = (tran / "tran.raw").read_bytes()
    assert old in data
    (tran / "bad.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read(tran / "bad.raw")


def test_garbled_values_fail(tmp_path):
    time = np.linspace(0, 1e-9, 4)
    write_raw(tmp_path / "x.raw", {"time": time, "vout": time}, binary=False)
    data = (tmp_path / "x.raw").read_bytes()
    (tmp_path / "x.raw").write_bytes(data.replace(b" 2\t", b" 7\t"))
    with pytest.raises(RawFileError, match="out of sequence"):
        read(tmp_path / "x.raw")

    (tmp_path / "y.raw").write_bytes(data + b"trailing words\n")
    with pytest.raises(RawFileError):
        read(tmp_path / "y.raw")


def test_missing_file_and_vector(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")

    write_raw(tmp_path / "x.raw", {"time": np.arange(3.0), "vout": np.zeros(3)})
    with pytest.raises(RawFileError, match="vsrc"):
        load(tmp_path / "x.raw", "vsrc")
    with pytest.raises(RawFileError, match="vsrc"):
        read(tmp_path / "x.raw")[0]["vsrc"]


def test_broken_file_fails_the_command(tran):
    data = (tran / "amplify.raw").read_bytes()
    (tran / "amplify.raw").write_bytes(data[:-40])
    status, figures, stdout, stderr = run_post(tran, "amplify", "--pin-dbm", "-30")
    assert status == 1 and not figures
    assert "truncated" in stderr and len(stderr.strip().splitlines()) == 1

    (tran / "amplify.raw").write_bytes(data.replace(b"Flags: real", b"Flags: banana"))
    status, figures, _, stderr = run_post(tran, "amplify", "--pin-dbm", "-30")
    assert status == 1 and "flags" in stderr
