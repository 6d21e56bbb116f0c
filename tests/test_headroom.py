import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import headroom
from meas import MeasureError
from test_conversion import figures, install_ngspice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "headroom_cells.spice"
LO_FREQ = 2.442e9

EXPECTED_DEVICES = [
    ("rxfe_core", "xm1", "sky130_fd_pr__nfet_01v8_lvt"),
    ("rxfe_core", "xm1r", "sky130_fd_pr__nfet_01v8_lvt"),
    ("rxfe_core", "xm7", "sky130_fd_pr__pfet_01v8_lvt"),
    ("rxfe_bias", "xinvn", "sky130_fd_pr__nfet_01v8"),
    ("rxfe_bias", "xrep1", "sky130_fd_pr__pfet_01v8_lvt"),
    ("rxfe_ifload", "xm_sink_p", "sky130_fd_pr__nfet_01v8"),
    ("rxfe_ifload", "xm_pd_header", "sky130_fd_pr__pfet_01v8"),
]


# NETLIST

def test_devices_of_the_three_blocks():
    assert headroom.devices(CELLS) == EXPECTED_DEVICES


def test_block_without_devices(tmp_path):
    cut = tmp_path / "cells.spice"
    text = CELLS.read_text()
    start = text.index(".subckt rxfe_ifload")
    cut.write_text(text[:start] + text[text.index(".ends", start) + len(".ends"):])
    with pytest.raises(MeasureError, match="rxfe_ifload"):
        headroom.devices(cut)


def test_devices_missing_netlist(tmp_path):
    with pytest.raises(OSError):
        headroom.devices(tmp_path / "absent.spice")


def test_vector_path():
    assert (headroom.vector("rxfe_bias", "xrep1", "sky130_fd_pr__pfet_01v8_lvt", "vdsat")
            == "@m.xdut.xfrontend.xbias.xrep1.msky130_fd_pr__pfet_01v8_lvt[vdsat]")


def test_deck_has_every_device(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "corner.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    lines = headroom.deck(EXPECTED_DEVICES).splitlines()
    assert not any(line.strip().startswith(("* SAVES", "* RECORDS")) for line in lines)
    saves = [line for line in lines if line.startswith("save ")]
    assert len(saves) == len(EXPECTED_DEVICES)
    assert saves[0] == ("save @m.xdut.xfrontend.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] "
                        "@m.xdut.xfrontend.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] "
                        "@m.xdut.xfrontend.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id]")

    # the saves come before both runs, each run's records after its own tran
    records = {run: [index for index, line in enumerate(lines)
                     if line.startswith(f"wrdata {run}_")] for run in ("running", "static")}
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert [len(found) for found in records.values()] == [len(EXPECTED_DEVICES)] * 2
    assert max(lines.index(save) for save in saves) < trans[0] < min(records["running"])
    assert max(records["running"]) < trans[1] < min(records["static"])
    assert lines[records["static"][-1]].startswith("wrdata static_ifload_xm_pd_header @m.xdut"
                                                   ".xfrontend.xifload.xm_pd_header.")


# MARGINS

TIME = np.arange(100e-9, 210e-9 + 1e-15, 20e-12)


def test_margin_mean_and_worst():
    vds = 0.5 + 0.08 * np.sin(2 * np.pi * LO_FREQ * TIME)
    vdsat = np.full(TIME.size, 0.2)
    mean, worst = headroom.margins(TIME, vds, vdsat, *headroom.RUNNING)
    assert mean == pytest.approx(0.3, abs=1e-4)
    assert worst == pytest.approx(0.22, abs=1e-3)


@pytest.mark.parametrize("dip_at", [110e-9, 190e-9])
def test_margin_worst_either_end(dip_at):
    vds = 0.5 - 0.35 * np.exp(-((TIME - dip_at) / 0.3e-9) ** 2)
    vdsat = 0.2 + 0.05 * np.exp(-((TIME - (300e-9 - dip_at)) / 0.3e-9) ** 2)
    _, worst = headroom.margins(TIME, vds, vdsat, *headroom.RUNNING)
    assert worst == pytest.approx(-0.05, abs=2e-3)


def test_margin_pmos_convention():
    # a PMOS with 0.44 V of VSD and 0.28 V of VSDSAT, as ngspice gives it
    mean, _ = headroom.margins(TIME, np.full(TIME.size, 0.44), np.full(TIME.size, 0.28),
                               *headroom.RUNNING)
    assert mean == pytest.approx(0.16)


def test_margin_negative_vdsat_fails():
    with pytest.raises(MeasureError, match="sign convention"):
        headroom.margins(TIME, np.full(TIME.size, -0.44), np.full(TIME.size, -0.28),
                         *headroom.RUNNING)


@pytest.mark.parametrize("vds, vdsat, window", [
    (None, np.full(TIME.size, 0.2), headroom.RUNNING),
    (np.full(TIME.size, np.nan), np.full(TIME.size, 0.2), headroom.RUNNING),
    (["x"] * TIME.size, np.full(TIME.size, 0.2), headroom.RUNNING),
    (np.full(TIME.size - 1, 0.5), np.full(TIME.size, 0.2), headroom.RUNNING),
    (np.full(TIME.size, 0.5), np.full(TIME.size, 0.2), (50e-9, 150e-9)),
])
def test_margin_bad_input(vds, vdsat, window):
    with pytest.raises(MeasureError):
        headroom.margins(TIME, vds, vdsat, *window)


# BENCH

# Every device gets its own levels from this table (vds, vdsat, id); the
# running record adds LO ripple on vds, the static one none.
FAKE_HEADROOM = """
import numpy as np

LEVELS = {levels!r}
RIPPLE = 0.05

for line in deck.splitlines():
    if not line.startswith("wrdata "):
        continue
    output = line.split()[1]
    run, device = output.split("_", 1)
    vds, vdsat, current = LEVELS[device]
    if run == "running":
        time = np.arange(100e-9, 210e-9 + 1e-15, 20e-12)
        vds = vds + RIPPLE * np.sin(2 * np.pi * 2.442e9 * time)
    else:
        time = np.arange(10e-9, 20e-9 + 1e-15, 0.1e-9)
        vds = vds - 0.01 + 0 * time
    ones = np.ones(time.size)
    np.savetxt(output, np.column_stack([time, vds, time, vdsat * ones, time, current * ones]),
               fmt="% .10e")
"""

LEVELS = {"core_xm1": (0.6, 0.1, 1.4e-3), "core_xm1r": (0.55, 0.1, 0.2e-3),
          "core_xm7": (0.4, 0.15, 0.1e-3), "bias_xinvn": (0.0, 0.05, 1e-12),
          "bias_xrep1": (0.25, 0.2, 20e-6), "ifload_xm_sink_p": (0.8, 0.2, 0.2e-3),
          "ifload_xm_pd_header": (0.05, 0.3, 20e-6)}


def run_headroom(tmp_path, levels=LEVELS, netlist=CELLS, extra=""):
    bin_folder = install_ngspice(tmp_path / "bin", FAKE_HEADROOM.format(levels=levels) + extra)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    header = tmp_path / "corner.sp"
    header.write_text("* corner\n")
    env = dict(os.environ, PATH=str(bin_folder), SIGNOFF_DIR=str(run),
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "benches/headroom.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_bench_figures(tmp_path):
    values = figures(run_headroom(tmp_path))
    assert len(values) == 4 * len(LEVELS) + 2
    for device, (vds, vdsat, current) in LEVELS.items():
        assert values[f"{device}_margin_v"] == pytest.approx(vds - vdsat, abs=1e-4), device
        assert values[f"{device}_worst_v"] == pytest.approx(vds - vdsat - 0.05, abs=1e-3)
        assert values[f"{device}_static_v"] == pytest.approx(vds - vdsat - 0.01, abs=1e-6)
        assert values[f"{device}_id_ua"] == pytest.approx(current * 1e6, rel=1e-6)
    assert values["stack_ma"] == pytest.approx(1.4)
    assert values["replica_ua"] == pytest.approx(200.0)


def test_bench_without_replica(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(line for line in CELLS.read_text().splitlines(keepends=True)
                               if not line.startswith("xm1r ")))
    result = run_headroom(tmp_path, netlist=netlist)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "core_xm1r" in result.stderr


@pytest.mark.parametrize("extra", [
    "sys.exit(1)\n",
    'os.remove("static_core_xm7")\n',
    'open("running_bias_xrep1", "w").write(" 1e-7 0.2 1e-7\\n")\n',
    'print("Error: no such vector")\n',
])
def test_bench_fails(tmp_path, extra):
    result = run_headroom(tmp_path, extra=extra)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("headroom.py: ")


# TABLE

def device_figures(device, margin, worst=None, static=None, current=100.0):
    return {f"{device}_id_ua": current, f"{device}_margin_v": margin,
            f"{device}_worst_v": margin if worst is None else worst,
            f"{device}_static_v": margin if static is None else static}


def write_corner(folder, corner, figures_by_device, stack=1.4, replica=200.0):
    run = folder / "spec" / "headroom" / corner
    run.mkdir(parents=True)
    values = {"stack_ma": stack, "replica_ua": replica}
    for each in figures_by_device:
        values.update(each)
    (run / "command.log").write_text("".join(f"{name} = {value:g}\n"
                                             for name, value in values.items()))


def corner_devices(quad_worst, pref, rep, sink_current=200.0):
    return [device_figures("core_xm1", 0.55), device_figures("core_xm7", 0.3, quad_worst, 0.42),
            device_figures("bias_xpref", pref), device_figures("bias_xrep1", rep),
            device_figures("bias_xinvn", -0.1, current=1e-4),
            device_figures("ifload_xm_pd_header", -0.6),
            device_figures("ifload_xm_sink_p", 0.6, current=sink_current)]


def headroom_table(tmp_path, capsys, tt, ss_cold):
    write_corner(tmp_path, "tt", tt)
    write_corner(tmp_path, "ss_cold", ss_cold, stack=1.2, replica=180.0)
    assert headroom.table(str(tmp_path)) == 0
    return capsys.readouterr().out


@pytest.mark.parametrize("low_corner", ["tt", "ss_cold"])
def test_table_flags(tmp_path, capsys, low_corner):
    low = corner_devices(quad_worst=0.04, pref=0.05, rep=0.05)
    high = corner_devices(quad_worst=0.2, pref=0.3, rep=0.25)
    text = headroom_table(tmp_path, capsys, *((low, high) if low_corner == "tt" else (high, low)))
    lines = text.splitlines()
    assert lines[1].split()[-2:] == ["tt", "ss_cold"]
    flagged = lines[lines.index("under 0.1 V: 2") + 1:]
    assert flagged == [f"  core_xm7 worst in LO cycle at {low_corner}: 0.040 V",
                       f"  bias_xpref LO running at {low_corner}: 0.050 V"]

    rep = next(line for line in lines if line.startswith("bias_xrep1"))
    assert "~" in rep and "!" not in rep
    header = next(line for line in lines if line.startswith("ifload_xm_pd_header"))
    assert header.count("~") == 2
    assert "no bias current (under 0.5 uA): bias_xinvn" in lines
    stack = next(line for line in lines if line.startswith("stack_ma"))
    assert stack.split()[1:] == (["1.400", "1.200", "mA"])


def test_table_quad_rows(tmp_path, capsys):
    devices = corner_devices(quad_worst=0.2, pref=0.3, rep=0.25)
    text = headroom_table(tmp_path, capsys, devices, devices)
    rows = [line for line in text.splitlines() if line.startswith("core_xm7")]
    assert len(rows) == 2
    assert "LO static" in rows[0] and rows[0].split()[-2:] == ["0.420", "0.420"]
    assert "worst in LO cycle" in rows[1] and rows[1].split()[-2:] == ["0.200", "0.200"]
    assert "under 0.1 V: none" in text


def test_table_device_biased_at_one_corner(tmp_path, capsys):
    biased = corner_devices(quad_worst=0.2, pref=0.3, rep=0.25)
    idle = corner_devices(quad_worst=0.2, pref=0.3, rep=0.25, sink_current=0.1)
    text = headroom_table(tmp_path, capsys, biased, idle)
    assert any(line.startswith("ifload_xm_sink_p") for line in text.splitlines())


def test_table_missing_figure(tmp_path):
    write_corner(tmp_path, "tt", corner_devices(0.2, 0.3, 0.25))
    short = corner_devices(0.2, 0.3, 0.25)
    del short[2]["bias_xpref_margin_v"]
    write_corner(tmp_path, "ss_cold", short)
    with pytest.raises(MeasureError, match="bias_xpref_margin_v"):
        headroom.table(str(tmp_path))


def test_table_empty_folder(tmp_path):
    with pytest.raises(MeasureError):
        headroom.table(str(tmp_path))
