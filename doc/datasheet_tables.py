# Datasheet characteristics table
# Writes doc/characteristics.rst from a signoff run's values and bench logs:
#   python3 doc/datasheet_tables.py build/signoff "the clean-clone CI run of DATE on commit X" doc/characteristics.rst

import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# parameter, conditions, (source, name), unit, limit, view, pick
ENTRIES = [
    ("Supply", None),
    ("Active supply current", "both supplies, channel connected, 16 MHz clock", ("row", "active_current"), "uA", "500 max", "core", "max"),
    ("Power-down supply current", "both supplies, inputs at mid-supply, clock running", ("row", "pd_current"), "nA", "200 max", "core", "max"),
    ("Power-down current from VDDA", "as above", ("pd", "ipd_vdda_na"), "nA", "", "core", "max"),
    ("Power-down current from VDD", "as above", ("pd", "ipd_vdd_na"), "nA", "", "core", "max"),
    ("Power-down current from VDD, kit-cell sequencer", "pd high from power-up, clock running", ("row", "pd_current_logic"), "nA", "10 max", "core", "max"),
    ("Signal path", None),
    ("Total harmonic distortion", "10 kHz, 2.4 Vpp at mid-supply, 1 kOhm, 5 pF", ("row", "thd"), "dBc", "-62 max", "core", "max"),
    ("Total harmonic distortion with mismatch", "as above, mean plus three sigma of 30 seeds", ("row", "thd_mismatch"), "dBc", "-62 max", "extracted", "max"),
    ("Offset with mismatch", "absolute mean plus three sigma of 30 seeds, worst of five inputs", ("row", "offset"), "mV", "9 max", "extracted", "absmax"),
    ("Systematic offset", "mid-supply", ("model", "offset_mv"), "mV", "-1 to 1", "fit", "max"),
    ("Gain error", "mid-supply", ("model", "gain_error_ppm"), "ppm", "", "fit", "max"),
    ("Crosstalk from the adjacent channel", "1 MHz, 2 Vpp, selected input at mid-supply", ("row", "crosstalk"), "dB", "-66 max", "core", "max"),
    ("Switch on-resistance", "mid-supply", ("model", "ron_mid_ohm"), "Ohm", "300 max", "fit", "max"),
    ("Switch on-resistance", "worst over 0.3 V to VDDA-0.3 V", ("model", "ron_max_ohm"), "Ohm", "340 max", "fit", "max"),
    ("Protection series resistance", "padprot", ("model", "rpad_ohm"), "Ohm", "", "fit", "max"),
    ("Mux node capacitance", "mid-supply, seven channels off", ("model", "cmux_mid_ff"), "fF", "", "fit", "max"),
    ("Loop bandwidth", "lowest over 0.3 V to VDDA-0.3 V, 5 pF", ("model", "bandwidth_min_mhz"), "MHz", "5.9 min", "fit", "min"),
    ("Loop bandwidth", "highest over 0.3 V to VDDA-0.3 V, 5 pF", ("model", "bandwidth_max_mhz"), "MHz", "", "fit", "max"),
    ("Phase margin", "unity gain, 5 pF, worst over the input range", ("row", "stability"), "deg", "60 min", "extracted", "min"),
    ("Input stage gm flatness", "spread of the unity-gain frequency over 0.3 V to VDDA-0.3 V", ("row", "gm_flatness"), "%", "15 max", "extracted", "max"),
    ("Slew rate, rising", "between 30% and 70% of a step from 0.3 V to VDDA-0.3 V, 5 pF", ("model", "slew_rise_v_per_us"), "V/us", "3.2 min", "fit", "min"),
    ("Slew rate, falling", "as above", ("model", "slew_fall_v_per_us"), "V/us", "3.2 min", "fit", "min"),
    ("Model's THD against the transistors'", "magnitude of the difference", ("row", "model_agreement"), "dB", "3 max", "model", "max"),
    ("Timing", None),
    ("Settling after a channel change", "0.3 V to 2.7 V to 1 mV, 1 kOhm, 5 pF", ("row", "settling"), "ns", "1000 max", "core", "max"),
    ("Break-before-make gap", "old switch open to new switch closed", ("settle", "bbm_gap_ns"), "ns", "", "core", "min"),
    ("Wake-up", "pd release to 1 mV, default wake count, worst of three windows", ("row", "wakeup"), "ns", "2000 max", "core", "max"),
    ("Park gap at power-down entry", "selected switch open to park switch closed", ("row", "pd_entry_gap"), "ns", "10 min", "core", "min"),
    ("Park gap under a pd pulse", "as above, 30 ns pulse between two clock edges", ("row", "pd_pulse_gap"), "ns", "10 min", "core", "min"),
    ("Bias start-up", "from enable after a 10 us supply ramp", ("row", "startup"), "ns", "500 max", "extracted", "max"),
    ("Bias recovery", "after a VDDA dip to 2.4 V while enabled", ("row", "startup_dip"), "ns", "500 max", "extracted", "max"),
    ("Disturbances", None),
    ("Input disturbance at power-down entry", "selected input at 2.7 V through 1 kOhm", ("pd", "entry_disturb_mv"), "mV", "", "core", "max"),
    ("Net charge at power-down entry", "from the selected source, 350 ns after pd rises", ("pd", "entry_charge_pc"), "pC", "", "core", "max"),
    ("Mux node through power-down", "largest magnitude, from 50 ns after the park switch closes", ("row", "pd_mux_parked"), "mV", "1 max", "core", "absmax"),
    ("Dip of the new input at a rising channel change", "0.3 V to 2.7 V, at the pad after 1 kOhm", ("settle", "change_new_disturb_mv"), "mV", "", "core", "max"),
    ("Charge from the new source at a rising channel change", "as above, over 1 us", ("settle", "change_new_charge_pc"), "pC", "", "core", "max"),
    ("Kick on the old input at a rising channel change", "as above", ("settle", "change_old_disturb_mv"), "mV", "", "core", "max"),
    ("Rise of the new input at a falling channel change", "2.7 V to 0.3 V, at the pad after 1 kOhm", ("settle", "fall_new_disturb_mv"), "mV", "", "core", "max"),
    ("Charge into the new source at a falling channel change", "as above, over 1 us", ("settle", "fall_new_charge_pc"), "pC", "", "core", "absmax"),
    ("Kick on the old input at a falling channel change", "as above", ("settle", "fall_old_disturb_mv"), "mV", "", "core", "max"),
    ("Forward bias of the new switch's well junction", "as above, mux node less the new channel's well", ("settle", "fall_junction_forward_mv"), "mV", "", "core", "max"),
    ("Output shift from injection on an off pad", "1 mA drawn out of an off pad, selected input at mid-supply", ("row", "injection"), "mV", "-1 to 1", "path", "absmax"),
]


class TableError(ValueError):
    """A run folder that lacks a figure the table needs."""


def corner_of(where):
    corner = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    if corner not in CORNERS:
        raise TableError(f"values.csv: where '{where}' names no signed-off corner")
    return corner


def read_rows(path):
    """{row: {corner: [values]}} from signoff's values.csv."""
    if not path.is_file():
        raise TableError(f"{path}: no such file, run signoff first")
    rows = {}
    with path.open(newline="") as handle:
        for number, record in enumerate(csv.DictReader(handle), start=2):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: line {number} has no numeric value") from None
            rows.setdefault(record["row"], {}).setdefault(corner_of(record["where"]), []).append(value)
    return rows


def read_bench(folder, bench, name):
    """{corner: [value]} of one figure that a bench printed at each corner."""
    found = {}
    for corner in CORNERS:
        for log in ("run.log", "command.log"):
            path = folder / "spec" / bench / corner / log
            if path.is_file():
                values = [float(match[2]) for match in map(FIGURE.match, path.read_text().splitlines())
                          if match and match[1] == name]
                if values:
                    found[corner] = values[-1:]
    return found


def pick(values, how):
    """The worst of the values: the greatest, the least, or the largest magnitude."""
    if how == "max":
        return max(values)
    if how == "min":
        return min(values)
    if how == "absmax":
        return max(map(abs, values))
    raise TableError(f"unknown pick {how}")


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def table(signoff, run):
    motmux = signoff / "motmux"
    rows = read_rows(motmux / "spec" / "values.csv")
    lines = [
        ".. This file is generated by doc/datasheet_tables.py from " + run + ". Do not edit it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - View",
    ]
    for entry in ENTRIES:
        if entry[1] is None:
            lines += [f"   * - **{entry[0]}**", *["     -"] * 7]
            continue
        parameter, conditions, (source, name), unit, limit, view, how = entry
        found = rows.get(name) if source == "row" else read_bench(motmux, source, name)
        if not found:
            raise TableError(f"{run}: no figure for {parameter} ({source} {name})")
        worst = {corner: pick(values, how) for corner, values in found.items()}
        typical = number(worst["tt"]) if "tt" in worst else ""
        low, high = min(worst.values()), max(worst.values())
        if len(worst) == 1:
            low_text = high_text = ""
        else:
            low_text, high_text = number(low), number(high)
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {low_text}", f"     - {typical}",
                  f"     - {high_text}", f"     - {unit}", f"     - {limit}", f"     - {view}"]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 4:
        print("datasheet_tables: usage: datasheet_tables.py SIGNOFF_FOLDER RUN OUTPUT", file=sys.stderr)
        return 2
    signoff, run, output = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    try:
        text = table(signoff, run)
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"datasheet_tables: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
