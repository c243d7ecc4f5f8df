"""Waveform measurement tests"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from baolift.waveform import (Device, Junction, WaveformError, crossings, cycle_average,
                              device_stress, first_rise, junction_forward_bias, mim_voltage,
                              netlist_devices, read_netlist, read_raw, returned_charge,
                              rise_time, ripple, settled_average, step_disturbance,
                              tub_junctions)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # Generate the raw files from the decks, because waveforms are not kept
    folder = tmp_path_factory.mktemp("raw")
    for name in os.listdir(CASES):
        shutil.copy(os.path.join(CASES, name), folder)
    for deck in ("rc_step.sp", "nested.sp"):
        print("running ngspice on", deck)
        subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return folder


def test_read_binary_and_ascii(runs):
    binary = read_raw(os.path.join(runs, "rc_step.raw"))
    ascii_ = read_raw(os.path.join(runs, "rc_step_ascii.raw"))
    print("vectors", sorted(binary))
    assert sorted(binary) == ["a", "b", "time", "vin#branch"]
    assert sorted(ascii_) == sorted(binary)
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-9, atol=1e-15)


def test_rc_step_rise_time(runs):
    waves = read_raw(os.path.join(runs, "rc_step.raw"))

    # 1 kOhm and 10 pF from a step at 10 ns, 2% band
    rise = rise_time(waves["time"], waves["b"], 10e-9, 1.0)
    print(f"rise = {rise * 1e9:.3f} ns")
    assert abs(rise - 10e-9 * math.log(50)) < 0.5e-9

    # The source delivers the current into r1, so its branch current is negative
    current = waves["vin#branch"]
    assert current.min() < -0.9e-3


def test_nested_names_match_raw(runs):
    waves = read_raw(os.path.join(runs, "nested.raw"))
    devices, junctions = netlist_devices(os.path.join(runs, "nested.sp"))
    print("devices", devices)
    print("junctions", junctions)
    assert [device.name for device in devices] == ["xtop.xleaf.xn", "xtop.xleaf.xp"]
    nmos, pmos = devices
    assert nmos.terminals() == {"d": "xtop.node", "g": "high",
                                "s": "xtop.xleaf.mid", "b": "low"}
    assert pmos.terminals() == {"d": "xtop.xleaf.mid", "g": "high",
                                "s": "xtop.node", "b": "xtop.node"}
    for device in devices:
        for net in device.terminals().values():
            assert net == "0" or net in waves

    # nfet junctions run from the body, pfet junctions to the body
    names = {junction.name: (junction.anode, junction.cathode) for junction in junctions}
    assert names["xtop.xleaf.xn:drain"] == ("low", "xtop.node")
    assert names["xtop.xleaf.xp:drain"] == ("xtop.xleaf.mid", "xtop.node")
    assert names["xtop.xd1"] == ("low", "xtop.node")
    assert len(junctions) == 5

    # The gate of xn sees high against low, 3.5 V at the top of the pulse
    volts, name, pair = device_stress(waves, devices)
    print("stress", volts, name, pair)
    assert abs(volts - 3.5) < 1e-6
    assert name == "xtop.xleaf.xn"
    assert set(pair) == {"g", "b"}


def test_root_include_and_kit_skip(monkeypatch, tmp_path):
    monkeypatch.setenv("ROOT", CASES)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    devices, junctions = netlist_devices(os.path.join(CASES, "nested_root.sp"))
    assert len(devices) == 2
    assert len(junctions) == 5


def test_missing_netlist_and_subcircuit(tmp_path):
    with pytest.raises(WaveformError):
        netlist_devices(str(tmp_path / "none.sp"))
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nx1 a b undefined_cell\n.end\n")
    with pytest.raises(WaveformError):
        netlist_devices(str(deck))


def test_missing_raw(tmp_path):
    with pytest.raises(WaveformError):
        read_raw(str(tmp_path / "none.raw"))


def test_truncated_binary(runs, tmp_path):
    data = open(os.path.join(runs, "rc_step.raw"), "rb").read()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(WaveformError):
        read_raw(str(cut))


def test_truncated_ascii(runs, tmp_path):
    text = open(os.path.join(runs, "rc_step_ascii.raw")).read()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(WaveformError):
        read_raw(str(cut))


def test_unknown_header(runs, tmp_path):
    text = open(os.path.join(runs, "rc_step_ascii.raw")).read()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("Flags: real", "Colour: blue\nFlags: real"))
    with pytest.raises(WaveformError):
        read_raw(str(garbled))


def test_no_time_vector(runs, tmp_path):
    text = open(os.path.join(runs, "rc_step_ascii.raw")).read()
    renamed = tmp_path / "renamed.raw"
    renamed.write_text(text.replace("\ttime\ttime", "\tclock\ttime"))
    with pytest.raises(WaveformError):
        read_raw(str(renamed))


def sine(amplitude=0.05, offset=5.0, cycles=10, points=20001):
    time = np.linspace(0, 1e-6, points)
    return time, offset + amplitude * np.sin(2 * np.pi * cycles * time / 1e-6)


def test_settled_average_and_ripple():
    time, value = sine()
    assert abs(settled_average(time, value, 0.1e-6, 0.9e-6) - 5.0) < 1e-6
    assert abs(ripple(time, value, 0.1e-6, 0.9e-6) - 0.1) < 1e-5

    # A ramp averages to its midpoint
    assert abs(settled_average(time, 2 * time / 1e-6, 0.2e-6, 0.6e-6) - 0.8) < 1e-9


def test_window_errors():
    time, value = sine()
    with pytest.raises(WaveformError):
        settled_average(time, value, 0.5e-6, 0.5e-6)
    with pytest.raises(WaveformError):
        ripple(time, value, 0.5e-6, 2e-6)
    with pytest.raises(WaveformError):
        settled_average(time, value[:-1], 0.1e-6, 0.2e-6)


def test_rise_time_exponential():
    tau = 100e-9
    time = np.linspace(0, 2e-6, 200001)
    start = 0.2e-6
    value = np.where(time < start, 0.0, 5.0 * (1 - np.exp(-(time - start) / tau)))
    rise = rise_time(time, value, start, 5.0)
    print(f"rise = {rise * 1e9:.2f} ns against {tau * math.log(50) * 1e9:.2f} ns")
    assert abs(rise - tau * math.log(50)) < 0.01 * tau

    # A falling edge settles the same way from above
    falling = 10.0 - value
    assert abs(rise_time(time, falling, start, 5.0) - tau * math.log(50)) < 0.01 * tau


def test_rise_time_not_settled():
    time = np.linspace(0, 1e-6, 1001)
    value = 5.0 * (1 - np.exp(-time / 1e-6))
    with pytest.raises(WaveformError):
        rise_time(time, value, 0.0, 5.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_disturbance(sign):
    time = np.linspace(0, 3e-6, 30001)
    value = 5.0 + 0.01 * np.sin(2 * np.pi * time / 0.1e-6)
    dip = (time > 1e-6) & (time < 1.2e-6)
    value[dip] += sign * 0.2 * np.sin(np.pi * (time[dip] - 1e-6) / 0.2e-6)
    disturbance = step_disturbance(time, value, 1e-6, 3e-6, 0.5e-6)
    print(f"sign {sign}: disturbance = {disturbance:.4f} V")
    assert disturbance > 0
    assert abs(disturbance - 0.2) < 0.012


def two_devices(first_worse):
    waves = {"time": np.array([0.0, 1.0, 2.0]),
             "a": np.array([0.0, 2.5, 1.0]),
             "b": np.array([0.0, 1.9, 1.0]),
             "c": np.array([0.0, -0.3, 0.0])}
    big = Device("big", "sky130_fd_pr__nfet_01v8", "a", "c", "0", "0")
    small = Device("small", "sky130_fd_pr__pfet_01v8", "b", "0", "b", "b")
    return waves, [big, small] if first_worse else [small, big]


@pytest.mark.parametrize("first_worse", [True, False])
def test_device_stress_picks_worst(first_worse):
    waves, devices = two_devices(first_worse)
    volts, name, pair = device_stress(waves, devices)
    assert (round(volts, 9), name, pair) == (2.8, "big", ("d", "g"))


def test_device_stress_window_and_missing_net():
    waves, devices = two_devices(True)
    volts, _, _ = device_stress(waves, devices, start=1.5)
    assert abs(volts - 1.0) < 1e-9
    lost = [Device("lost", "sky130_fd_pr__nfet_01v8", "a", "nowhere", "0", "0")]
    with pytest.raises(WaveformError):
        device_stress(waves, lost)


@pytest.mark.parametrize("first_worse", [True, False])
def test_junction_forward_bias_picks_worst(first_worse):
    waves, _ = two_devices(True)
    forward = Junction("forward", "b", "c")
    reverse = Junction("reverse", "c", "a")
    junctions = [forward, reverse] if first_worse else [reverse, forward]
    volts, name = junction_forward_bias(waves, junctions)
    assert abs(volts - 2.2) < 1e-9
    assert name == "forward"

    # A reverse-biased junction reports its largest value, zero at the start
    volts, name = junction_forward_bias(waves, [reverse])
    assert volts == pytest.approx(0.0)
    with pytest.raises(WaveformError):
        junction_forward_bias(waves, [Junction("lost", "a", "nowhere")])


def test_tub_junctions_pair_each_stage_wells():
    netlist = read_netlist(os.path.join(CASES, "core_tubs.sp"))
    tubs = tub_junctions(netlist)
    print(tubs)
    pairs = [(tub.anode, tub.cathode) for tub in tubs if tub.anode != "0"]
    assert pairs == [(f"xcore.xs{stage}.pw", f"xcore.xs{stage}.nw") for stage in range(1, 5)]
    assert sorted(tub.cathode for tub in tubs if tub.anode == "0") == [
        f"xcore.xs{stage}.nw" for stage in range(1, 5)]

    # A p-well 0.6 V above its deep n-well is a forward-biased tub
    time = np.linspace(0, 1e-6, 11)
    waves = {"time": time}
    for stage in range(1, 5):
        waves[f"xcore.xs{stage}.pw"] = np.full(11, 1.0 * stage)
        waves[f"xcore.xs{stage}.nw"] = np.full(11, 1.0 * stage + 0.8)
    waves["xcore.xs3.pw"] = np.full(11, 4.4)
    bias, name = junction_forward_bias(waves, tubs)
    assert abs(bias - 0.6) < 1e-12
    assert name == "tub xcore.xs3.pw over xcore.xs3.nw"


def test_tubs_need_one_core():
    netlist = read_netlist(os.path.join(CASES, "nested.sp"))
    with pytest.raises(WaveformError):
        tub_junctions(netlist)


def test_mim_voltage_reads_both_plates():
    netlist = read_netlist(os.path.join(CASES, "core_tubs.sp"))
    assert len(netlist.mims) == 4
    time = np.linspace(0, 1e-6, 11)
    waves = {"time": time, "supply": np.full(11, 1.8), "xcore.st1": np.full(11, 2.5),
             "xcore.st2": np.full(11, 3.0), "xcore.st3": np.full(11, 4.0)}
    for stage in range(1, 5):
        waves[f"xcore.xs{stage}.top"] = np.full(11, 4.0)
    waves["xcore.xs4.top"] = np.linspace(4.0, 9.5, 11)
    volts, name = mim_voltage(waves, netlist.mims)
    assert abs(volts - 5.5) < 1e-12
    assert name == "xcore.xs4.xc"


def limit_cycle(period, cycles, step=1e-9):
    # A sawtooth output with one phase toggle at each pump
    time = np.arange(0, period * cycles + step / 2, step)
    position = (time % period) / period
    vout = 5.05 - 0.1 * position
    phase = np.where((time // period) % 2 == 0, 0.0, 1.8)
    return time, vout, phase


def test_cycle_average_spans_whole_cycles():
    time, vout, phase = limit_cycle(0.7e-6, 4)

    # A window that cuts cycles would read high; whole cycles read the mean
    average = cycle_average(time, vout, phase, 0.9, 0.1e-6, 2.5e-6)
    print(f"average = {average:.5f} V")
    assert abs(average - 5.0) < 2e-4
    assert abs(settled_average(time, vout, 0.1e-6, 2.5e-6) - 5.0) > 1.5e-3


def test_cycle_average_fails_on_one_pump():
    time, vout, phase = limit_cycle(0.7e-6, 2)
    with pytest.raises(WaveformError, match="whole cycles"):
        cycle_average(time, vout, phase, 0.9, 0.8e-6, 1.35e-6)


def test_returned_charge_counts_only_backward_current():
    time = np.arange(0, 100e-9, 0.01e-9)
    phase = np.where(time < 40e-9, 0.0, 1.8)

    # 1 mA back for 2 ns after the toggle, then 2 mA forward
    current = np.where((time > 40.5e-9) & (time < 42.5e-9), -1e-3, 0.0)
    current = np.where((time > 43e-9) & (time < 45e-9), 2e-3, current)
    charge = returned_charge(time, current, phase, 0.9, 10e-9, 90e-9, 5e-9)
    print(f"returned = {charge * 1e12:.3f} pC")
    assert abs(charge - 2e-12) < 0.05e-12


def test_crossings_by_direction():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * np.pi * time / 2)
    assert len(crossings(time, value, 0.5, 1)) == 2
    assert len(crossings(time, value, 0.5, -1)) == 2
    assert len(crossings(time, value, 0.5)) == 4


def test_first_rise_skips_falls_and_earlier_rises():
    # A ramp up, down and up again: rises through 0.9 at 0.9 and 2.9
    time = np.linspace(0, 4, 4001)
    value = np.interp(time, [0, 1.8, 2, 3.8, 4], [0, 1.8, 0, 1.8, 1.8])
    assert first_rise(time, value, 0.9, 0.0, 4.0) == pytest.approx(0.9, abs=1e-3)
    assert first_rise(time, value, 0.9, 1.0, 4.0) == pytest.approx(2.9, abs=1e-3)


def test_first_rise_missing():
    time = np.linspace(0, 1, 101)
    with pytest.raises(WaveformError):
        first_rise(time, 1.0 - time, 0.5, 0.0, 1.0)
