"""Block bench measurement tests"""

import os
import shutil
import subprocess

import pytest

from baolift import blockmeasure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def run_deck(folder, reverse=False):
    # Generate the raw files from the deck, because waveforms are not kept
    shutil.copy(os.path.join(CASES, "block_cells.spice"), folder)
    with open(os.path.join(CASES, "block_stress.sp")) as handle:
        deck = handle.read()
    if reverse:
        xn = "xn out g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        xp = "xp n p p p sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
        cells = open(os.path.join(folder, "block_cells.spice")).read()
        assert xn + xp in cells
        with open(os.path.join(folder, "block_cells.spice"), "w") as handle:
            handle.write(cells.replace(xn + xp, xp + xn))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    print("running ngspice on block_stress.sp, reversed" if reverse
          else "running ngspice on block_stress.sp")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def measure(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = blockmeasure.main([bench])
    output = capsys.readouterr()
    print(output.out, output.err)
    return status, output.out


@pytest.mark.parametrize("reverse", [False, True])
def test_known_stress_inside_block(tmp_path, monkeypatch, capsys, reverse):
    run_deck(tmp_path, reverse)
    status, out = measure(monkeypatch, capsys, tmp_path, "block")
    assert status == 0

    # xn's gate carries 2.5 V; xother's 3 V lies outside xdut
    figures = [line for line in out.splitlines() if line.startswith("stress_max_v =")]
    assert len(figures) == 1
    volts = float(figures[0].split("=")[1])
    assert abs(volts - 2.5) < 1e-3
    assert "xdut.xn" in out


def test_block_devices_only(tmp_path):
    run_deck(tmp_path)
    devices = blockmeasure.block_devices(os.path.join(tmp_path, "run.sp"))
    assert sorted(device.name for device in devices) == ["xdut.xn", "xdut.xp"]
    with pytest.raises(blockmeasure.WaveformError):
        blockmeasure.block_devices(os.path.join(tmp_path, "run.sp"), block="xnone")


def test_missing_node_fails(tmp_path, monkeypatch, capsys):
    run_deck(tmp_path)
    status, out = measure(monkeypatch, capsys, tmp_path, "block_partial")
    assert status == 1
    assert "stress_max_v" not in out


def test_missing_or_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    run_deck(tmp_path)
    status, out = measure(monkeypatch, capsys, tmp_path, "absent")
    assert status == 1
    assert "stress_max_v" not in out

    data = open(os.path.join(tmp_path, "block.raw"), "rb").read()
    with open(os.path.join(tmp_path, "cut.raw"), "wb") as handle:
        handle.write(data[:-200])
    status, out = measure(monkeypatch, capsys, tmp_path, "cut")
    assert status == 1
    assert "stress_max_v" not in out
