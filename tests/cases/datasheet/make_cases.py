# Datasheet cases
# Writes the trimmed configuration, limits and pending list of this folder.
# Run it again to write them anew. The case runs (a signoff run folder with
# its values.csv and table.md, and tiny runs of make mc, make rc, make ripple
# and make crossings) hold run.log and post.log files, which the repository
# does not keep, so the tests' fixture writes them with write_runs.

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_hot_low", "ff_cold_high", "sf_cold_split", "fs_cold_low"]
COMMIT = "0123456789abcdef0123456789abcdef01234567"
LSB = 8e-6

LIMITS = """# Trimmed limits of the datasheet cases

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vdd5 = 5.0}

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.62
temp = 85
params = {vdd5 = 4.5}

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.98
temp = -40
params = {vdd5 = 5.5}

[[corner]]
name = "sf_cold_split"
process = "sf"
vdd = 1.62
temp = -40
params = {vdd5 = 5.5}

[[corner]]
name = "fs_cold_low"
process = "fs"
vdd = 1.62
temp = -40
params = {vdd5 = 4.5}

[[spec]]
name = "dnl_max"
figure = "dnl.dnl_max"
max = 0.5
unit = "LSB"
about = "largest DNL over all 64 codes"

[[spec]]
name = "dnl_min"
figure = "dnl.dnl_min"
min = -0.5
unit = "LSB"
about = "smallest DNL over all 64 codes"

[[spec]]
name = "dnl_max_mc"
figure = "dnl.dnl_max"
max = 0.5
unit = "LSB"
about = "largest DNL, mismatch samples"
samples = 2

[[spec]]
name = "charge_mismatch_mc"
figure = "charge.mismatch_pct"
max = 1.0
unit = "%"
about = "charge mismatch, mismatch samples"
samples = 2

[[spec]]
name = "supply_step"
figure = "supply.step_dev_lsb"
max = 0.5
unit = "LSB"
about = "unfiltered output current deviation under 100 mV steps"

[[spec]]
name = "inl_max_mc"
figure = "dnl.inl_max"
max = 0.5
unit = "LSB"
about = "largest INL, mismatch samples"
samples = 2
stretch = true

[[spec]]
name = "area"
figure = "stim_channel.area_um2"
max = 100000
unit = "um2"
about = "channel bounding box"
stretch = true
"""

CONFIG = """# Trimmed configuration of the datasheet cases
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "sink_top"
figure = "compliance.sink_top_v"
max = 3.5
unit = "V"
about = "highest sink-node voltage of the compliance sweep"

[[spec]]
name = "pulse_cathodic"
figure = "pulse.cathodic_us"
min = 159
max = 161
unit = "us"
corners = ["tt", "ss_hot_low"]
reason = "two corners keep the case short"
about = "cathodic sink current above half its value"
"""

# Each row's values in file order. The worst of each is chosen by hand: the
# largest for a max row, the least for a min row, the nearest to either limit
# for pulse_cathodic.
VALUES = [
    ("dnl_max", "tt", 0.0012, "LSB", "layout"),
    ("dnl_max", "ss_hot_low", 0.0031, "LSB", "layout"),
    ("dnl_max", "ff_cold_high", 0.0008, "LSB", "layout"),
    ("dnl_max", "sf_cold_split", 0.002, "LSB", "layout"),
    ("dnl_max", "fs_cold_low", 0.0025, "LSB", "layout"),
    ("dnl_min", "tt", -0.001, "LSB", "layout"),
    ("dnl_min", "ss_hot_low", -0.0007, "LSB", "layout"),
    ("dnl_min", "ff_cold_high", -0.0042, "LSB", "layout"),
    ("dnl_min", "sf_cold_split", -0.0015, "LSB", "layout"),
    ("dnl_min", "fs_cold_low", -0.0011, "LSB", "layout"),
    ("dnl_max_mc", "tt sample 1", 0.1, "LSB", "layout"),
    ("dnl_max_mc", "tt sample 2", 0.05, "LSB", "layout"),
    ("charge_mismatch_mc", "tt sample 1", 0.021, "%", "layout"),
    ("charge_mismatch_mc", "tt sample 2", 0.034, "%", "layout"),
    ("supply_step", "tt", 0.061, "LSB", "layout"),
    ("supply_step", "ss_hot_low", 0.048, "LSB", "layout"),
    ("supply_step", "ff_cold_high", 0.07, "LSB", "layout"),
    ("supply_step", "sf_cold_split", 0.05, "LSB", "layout"),
    ("supply_step", "fs_cold_low", 0.055, "LSB", "layout"),
    ("inl_max_mc", "tt sample 1", 0.1, "LSB", "layout"),
    ("inl_max_mc", "tt sample 2", 0.05, "LSB", "layout"),
    ("area", "the bounding box of stim_channel", 39626.89875, "um2", "layout"),
    ("sink_top", "tt", 2.48, "V", "layout"),
    ("sink_top", "ss_hot_low", 2.21, "V", "layout"),
    ("sink_top", "ff_cold_high", 2.85, "V", "layout"),
    ("sink_top", "sf_cold_split", 3.02, "V", "layout"),
    ("sink_top", "fs_cold_low", 2.66, "V", "layout"),
    ("pulse_cathodic", "tt", 160.0005, "us", "layout"),
    ("pulse_cathodic", "ss_hot_low", 159.9, "us", "layout"),
]

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest DNL over all 64 codes | at most 0.5 | 0.0031 | LSB | ss_hot_low | 0.0008 | 0.0031 | met |
| smallest DNL over all 64 codes | at least -0.5 | -0.0042 | LSB | ff_cold_high | -0.0042 | -0.0007 | met |
| largest DNL, mismatch samples | at most 0.5 | 0.1 | LSB | tt sample 1 | 0.05 | 0.1 | met |
| charge mismatch, mismatch samples | at most 1 | 0.034 | % | tt sample 2 | 0.021 | 0.034 | met |
| unfiltered output current deviation under 100 mV steps | at most 0.5 | 0.07 | LSB | ff_cold_high | 0.048 | 0.07 | met |
| largest INL, mismatch samples | at most 0.5 | 0.1 | LSB | tt sample 1 | 0.05 | 0.1 | met (stretch) |
| channel bounding box | at most 100000 | 39627 | um2 | the bounding box of stim_channel | 39627 | 39627 | met (stretch) |
| highest sink-node voltage of the compliance sweep | at most 3.5 | 3.02 | V | sf_cold_split | 2.21 | 3.02 | met |
| cathodic sink current above half its value | at least 159, at most 161 | 159.9 | us | ss_hot_low | 159.9 | 160 | met |
"""

PENDING = """# Open items of the datasheet cases
release:study:crossings  slow-cold, fast-hot-low and passive crossings not run yet
phase2:cell:reference  pnp_05v5 and res_xhigh_po reference not drawn yet
"""

CROSSINGS = [
    ("dnl_max", "tt_cold_split18lo", 0.0017, "LSB", "layout"),
    ("dnl_max", "ss_hot_split18hi", 0.0036, "LSB", "layout"),
    ("dnl_min", "tt_cold_split18lo", -0.0019, "LSB", "layout"),
    ("dnl_min", "ss_hot_split18hi", -0.0009, "LSB", "layout"),
]


def record(folder, command, run, exit_status=0):
    folder.mkdir(parents=True, exist_ok=True)
    fields = {"command": command, "run": run, "commit": COMMIT, "tree": "clean",
              "started": "2026-01-05T10:00:00+00:00", "finished": "2026-01-05T10:20:00+00:00", "exit": exit_status}
    (folder / "run-info.txt").write_text("".join(f"{key} = {value}\n" for key, value in fields.items()))


def values_csv(rows):
    return "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value!r},{unit},{netlist}\n"
                                                     for row, where, value, unit, netlist in rows)


def columns(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def dnl_currents(bump_code, bump_lsb):
    """Every code's current on an exact 8 uA LSB, one code moved by bump_lsb."""
    return [(code, LSB * code + (bump_lsb * LSB if code == bump_code else 0.0), LSB) for code in range(64)]


def pulse(load_ohm, code, end_us):
    """Cathodic 160 us, interphase 100 us, anodic 160 us, then shorting, on a coarse grid.

    The current is positive from e2 through the load into e1, so it charges
    the capacitor, read from the e1 side, negative. Shorting closes the loop
    through the series resistor.
    """
    rows = []
    current, capacitance = code * LSB, 240e-9 if load_ohm < 5e3 else 100e-9
    capacitor = 0.0
    for step in range(int(end_us / 5) + 1):
        t = step * 5e-6
        if 10e-6 <= t < 170e-6:
            electrode, bottom_e1, bottom_e2 = current, 1.8, 0.0
        elif 270e-6 <= t < 430e-6:
            electrode, bottom_e1, bottom_e2 = -0.99 * current, 0.0, 1.8
        elif 431e-6 <= t < 1431e-6:
            electrode, bottom_e1, bottom_e2 = capacitor / load_ohm, 0.0, 0.0
        else:
            electrode, bottom_e1, bottom_e2 = 0.0, 0.0, 0.0
        rows.append((t, electrode, capacitor, bottom_e1, bottom_e2))
        capacitor -= electrode * 5e-6 / capacitance
    return rows


def supply_steps(deviation_lsb):
    rows = []
    for step in range(141):
        t = step * 1e-6
        rail18 = 1.8 + (0.1 if 21e-6 < t <= 41e-6 else 0.0)
        rail5 = 5.0 + (0.1 if 61e-6 < t <= 81e-6 or 101e-6 < t <= 121e-6 else 0.0)
        kick = deviation_lsb * LSB if step in (22, 62, 102) else 0.0
        rows.append((t, 63 * LSB + kick, rail5, rail18))
    return rows


def compliance(top, droop):
    return [(0.25 * step, top - 0.25 * step, 504e-6 * (1 - droop * step / 20)) for step in range(20)]


def run_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                    + "".join(f"{name} = {value:.10e}\n" for name, value in figures.items()))


def write_signoff(root):
    run = root / "signoff"
    record(run, "make signoff JOBS=3", "signoff run signoff/stim_channel.toml -j 3")
    report = {"verdict": "OPEN", "figures": {"stim_channel.area_um2": 39626.89875, "sink_dac.area_um2": 26496.57375,
                                             "hbridge.area_um2": 7421.5075},
              "checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}, "spec": {"status": "pass"}}}
    (run / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    spec = run / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text(values_csv(VALUES))
    (spec / "table.md").write_text(TABLE)

    run_log(spec / "dnl" / "tt" / "run.log", {"lsb_ua": 8.0, "fs_ua": 504.0})
    for sample, (code, bump) in enumerate([(32, 0.1), (16, 0.05)], start=1):
        columns(spec / "dnl" / f"tt_sample_{sample}" / "dnl_currents.txt", ["code", "current", "unit"],
                dnl_currents(code, bump))
    for number, corner in enumerate(CORNERS):
        columns(spec / "compliance" / corner / "compliance.txt", ["v-sweep", "sink", "current"],
                compliance(2.2 + 0.2 * number, 0.001 * (number + 1)))
    waveform = ["time", "electrode", "capacitor", "bottom_e1", "bottom_e2"]
    columns(spec / "charge" / "tt" / "charge_3k7.txt", waveform, pulse(3.7e3, 63, 450))
    columns(spec / "residual" / "tt" / "charge_10k.txt", waveform, pulse(10e3, 32, 1480))
    run_log(spec / "residual" / "tt" / "run.log", {"shorting_end_10k_us": 1431.0})
    for corner, deviation in (("tt", 0.061), ("ff_cold_high", 0.07)):
        columns(spec / "supply" / corner / "supply_steps.txt", ["time", "electrode", "rail5", "rail18"],
                supply_steps(deviation))


def write_mc(root):
    figures = {"dnl": {"lsb_ua": [7.99, 8.02], "fs_ua": [503.1, 505.3], "dnl_max": [0.1, 0.05],
                       "dnl_min": [-0.1, -0.05], "inl_max": [0.04, 0.03], "inl_min": [-0.04, -0.03]},
               "charge": {"q_cathodic_nc": [80.7, 80.9], "q_anodic_nc": [80.71, 80.93], "mismatch_pct": [0.021, 0.034],
                          "cathodic_ua": [503.9, 505.4], "anodic_ua": [504.0, 505.6]}}
    rows = {"dnl": "dnl_max_mc", "charge": "charge_mismatch_mc"}
    for bench in ("dnl", "charge"):
        folder = root / "mc" / f"{bench}.tt"
        record(folder, "make mc JOBS=3", f"signoff sim signoff/stim_channel.toml {bench} --corner tt --samples 2 "
                                         f"--schematic -j 3 --out build/mc/{bench}.tt")
        found = figures[bench]
        figure, unit = ("dnl_max", "LSB") if bench == "dnl" else ("mismatch_pct", "%")
        values = [(rows[bench], f"tt sample {sample}", found[figure][sample - 1], unit, "schematic")
                  for sample in (1, 2)]
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        (folder / "spec" / "values.csv").write_text(values_csv(values))
        for sample in (1, 2):
            run_log(folder / "spec" / bench / f"tt_sample_{sample}" / "run.log",
                    {name: numbers[sample - 1] for name, numbers in found.items()})


def write_rc(root):
    figures = {"compliance": ("fs_droop_pct=0.17994, sink_top_v=2.482", "fs_droop_pct=0.1823, sink_top_v=2.4795"),
               "quiescent": ("iq_ua=12.333", "iq_ua=12.341"),
               "charge": ("mismatch_pct=0.0012, q_cathodic_nc=80.828", "mismatch_pct=0.0019, q_cathodic_nc=80.811")}
    folder = root / "rc"
    for bench, (first, second) in figures.items():
        for kind, line in (("c", first), ("rc", second)):
            options = "" if kind == "c" else " -D channel_parasitics=rc -D solver_options=klu"
            record(folder / f"{bench}.{kind}", "make rc",
                   f"signoff sim signoff/stim_channel.toml {bench} --corner tt --samples 0{options} "
                   f"--out build/rc/{bench}.{kind}")
            (folder / f"{bench}.{kind}.txt").write_text(f"{bench} tt: {line}\nNot a sign-off.\n")


def write_ripple(root):
    folder = root / "ripple"
    record(folder, "make ripple JOBS=3", "signoff sim signoff/stim_channel.toml ripple --corner tt,ss_hot_low -j 3 "
                                         "--out build/ripple")
    for number, corner in enumerate(["tt", "ss_hot_low"]):
        figures = {"ripple_vdd5_100khz_lsb": 0.0029, "ripple_vdd5_1mhz_lsb": 0.0174, "ripple_vdd5_10mhz_lsb": 0.0425,
                   "ripple_vdd18_100khz_lsb": 0.0018, "ripple_vdd18_1mhz_lsb": 0.0014,
                   "ripple_vdd18_10mhz_lsb": 0.0025}
        figures = {name: value * (1 + 0.1 * number) for name, value in figures.items()}
        figures["ripple_lsb"] = max(figures.values())
        path = folder / "spec" / "ripple" / corner / "post.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("supply ripple: reading supply_ripple.txt\n"
                        + "".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))


def write_crossings(root):
    folder = root / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.json").write_text(json.dumps({"command": "make crossings JOBS=3", "commit": COMMIT, "clean": True,
                                                 "started": "2026-01-05 11:00 UTC", "jobs": "3"}, indent=1) + "\n")
    (folder / "dnl" / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "dnl" / "spec" / "values.csv").write_text(values_csv(CROSSINGS))
    (root / "crossings.md").write_text("# Crossings study\n\nA trimmed report of the datasheet cases.\n")


def write_runs(root):
    """The case runs of make signoff, mc, rc, ripple and crossings in root."""
    write_signoff(root)
    write_mc(root)
    write_rc(root)
    write_ripple(root)
    write_crossings(root)


def write_configuration(root):
    """The trimmed configuration, limits and pending list in root."""
    (root / "limits.toml").write_text(LIMITS)
    (root / "config.toml").write_text(CONFIG)
    (root / "pending").write_text(PENDING)


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    write_configuration(root)
    print(f"make_cases: wrote the datasheet configuration in {root}")


if __name__ == "__main__":
    main()
