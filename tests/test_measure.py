# Bench measurements

import math

import pytest

from motmux import measure


def write_wave(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def uneven_time(stop, count):
    # bunch the points unevenly, as a simulator does
    return [stop * (index / count) ** 1.3 for index in range(count + 1)]


def sine_with_harmonics(time, freq, parts):
    return [sum(amplitude * math.sin(2 * math.pi * order * freq * point + 0.3 * order)
                for order, amplitude in parts.items()) + 1.65 for point in time]


def test_thd_known_answer():
    time = uneven_time(2e-4, 20000)
    values = sine_with_harmonics(time, 1e4, {1: 1.2, 2: 0.012, 3: 0.006})
    expected = 20 * math.log10(math.hypot(0.012, 0.006) / 1.2)
    assert measure.thd_dbc(time, values, 1e4) == pytest.approx(expected, abs=0.05)


def test_thd_of_pure_sine_is_low():
    time = uneven_time(2e-4, 20000)
    values = sine_with_harmonics(time, 1e4, {1: 1.2})
    assert measure.thd_dbc(time, values, 1e4) < -90


def test_tone_ratio_sign(tmp_path, monkeypatch, capsys):
    time = uneven_time(4e-6, 8000)
    source = [1.0 * math.sin(2 * math.pi * 1e6 * point) for point in time]
    output = [0.001 * math.sin(2 * math.pi * 1e6 * point + 1.0) + 1.65 for point in time]
    write_wave(tmp_path / "xtalk.txt", ["time", "v(out)", "v(src)"], zip(time, output, source))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    measure.run(["tone", "--wave", "xtalk.txt", "--reference", "v(src)", "--freq", "1e6",
                 "--periods", "2", "--name", "xtalk_db"])
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "xtalk_db"
    assert float(value) == pytest.approx(-60.0, abs=0.05)

    measure.run(["tone", "--wave", "xtalk.txt", "--signal", "v(src)", "--reference", "v(out)",
                 "--freq", "1e6", "--periods", "2", "--name", "xtalk_db"])
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(60.0, abs=0.05)


def tone_case(tmp_path, monkeypatch, output_level, ready_level):
    time = uneven_time(4e-6, 8000)
    source = [1.65 + math.sin(2 * math.pi * 1e6 * point) for point in time]
    output = [output_level + 0.001 * math.sin(2 * math.pi * 1e6 * point) for point in time]
    selected = [1.65] * len(time)
    ready = [ready_level if point > 3.5e-6 else 1.2 for point in time]
    write_wave(tmp_path / "xtalk.txt", ["time", "v(out)", "v(src1)", "v(src0)", "v(ready)"],
               zip(time, output, source, selected, ready))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return ["tone", "--wave", "xtalk.txt", "--reference", "v(src1)", "--freq", "1e6",
            "--periods", "2", "--name", "xtalk_db", "--centre", "v(src0)", "--high", "v(ready)=0.6"]


def test_tone_needs_the_output_at_its_level(tmp_path, monkeypatch, capsys):
    measure.run(tone_case(tmp_path, monkeypatch, 1.654, 1.2))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["xtalk_db"]) == pytest.approx(-60.0, abs=0.05)
    assert float(lines["xtalk_centre_error_mv"]) == pytest.approx(4.0, abs=0.01)

    # a dead output carries no tone, so it must fail rather than read as low crosstalk
    with pytest.raises(measure.MeasureError, match="sits -1650.0 mV"):
        measure.run(tone_case(tmp_path, monkeypatch, 0.0, 1.2))
    with pytest.raises(measure.MeasureError, match="sits 20.0 mV"):
        measure.run(tone_case(tmp_path, monkeypatch, 1.67, 1.2))


def test_tone_needs_ready_high(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="v\\(ready\\) falls to 0.000 V"):
        measure.run(tone_case(tmp_path, monkeypatch, 1.65, 0.0))
    command = tone_case(tmp_path, monkeypatch, 1.65, 1.2)
    with pytest.raises(measure.MeasureError, match="not COLUMN=VOLTS"):
        measure.run(command[:-1] + ["v(ready)=high"])
    with pytest.raises(measure.MeasureError, match="no column v\\(rdy\\)"):
        measure.run(command[:-1] + ["v(rdy)=0.6"])
    with pytest.raises(measure.MeasureError, match="no column v\\(src9\\)"):
        measure.run(command[:-3] + ["v(src9)", "--high", "v(ready)=0.6"])


def test_settle_known_answer():
    start, tau, step = 1e-6, 50e-9, 2.4
    time = uneven_time(4e-6, 40000)
    values = [0.3 if point < start else 2.7 - step * math.exp(-(point - start) / tau) for point in time]
    seconds, settled = measure.settle_time(time, values, start, 1e-3)
    assert settled
    assert seconds == pytest.approx(tau * math.log(step / 1e-3), rel=0.01)


def test_settle_falling_step():
    start, tau = 0.5e-6, 80e-9
    time = uneven_time(3e-6, 30000)
    values = [2.7 if point < start else 0.3 + 2.4 * math.exp(-(point - start) / tau) for point in time]
    seconds, settled = measure.settle_time(time, values, start, 1e-3)
    assert settled
    assert seconds == pytest.approx(tau * math.log(2.4 / 1e-3), rel=0.01)


def test_settle_counts_from_the_sample_after_the_last_excursion():
    time = [0.0, 10e-9, 20e-9, 30e-9, 40e-9, 200e-9]
    values = [0.0, 1.0, 2.0, 2.69, 2.7, 2.7]
    seconds, settled = measure.settle_time(time, values, 0.0, 1e-3)
    assert settled
    assert seconds == pytest.approx(40e-9)


def test_settle_with_no_excursion_is_zero():
    time = [0.0, 100e-9, 200e-9]
    seconds, settled = measure.settle_time(time, [1.0, 1.0, 1.0], 0.0, 1e-3)
    assert settled
    assert seconds == 0.0


def test_settle_reports_unsettled_record():
    time = uneven_time(1.2e-6, 12000)
    values = [2.7 - 2.4 * math.exp(-point / 400e-9) for point in time]
    seconds, settled = measure.settle_time(time, values, 0.0, 1e-3)
    assert not settled
    assert seconds == pytest.approx(1.2e-6)


def test_settle_window_uses_its_own_final_value():
    time = uneven_time(4e-6, 40000)
    values = [2.0 - math.exp(-point / 100e-9) if point < 2e-6 else 0.5 for point in time]
    seconds, settled = measure.settle_time(time, values, 0.0, 1e-3, stop=1.9e-6)
    assert settled
    assert seconds == pytest.approx(100e-9 * math.log(1e3), rel=0.01)


def test_worst_window_in_either_order():
    short, long = (300e-9, True), (700e-9, True)
    assert measure.worst_window({"a": short, "b": long})[:2] == ("b", 700e-9)
    assert measure.worst_window({"a": long, "b": short})[:2] == ("a", 700e-9)
    assert measure.worst_window({"a": (300e-9, False), "b": long})[2] is False


def test_settle_command(tmp_path, monkeypatch, capsys):
    time = uneven_time(6e-6, 60000)
    values = []
    for point in time:
        if point < 1e-6:
            values.append(1.0)
        elif point < 3e-6:
            values.append(2.0 - math.exp(-(point - 1e-6) / 100e-9))
        else:
            values.append(0.5 + 1.5 * math.exp(-(point - 3e-6) / 200e-9))
    write_wave(tmp_path / "wake.txt", ["time", "v(out)"], zip(time, values))
    (tmp_path / "wake.marks").write_text("first_s = 1e-06\nsecond_s = 3e-06\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    measure.run(["settle", "--wave", "wake.txt", "--marks", "wake.marks", "--window",
                 "up_ns:first_s:second_s=2.0", "--window", "down_ns:second_s=0.5", "--name", "wake_ns"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["up_ns"]) == pytest.approx(100 * math.log(1e3), rel=0.01)
    assert float(lines["down_ns"]) == pytest.approx(200 * math.log(1.5e3), rel=0.01)
    assert float(lines["wake_ns"]) == pytest.approx(200 * math.log(1.5e3), rel=0.01)
    assert lines["wake_settled"] == "1"

    with pytest.raises(measure.MeasureError, match="no mark third_s"):
        measure.run(["settle", "--wave", "wake.txt", "--marks", "wake.marks",
                     "--window", "x_ns:third_s=1"])
    with pytest.raises(measure.MeasureError, match="not NAME:START"):
        measure.run(["settle", "--wave", "wake.txt", "--marks", "wake.marks", "--window", "x_ns"])
    with pytest.raises(measure.MeasureError, match="not NAME:START"):
        measure.run(["settle", "--wave", "wake.txt", "--marks", "wake.marks",
                     "--window", "x_ns:first_s"])
    with pytest.raises(measure.MeasureError, match="neither a number nor a mark"):
        measure.run(["settle", "--wave", "wake.txt", "--marks", "wake.marks",
                     "--window", "x_ns:first_s=high"])


def settle_case(tmp_path, monkeypatch, values_of, marks="start_s = 1e-06\ntarget_s = 2.7\n"):
    time = uneven_time(4e-6, 40000)
    write_wave(tmp_path / "settle.txt", ["time", "v(out)"], zip(time, [values_of(t) for t in time]))
    (tmp_path / "settle.marks").write_text(marks)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return ["settle", "--wave", "settle.txt", "--marks", "settle.marks"]


def test_settle_output_that_never_moves_fails(tmp_path, monkeypatch, capsys):
    command = settle_case(tmp_path, monkeypatch, lambda point: 0.3)
    with pytest.raises(measure.MeasureError, match="2400.0 mV from its target 2.7 V"):
        measure.run(command + ["--window", "settle_ns:start_s=2.7"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["settle_ns"]) == 0.0
    assert float(lines["settle_final_error_mv"]) == pytest.approx(-2400.0)


def test_settle_to_the_wrong_level_fails(tmp_path, monkeypatch, capsys):
    def wrong(point):
        return 0.3 if point < 1e-6 else 2.68 - 2.38 * math.exp(-(point - 1e-6) / 50e-9)
    command = settle_case(tmp_path, monkeypatch, wrong)
    with pytest.raises(measure.MeasureError, match="-20.0 mV from its target"):
        measure.run(command + ["--window", "settle_ns:start_s=target_s"])

    # the same step passes against a target 5 mV away, in either direction
    for target in ("2.685", "2.675"):
        measure.run(command + ["--window", f"settle_ns:start_s={target}"])
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["settle_ns"]) == pytest.approx(50 * math.log(2.38e3), rel=0.01)
        assert abs(float(lines["settle_final_error_mv"])) == pytest.approx(5.0, abs=0.01)


def test_settle_window_cut_off_fails(tmp_path, monkeypatch):
    def slow(point):
        return 0.3 if point < 1e-6 else 2.7 - 2.4 * math.exp(-(point - 1e-6) / 600e-9)
    command = settle_case(tmp_path, monkeypatch, slow)
    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.run(command + ["--window", "settle_ns:start_s=2.7", "--tolerance", "0.1"])


def test_each_window_judged_alone(tmp_path, monkeypatch):
    # the second window holds its old level, which the worst of the two would hide
    def values_of(point):
        if point < 1e-6:
            return 0.0
        if point < 2.5e-6:
            return 2.7 - 2.7 * math.exp(-(point - 1e-6) / 50e-9)
        return 2.7
    marks = "start_a = 1e-06\nend_a = 2.4e-06\nstart_b = 2.5e-06\n"
    command = settle_case(tmp_path, monkeypatch, values_of, marks)
    with pytest.raises(measure.MeasureError, match="low_ns ends 2400.0 mV"):
        measure.run(command + ["--window", "high_ns:start_a:end_a=2.7",
                               "--window", "low_ns:start_b=0.3", "--name", "wake_ns"])


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two samples"),
    ("time v(out)\n0 1\n", "fewer than two samples"),
    ("v(out) time\n0 1\n1 2\n", "time column"),
    ("time v(out)\n0 1\n1e-9 abc\n", "not numeric"),
    ("time v(out)\n0 1\n1e-9\n", "fields"),
    ("time v(out)\n0 1\n0 2\n", "does not increase"),
    ("time v(out)\n0 1\n1e-9 nan\n", "not finite"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_waveform(path)


def test_missing_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.run(["thd", "--wave", "thd.txt", "--freq", "1e4"])

    time = uneven_time(1e-4, 1000)
    write_wave(tmp_path / "thd.txt", ["time", "v(x)"], zip(time, time))
    with pytest.raises(measure.MeasureError, match="no column v\\(out\\)"):
        measure.run(["thd", "--wave", "thd.txt", "--freq", "1e4"])
    with pytest.raises(measure.MeasureError, match="shorter than"):
        measure.run(["thd", "--wave", "thd.txt", "--signal", "v(x)", "--freq", "1e3"])

    settle = ["settle", "--wave", "thd.txt", "--signal", "v(x)", "--window", "x_ns:start_s=1"]
    with pytest.raises(measure.MeasureError, match="no such mark"):
        measure.run(settle + ["--marks", "none.marks"])
    (tmp_path / "bad.marks").write_text("start_s 1e-6\n")
    with pytest.raises(measure.MeasureError, match="name = number"):
        measure.run(settle + ["--marks", "bad.marks"])
