# Power-up bench measurements

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "bench" / "powerup.sp"
START = 'echo "powerup: measuring"'
END = "* keep the waveforms for a closer look"

CHANNEL = "xrig.xdut.xchannel"
NODES = ["ready", "xrig.xdut.en", f"{CHANNEL}.en_hv", f"{CHANNEL}.park_hv", "xrig.xdut.vdd_sw", "xrig.xdut.por_n"]
NODES += [f"{CHANNEL}.on{index}" for index in range(8)]

T_CLOCK = 10e-6
T_STOP = 12e-6


def measurement_lines():
    text = DECK.read_text()
    assert START in text and END in text, "the powerup deck lost its measurement markers"
    return text.split(START, 1)[1].split(END, 1)[0]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def run(tmp_path, waves, pd_high, name, nodes=NODES):
    # Every node is a source of its own, and each supply's drawn current is a current source.
    print(f"powerup measurement: {name}")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    waves = dict(waves)
    lines = [f"powerup measurement {name}"]
    lines.append(f"Vvdda VDDA 0 {pwl(waves.pop('VDDA'))}")
    lines.append(f"Ivdda VDDA 0 {pwl(waves.pop('i_vdda'))}")
    lines.append(f"Vvdd VDD 0 {pwl([(0, 1.2)])}")
    lines.append(f"Ivdd VDD 0 {pwl(waves.pop('i_vdd'))}")
    for index, node in enumerate(nodes):
        lines.append(f"Vnode{index} {node} 0 {pwl(waves.pop(node, [(0, 0)]))}")
        lines.append(f"Rnode{index} {node} 0 1meg")
    assert not waves, f"unknown nodes {sorted(waves)}"
    lines += [
        f".param pd_high={pd_high}",
        f".csparam t_clock={T_CLOCK}",
        f".csparam t_stop={T_STOP}",
        ".csparam logic_half=0.6",
        ".csparam analog_half=1.5",
        ".csparam pd_state={pd_high}",
        ".control",
        f"tran 1n {T_STOP} 0 2n",
        measurement_lines(),
        ".endc",
        ".end",
    ]
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    figures = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^(\w+) = (\S+)\s*$", output, re.MULTILINE)}
    return figures, output


def supply_ramp():
    return [(0, 0), (3e-6, 3.0)]


def high_from(start, end=None, level=3.0):
    points = [(0, 0), (start, 0), (start + 1e-9, level)]
    if end is not None:
        points += [(end, level), (end + 1e-9, 0)]
    return points


def bump(centre, peak):
    # triangle of drawn current, 20 ns wide
    return [(0, 0), (centre - 10e-9, 0), (centre, peak), (centre + 10e-9, 0)]


def two_bumps(first, second):
    (centre_a, peak_a), (centre_b, peak_b) = first, second
    return bump(centre_a, peak_a)[:-1] + [(centre_a + 10e-9, 0), (centre_b - 10e-9, 0), (centre_b, peak_b), (centre_b + 10e-9, 0)]


def reset_released_at(time):
    # por_n low until time, then at VDD_SW
    return [(0, 0), (time, 0), (time + 10e-9, 0.9), (5e-6, 1.2)]


def wake_waves(**changes):
    sw = [(0, 0), (4e-6, 0), (5e-6, 1.2)]
    waves = {
        "VDDA": supply_ramp(),
        "i_vdda": two_bumps((1.5e-6, 40e-6), (2e-6, 100e-6)),
        "i_vdd": two_bumps((3e-6, 30e-6), (11e-6, 500e-6)),
        f"{CHANNEL}.park_hv": high_from(2e-6, 10.9e-6),
        f"{CHANNEL}.on0": high_from(11e-6),
        # above half VDDA, but VDDA is still below 0.7 V
        f"{CHANNEL}.on2": high_from(0.3e-6, 0.5e-6, level=0.4),
        "xrig.xdut.vdd_sw": sw,
        "xrig.xdut.por_n": reset_released_at(4.75e-6),
        "ready": high_from(11.2e-6, level=1.2),
    }
    waves.update(changes)
    return waves


def test_wake_known_answer(tmp_path):
    figures, _ = run(tmp_path, wake_waves(), 0, "wake")
    assert figures["channels_closed_max"] == 1
    assert figures["park_closed_max"] == 1
    assert figures["channels_with_park_max"] == 0
    assert figures["park_closed_end"] == 0
    assert figures["vdda_peak_ua"] == pytest.approx(100, rel=0.02)
    assert figures["vdd_peak_ua"] == pytest.approx(30, rel=0.02)
    assert figures["vdd_sw_max_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["por_low_at_0v8"] == 1
    assert figures["por_release_vsw_v"] == pytest.approx(0.906, abs=0.02)
    assert figures["por_low_again"] == 0
    assert figures["wakes"] == 1
    assert figures["ready_after_clock_ns"] == pytest.approx(1200, abs=3)
    assert "stays_off" not in figures


def test_peaks_in_the_other_order(tmp_path):
    waves = wake_waves(i_vdda=two_bumps((1.5e-6, 100e-6), (2e-6, 40e-6)),
                       i_vdd=two_bumps((3e-6, 12e-6), (4e-6, 30e-6)))
    figures, _ = run(tmp_path, waves, 0, "order")
    assert figures["vdda_peak_ua"] == pytest.approx(100, rel=0.02)
    assert figures["vdd_peak_ua"] == pytest.approx(30, rel=0.02)
    assert figures["wakes"] == 1


def test_channel_with_park_fails(tmp_path):
    figures, _ = run(tmp_path, wake_waves(**{f"{CHANNEL}.on0": high_from(10.8e-6)}), 0, "overlap")
    assert figures["channels_with_park_max"] == 1
    assert figures["wakes"] == 0


def test_two_channels_fail(tmp_path):
    waves = wake_waves(**{f"{CHANNEL}.on5": high_from(5e-6, 5.1e-6), f"{CHANNEL}.on6": high_from(5.05e-6, 5.2e-6)})
    figures, _ = run(tmp_path, waves, 0, "two")
    assert figures["channels_closed_max"] == 2
    assert figures["channels_with_park_max"] == 2
    assert figures["wakes"] == 0


def test_reset_that_never_asserts(tmp_path):
    sw = [(0, 0), (4e-6, 0), (5e-6, 1.2)]
    figures, _ = run(tmp_path, wake_waves(**{"xrig.xdut.por_n": sw}), 0, "follows")
    assert figures["por_low_at_0v8"] == 0
    assert "por_release_vsw_v" not in figures


def stay_off_waves(**changes):
    waves = {
        "VDDA": supply_ramp(),
        "i_vdda": bump(1.5e-6, 60e-6),
        "i_vdd": bump(1e-6, 0.3e-6),
        f"{CHANNEL}.park_hv": high_from(1e-6),
    }
    waves.update(changes)
    return waves


def test_stays_off_known_answer(tmp_path):
    figures, _ = run(tmp_path, stay_off_waves(), 1, "off")
    assert figures["channels_closed_max"] == 0
    assert figures["park_closed_end"] == 1
    assert figures["vdda_peak_ua"] == pytest.approx(60, rel=0.02)
    assert figures["vdd_sw_max_v"] == pytest.approx(0, abs=1e-3)
    assert "por_low_at_0v8" not in figures
    assert figures["stays_off"] == 1
    assert "wakes" not in figures


def test_open_park_fails(tmp_path):
    figures, _ = run(tmp_path, stay_off_waves(**{f"{CHANNEL}.park_hv": [(0, 0)]}), 1, "unparked")
    assert figures["park_closed_max"] == 0
    assert figures["stays_off"] == 0


def test_enable_fails(tmp_path):
    figures, _ = run(tmp_path, stay_off_waves(**{f"{CHANNEL}.en_hv": high_from(2e-6)}), 1, "enabled")
    assert figures["stays_off"] == 0


def test_dead_supply_fails(tmp_path):
    # VDDA that never passes 0.7 V closes nothing, so park never closes
    figures, _ = run(tmp_path, stay_off_waves(VDDA=[(0, 0), (3e-6, 0.6)]), 1, "dead")
    assert figures["park_closed_end"] == 0
    assert figures["stays_off"] == 0


def test_missing_node_is_an_error(tmp_path):
    # signoff voids a run on any ngspice error
    nodes = [node for node in NODES if node != "xrig.xdut.por_n"]
    _, output = run(tmp_path, stay_off_waves(), 1, "missing", nodes=nodes)
    assert "Error" in output
