"""Pump sizing tests"""

import os
import re
import subprocess
import sys

import pytest

from baolift import sizing
from baolift.sizing import SizingError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


# Known answers from "Study, modelling and design of a CNTFET-based chemical
# multisensor" (Heitz), section 4.6.3: the 22 V pump with N = 10, 42 uA,
# 10 MHz, VDD = 3.3 V and alpha = 5%, whose cell is given as about 1.5 pF

def test_thesis_cell_capacitance():
    c = sizing.cell_capacitance(10, 42e-6, 10e6, 3.3, 22.0, 0.05)
    print(f"C = {c * 1e12:.4f} pF")
    assert close(c, 1.571e-12, 0.02)


def test_clock_is_not_edge_rate():
    # Reading f as the 20 MHz edge rate halves C and misses the thesis value
    c = sizing.cell_capacitance(10, 42e-6, 20e6, 3.3, 22.0, 0.05)
    print(f"C at the edge rate = {c * 1e12:.4f} pF")
    assert close(c, 0.786e-12, 0.02)
    assert not close(c, 1.571e-12, 0.2)


def test_cell_capacitance_out_of_reach():
    with pytest.raises(SizingError):
        sizing.cell_capacitance(4, 200e-6, 50e6, 1.8, 9.0, 0.05)


# Section 4.6.2: the pump of Pelliconi with N = 5, C = 2.5 pF, 100 MHz and
# about 10% parasitic. The section gives these parameters, and the figures
# below follow from (4.18) and (4.19) with lambda = 1/1.1.

@pytest.mark.parametrize("vdd, expected", [(1.6, 8.873), (1.8, 9.982), (2.0, 11.09)])
def test_pelliconi_open_circuit(vdd, expected):
    voc = sizing.open_circuit_output(vdd, vdd, 5, 1 / 1.1)
    print(f"VDD {vdd} V: Voc = {voc:.3f} V")
    assert close(voc, expected, 0.002)


def test_pelliconi_thevenin():
    rth = sizing.thevenin_resistance(5, 100e6, 2.5e-12, 0.25e-12)
    print(f"Rth = {rth:.1f} Ohm")
    assert close(rth, 9091, 0.002)

    # Five stage drops make the Thevenin drop
    drop = sizing.stage_drop(100e-6, 100e6, 2.5e-12, 0.25e-12)
    assert close(5 * drop, 100e-6 * rth, 1e-9)


def test_stress_bound():
    bound = sizing.stress_bound(0.95, 1.45, 1.98)
    print(f"stress bound = {bound:.4f} V")
    assert abs(bound - 2.0) <= 0.01
    assert sizing.stress_bound(0.95, 1.45, 1.62) < bound


def test_drivers_on_vdd_fail():
    with pytest.raises(SizingError):
        sizing.check_stress(0.95, 1.98)
    with pytest.raises(SizingError):
        sizing.size(vdrv=1.98)


def test_overdrive():
    overdrive = sizing.check_overdrive(0.63)
    print(f"overdrive at ss_cold = {overdrive:.3f} V")
    assert abs(overdrive - 0.125) < 0.001


def test_regular_pfet_fails():
    # pfet_01v8 has about 0.9 V of threshold at ss_cold
    with pytest.raises(SizingError):
        sizing.size(vt_p_ss_cold=0.9)


def test_size_meets_targets():
    result = sizing.size()
    for line in result.lines():
        print(line)
    assert result.stress_v <= 2.0
    assert result.open_loop_200ua_ss_v >= 5.4
    assert result.transfer_ns <= 5.5
    assert 0.3 <= result.edge_fast_ns <= result.edge_slow_ns <= 0.8
    assert result.packet_ff_pc <= 5.0
    assert result.mim_side_um <= 30
    assert 1.30 <= result.vdrv_v <= 1.40


def test_command_line():
    done = subprocess.run([sys.executable, "-m", "baolift.sizing"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0
    assert re.search(r"^mim_units = \d+$", done.stdout, re.M)


def test_command_line_error(monkeypatch, capsys):
    def failing():
        raise SizingError("switch overdrive at ss_cold is too small")

    monkeypatch.setattr(sizing, "size", failing)
    assert sizing.main() != 0
    assert "overdrive" in capsys.readouterr().err


def core_sizes(path):
    with open(path) as handle:
        lines = [line.split("*")[0].lower() for line in handle if not line.startswith("*")]
    text = "\n".join(lines).replace("\n+", " ")
    sizes = {"mim": set(), "nfet": set(), "pfet": set(), "driver_n": set(), "driver_p": set()}
    units = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words if "=" not in word]
        model = nodes[-1]
        if model.endswith("cap_mim_m3_1"):
            sizes["mim"].add((float(params["w"]), float(params["l"])))
            units[nodes[1]] = units.get(nodes[1], 0) + 1
        elif model.endswith("nfet_01v8_lvt") and nodes[1].startswith("top"):
            sizes["nfet"].add(float(params["w"]))
        elif model.endswith("pfet_01v8_lvt") and nodes[1].startswith("top"):
            sizes["pfet"].add((float(params["w"]), float(params["l"])))
        elif nodes[1] == "plate" and model.endswith("nfet_01v8"):
            sizes["driver_n"].add(float(params["w"]))
        elif nodes[1] == "plate" and model.endswith("pfet_01v8"):
            sizes["driver_p"].add(float(params["w"]))
    return sizes, units


def test_core_matches_sizing():
    # This fails whenever the core and the sizing disagree
    sizes, units = core_sizes(os.path.join(ROOT, "cells", "baolift_core.spice"))
    result = sizing.size()
    print("core", sizes, units)
    side = float(result.mim_side_um)
    assert sizes["mim"] == {(side, side)}
    assert set(units.values()) == {result.mim_units}
    assert sizes["nfet"] == {float(result.nfet_w_um)}
    assert sizes["pfet"] == {(float(result.pfet_w_um), result.pfet_l_um)}
    assert sizes["driver_n"] == {float(result.driver_n_w_um)}
    assert sizes["driver_p"] == {float(result.driver_p_w_um)}


def test_stress_checked_at_trim_code_0():
    # 1.40 V holds at 5.0 V out but not at code 0 (4.5 V) with a 1.98 V supply
    assert sizing.stress_bound(0.967, 1.40, 1.98, 5.0) <= 2.0
    with pytest.raises(SizingError, match="4.500 V out"):
        sizing.check_stress(0.967, 1.40)


def test_bounds_cover_every_supply_and_trim_end():
    table = sizing.overdrive_table(0.63)
    supplies = {vdd for vdd, _ in table}
    outputs = {round(v_out, 3) for _, v_out in table}
    print(sorted(table.items()))
    assert supplies == {1.62, 1.80, 1.98}
    assert {4.5, 5.0, 5.469} <= outputs
    assert abs(table[(1.98, 4.5)]) < 1e-9
    assert abs(min(table.values())) < 1e-9


def test_vdrv_from_code_0_at_high_supply():
    result = sizing.size()
    worst = max(sizing.stress_bound(result.lambda_ff, result.vdrv_v, vdd, v_out)
                for vdd, v_out in sizing.operating_points())
    print(f"vdrv = {result.vdrv_v} V, worst stress bound = {worst:.3f} V")
    assert worst <= 2.0
    assert sizing.stress_bound(result.lambda_ff, result.vdrv_v + 0.005, 1.98, 4.5) > 2.0
