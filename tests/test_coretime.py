import os

import pytest

from pacmix import coretime

NGSPICE = "cd /x && stdbuf -oL ngspice -b /x/run.sp\n"


def tool_run(folder, path, command, start, minutes):
    log = folder / path
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("done\n")
    cmd = log.with_name(log.name + ".cmd")
    cmd.write_text(command)
    os.utime(cmd, (start, start))
    os.utime(log, (start + 60 * minutes, start + 60 * minutes))


def test_rows_for_benches_faults_and_tools(tmp_path):
    channel, array = tmp_path / "pacmix", tmp_path / "unary_array"
    tool_run(channel, "spec/static/tt_sample_1/run.log", NGSPICE, 1000, 1.5)
    tool_run(channel, "spec/static/tt_sample_2/run.log", NGSPICE, 1000, 0.5)
    tool_run(channel, "faults/pd_gate_tied_low/patch.log", "cd /c && patch -p1 --batch -i x.patch\n", 2000, 0.0)
    tool_run(channel, "faults/pd_gate_tied_low/run.log", "cd /c && /opt/signoff/bin/signoff run x.toml\n", 2000, 9.0)
    tool_run(channel, "faults/pd_gate_tied_low/run/spec/powerdown/ff_hot/run.log", NGSPICE, 2000, 4.0)
    tool_run(array, "spec/array/ss_hot/run.log", NGSPICE, 3000, 3.0)
    tool_run(array, "spec/array/ss_hot/post.log", "cd /a && bash -e -o pipefail -c 'python3 -m pacmix.post.array'\n", 3000, 0.1)
    tool_run(array, "cells/pacmix_unary_array/extract.log", "cd /a && magic -dnull -noconsole x.tcl\n", 3000, 0.25)
    tool_run(array, "faults/lo_crossed_cell/build.log", "cd /c && bash -c 'magic x.tcl'\n", 4000, 0.75)
    tool_run(array, "faults/lo_crossed_cell/run/cells/pacmix_unary_array/netgen.log", "cd /c && netgen -batch x\n", 4000, 0.5)

    rows = coretime.core_minutes(channel)
    assert rows["static"] == (2, pytest.approx(2.0, abs=1e-6))
    assert rows["powerdown (fault pd_gate_tied_low)"] == (1, pytest.approx(4.0, abs=1e-6))
    assert rows["patch (fault pd_gate_tied_low)"][0] == 1
    assert not any("signoff" in row for row in rows)       # the fault's wrapper run is not counted twice
    rows = coretime.core_minutes(array)
    assert rows["array"] == (1, pytest.approx(3.0, abs=1e-6))
    assert rows["array post"] == (1, pytest.approx(0.1, abs=1e-6))
    assert rows["magic"] == (1, pytest.approx(0.25, abs=1e-6))
    assert rows["build (fault lo_crossed_cell)"] == (1, pytest.approx(0.75, abs=1e-6))
    assert rows["netgen (fault lo_crossed_cell)"] == (1, pytest.approx(0.5, abs=1e-6))

    text = coretime.table([channel, array])
    assert "| all | | 9 | 10.6 |" in text
    assert "| unary_array | array | 1 | 3.0 |" in text
    assert text.endswith(f"Not counted: {coretime.NOT_COUNTED}.")


def test_a_command_without_its_log_fails(tmp_path):
    tool_run(tmp_path, "spec/static/tt/run.log", NGSPICE, 1000, 1.0)
    (tmp_path / "spec/static/tt/run.log").unlink()
    with pytest.raises(coretime.CoreTimeError, match="no log"):
        coretime.core_minutes(tmp_path)


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(coretime.CoreTimeError, match="no tool runs"):
        coretime.core_minutes(tmp_path)
    with pytest.raises(coretime.CoreTimeError, match="not a signoff run folder"):
        coretime.core_minutes(tmp_path / "missing")
    assert coretime.main(["coretime", str(tmp_path / "missing")]) == 1


def test_tool_of_a_command_line():
    assert coretime.tool_of(NGSPICE) == "ngspice"
    assert coretime.tool_of("cd '/a b' && /usr/bin/klayout -b -r x.drc\n") == "klayout"
    assert coretime.tool_of("cd /c && bash -eo pipefail -c 'magic -dnull x.tcl > log'\n") == "magic"
    with pytest.raises(coretime.CoreTimeError):
        coretime.tool_of("cd /x && \n")
