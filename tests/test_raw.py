import numpy as np
import pytest

from pacmix import raw


def write_raw(path, names, rows, binary=True, points=None):
    points = len(rows) if points is None else points
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8")
    if binary:
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())
    else:
        body = "".join(f" {n}\t{row[0]:.12e}\n" + "".join(f"\t{v:.12e}\n" for v in row[1:]) for n, row in enumerate(data))
        path.write_text("\n".join(head) + "\nValues:\n" + body)


def rows(stop=10e-9, n=101):
    t = np.linspace(0, stop, n)
    return np.column_stack([t, np.sin(t * 1e9)])


def test_valid_file_reads(tmp_path):
    for binary in (True, False):
        path = tmp_path / f"ok{binary}.raw"
        write_raw(path, ["time", "v(out)"], rows(), binary)
        plot = raw.plot(path, "transient")
        assert plot["v(out)"].shape == (101,)
        raw.require_stop(plot, 10e-9)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(out)"], rows())
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    write_raw(path, ["time", "v(out)"], rows())
    path.write_bytes(path.read_bytes().replace(b"No. Points: 101", b"No. Pints: 101", 1))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_ascii_data_fail(tmp_path):
    path = tmp_path / "garbled_ascii.raw"
    write_raw(path, ["time", "v(out)"], rows(), binary=False)
    path.write_text(path.read_text().replace("e-", "q-", 5))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_valid_but_short_file_fails(tmp_path):
    # A run aborted at 6 ns of 10 writes a well-formed file whose last point is not the end.
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(out)"], rows(stop=6e-9, n=61))
    plot = raw.plot(path, "transient")
    with pytest.raises(raw.RawError, match="before its stop time"):
        raw.require_stop(plot, 10e-9)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "ok.raw"
    write_raw(path, ["time", "v(out)"], rows())
    with pytest.raises(raw.RawError, match="no vector"):
        raw.plot(path)["v(other)"]
