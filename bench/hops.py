#!/usr/bin/env python3
"""Hops between the tile's scaling points."""

import argparse
import csv
import importlib.util
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from mastip import blocks, calibration, model, spice
from mastip.blocks import F_REF, HOLD_HIGH, HOLD_LOW, SCALING_RATIOS

CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89")
SEEDS = 100
SEED = 1
T_STOP = 6e-6
T_BEFORE = 5e-6
SETTLE_LIMIT_US = 3.0
MODEL_COLUMNS = ("corner", "from_mhz", "to_mhz", "model_in_band", "band_from", "band", "code", "counted_from",
                 "settle_us", "transient_settle_us", "ripple_peak_pct", "overshoot_pct", "tile_peak_pct",
                 "largest_error_pct", "peak_phase_ns", "model_note")

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)


class HopsError(ValueError):
    pass


# Block measurements kept in the run folder

def save_corner(path, corner):
    holds = [{"band": band, "vctrl": vctrl, **values} for (band, vctrl), values in sorted(corner.holds.items())]
    record = {"table": corner.table, "holds": holds, "pump": corner.pump, "c1": corner.c1,
              "per_code": corner.per_code}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load_corner(path):
    """The Corner saved by save_corner; a missing file or field raises."""
    path = Path(path)
    if not path.is_file():
        raise HopsError(f"{path}: missing, measure the blocks first")
    try:
        record = json.loads(path.read_text())
        table = blocks.check_rows([{key: (int(row[key]) if key == "band" else float(row[key]))
                                    for key in blocks.BAND_KEYS} for row in record["table"]])
        holds = {}
        for entry in record["holds"]:
            values = {key: float(entry[key]) for key in ("f_vco", "k_cco", "pole_conductance",
                                                         "pole_capacitance", "replica")}
            if not all(math.isfinite(value) and value > 0 for value in values.values()):
                raise HopsError(f"band {entry['band']} at {entry['vctrl']} V: {values}")
            holds[(int(entry["band"]), float(entry["vctrl"]))] = values
        scalars = [float(record[key]) for key in ("pump", "c1", "per_code")]
    except (KeyError, TypeError, ValueError, json.JSONDecodeError, blocks.BlockError) as error:
        raise HopsError(f"{path}: {type(error).__name__}: {error}") from None
    wanted = {(band, vctrl) for band in range(8) for vctrl in (blocks.HOLD_LOW, blocks.HOLD_HIGH)}
    if set(holds) != wanted:
        raise HopsError(f"{path}: hold points {sorted(holds)}, expected every band at 0.7 and 1.1 V")
    if not all(math.isfinite(value) and value > 0 for value in scalars):
        raise HopsError(f"{path}: pump, c1 and per_code must be positive, not {scalars}")
    return model_bench.Corner(table, holds, *scalars)


def measure(out, corner_name):
    """Measure the blocks of one corner once and keep them as blocks.json."""
    folder = Path(out) / corner_name
    setup = spice.Setup.local(folder / "spice", corner_name)
    corner, _ = model_bench.measure_blocks(setup, folder, noise_setting=None)
    save_corner(folder / "blocks.json", corner)
    print(f"blocks of {corner_name} written to {folder / 'blocks.json'}", flush=True)


def measure_all(out, corners, jobs):
    """Measure the corners whose blocks are not kept yet, at most jobs at a time."""
    missing = [name for name in corners if not (Path(out) / name / "blocks.json").is_file()]

    def one(name):
        log = Path(out) / name / "blocks.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        print(f"measuring the blocks at {name}, log in {log}", flush=True)
        with log.open("w") as handle:
            code = subprocess.call([sys.executable, __file__, "blocks", "--corner", name, "--out", str(out)],
                                   stdout=handle, stderr=subprocess.STDOUT)
        print(f"blocks at {name}: exit {code}", flush=True)
        return code

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = list(pool.map(one, missing))
    if any(codes):
        raise HopsError(f"block measurement failed at {[n for n, c in zip(missing, codes) if c]}")


# Model of each hop

def ratio_setting(f_out):
    return model_bench.setting(f_out / F_REF)


def mean_ratio(setting):
    """The divider's mean ratio with the dither's half LSB, as the modulator runs it."""
    n_int, frac = setting
    return n_int + (frac + 0.5) / model.FRAC_SCALE if frac else float(n_int)


def close_from_hold(loop, stop, offset, t_stop=T_STOP, seeds=SEEDS, mash=True, seed=SEED):
    """Eight-cycle average output frequency after the loop closes from a hold voltage.

    offset is the hold voltage less the control voltage of the target (V). The first div_out edge
    meets the first reference edge. With mash, the modulator starts from random accumulator and
    dither states at a fractional target, else the divider runs the mean ratio. Returns (times
    after the close, relative error against stop's N · f_ref, shape (runs, samples)).
    """
    cycles = int(round(t_stop * loop.f_ref))
    if cycles <= model.AVERAGE_CYCLES:
        raise model.ModelError(f"t_stop {t_stop} does not cover the averaging window")
    if mash and stop[1]:
        generator = np.random.default_rng(seed)
        states = [generator.integers(low, high, seeds) for low, high in
                  ((0, model.FRAC_SCALE), (0, model.FRAC_SCALE), (1, model.LFSR_MASK + 1))]
        ratios = model.mash_batch([(stop, cycles)], *states, dither=True).astype(float)
    else:
        ratios = np.full((1, cycles), mean_ratio(stop))
    reference, _, phases = model.simulate(loop, ratios, 2 * mean_ratio(stop) * loop.f_ref, 0.0, offset)
    window = model.AVERAGE_CYCLES / loop.f_ref
    average = (phases[:, model.AVERAGE_CYCLES:] - phases[:, :-model.AVERAGE_CYCLES]) / (2 * window)
    target = (stop[0] + stop[1] / model.FRAC_SCALE) * loop.f_ref
    return reference[model.AVERAGE_CYCLES - 1:], average / target - 1


def hold_voltage(row, f_target):
    """The hold voltage that CLOSE leaves: 1.1 V above the band's centre, else 0.7 V."""
    return HOLD_HIGH if 2 * f_target > row["f_lo_hz"] + row["f_hi_hz"] else HOLD_LOW


def excursions(times, errors, f_from, f_to, direction):
    """Largest excursion past the target in the given direction, the tile's peak above the higher
    of the two frequencies, and the largest error, each in %."""
    errors = np.asarray(errors)
    if errors.ndim != 2 or errors.shape[1] != len(times) or not np.all(np.isfinite(errors)):
        raise HopsError("errors must be finite, one row a run and one column a sample")
    peak = (1 + errors.max()) * f_to / max(f_from, f_to) - 1
    return (float(max(0.0, (direction * errors).max()) * 100), float(peak * 100),
            float(np.abs(errors).max() * 100))


def settle_us(times, errors):
    """The longest last exit from 0.1 % over the runs, in µs (inf when a run ends outside)."""
    return max(model.last_exit(times, run) for run in np.atleast_2d(errors)) * 1e6


def ripple_peak(times, errors):
    """Largest |error| in % over the model bench's ripple window, every run."""
    window = (times >= model.RIPPLE_WINDOW[0]) & (times <= model.RIPPLE_WINDOW[1])
    if not np.any(window):
        raise HopsError("the run ends before the ripple window")
    return float(np.abs(np.atleast_2d(errors)[:, window]).max() * 100)


def peak_phase_ns(loop, freq_error, t_stop=T_STOP):
    """Largest phase error at the detector (ns) of the linear loop started freq_error (relative,
    positive when fast) off its target, which holds past the half period where the pulse model stops."""
    times = np.linspace(0, t_stop, 3001)
    return float(np.abs(model.step_response_s(loop, times, 0.0, freq_error)).max() * 1e9)


def model_row(corner, corner_name, f_from, f_to, seeds=SEEDS):
    """The model's hop from f_from to f_to with the band and code the logic would use."""
    start, stop = ratio_setting(f_from), ratio_setting(f_to)
    band_from, _ = corner.choose(*start)
    in_band = calibration.holds(corner.table[band_from], f_to)
    band = band_from if in_band else model_bench.choose_band(corner.table, *stop)
    code = calibration.damping_code(corner.table[band], f_to, stop[1] != 0)
    point, loop = corner.loop(*stop, band, code)
    runs = seeds if start[1] or stop[1] else 1
    row = {"corner": corner_name, "from_mhz": f_from / 1e6, "to_mhz": f_to / 1e6, "model_in_band": in_band,
           "band_from": band_from, "band": band, "code": code,
           "counted_from": "ratio change" if in_band else "loop close", "model_note": ""}

    # Run the hop, or the close from hold after a search
    offset = hold_voltage(corner.table[band], f_to) - point.vctrl
    start_error = mean_ratio(start) / mean_ratio(stop) - 1 if in_band else point.slope_hz_per_v * offset / point.f_vco
    row["peak_phase_ns"] = peak_phase_ns(loop, start_error)
    try:
        if in_band:
            direction = 1 if f_to > f_from else -1
            times, errors = model.hop(loop, start, stop, T_STOP, runs, True, True, T_BEFORE, SEED)
            mean_times, mean_errors = model.hop(loop, start, stop, T_STOP, 1, True, False, T_BEFORE)
        else:
            direction = -1 if offset > 0 else 1
            times, errors = close_from_hold(loop, stop, offset, seeds=runs)
            mean_times, mean_errors = close_from_hold(loop, stop, offset, mash=False)
    except model.ModelError as error:
        if not str(error).startswith("cycle slip"):
            raise
        row.update({key: math.nan for key in MODEL_COLUMNS[8:-2]}, model_note=str(error))
        return row
    overshoot, peak, largest = excursions(times, errors, f_from, f_to, direction)
    row.update(settle_us=settle_us(times, errors), transient_settle_us=settle_us(mean_times, mean_errors),
               ripple_peak_pct=ripple_peak(times, errors), overshoot_pct=overshoot, tile_peak_pct=peak,
               largest_error_pct=largest)
    if not math.isfinite(row["settle_us"]):
        row["model_note"] = f"still outside 0.1 % at {T_STOP * 1e6:.0f} us"
    return row


def model_hops(out, corner_name, points, seeds=SEEDS):
    """Every ordered hop between the points at one corner, written as model.csv in its folder."""
    corner = load_corner(Path(out) / corner_name / "blocks.json")
    rows = []
    for f_from in points:
        for f_to in points:
            if f_from == f_to:
                continue
            row = model_row(corner, corner_name, f_from, f_to, seeds)
            print(f"{corner_name} {row['from_mhz']:.0f} -> {row['to_mhz']:.0f} MHz: "
                  f"{'in band' if row['model_in_band'] else 'search'}, band {row['band']}, code {row['code']}, "
                  f"settle {row['settle_us']:.3f} us from the {row['counted_from']}, "
                  f"overshoot {row['overshoot_pct']:.3f} %, linear phase peak {row['peak_phase_ns']:.2f} ns "
                  f"{row['model_note']}", flush=True)
            rows.append(row)
    write_csv(Path(out) / corner_name / "model.csv", MODEL_COLUMNS, rows)
    return rows


def write_csv(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items() if key in columns})


# Logic of each hop

LOGIC_SOURCES = [ROOT / "rtl" / "mastip_mash.sv", ROOT / "rtl" / "mastip_ctrl.sv",
                 ROOT / "bench" / "logic" / "logic_top.sv"]


def run_logic(out, corners, points):
    """Run the hop cases in Icarus around the plant with each corner's measured band table, and
    return the entries that the cases wrote."""
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [str(ROOT / "bench" / "logic")]
    folder = Path(out) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "hops.jsonl"
    results.unlink(missing_ok=True)
    (folder / "results.xml").unlink(missing_ok=True)
    tables = {}
    for name in corners:
        path = Path(out) / name / f"bands_{name}.csv"
        calibration.read_table(path)
        tables[name] = str(path)

    print(f"running the hop cases in Icarus at {', '.join(corners)}", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=LOGIC_SOURCES, hdl_toplevel="logic_top", build_dir=folder / "sim_build",
                 timescale=("1ns", "1ps"), always=True)
    runner.test(test_module="hop_cases", hdl_toplevel="logic_top", build_dir=folder / "sim_build",
                test_dir=folder, results_xml="results.xml",
                extra_env={"HOPS_TABLES": json.dumps(tables), "HOPS_RESULTS": str(results),
                           "HOPS_POINTS": " ".join(f"{point / 1e6:g}" for point in points)})
    return read_logic(results, folder / "results.xml")


def read_logic(path, xml_path):
    """Entries of the hop cases; a missing file, an unparsed line or a failed cocotb test raises."""
    import xml.etree.ElementTree as ElementTree

    if not Path(xml_path).is_file():
        raise HopsError(f"{xml_path}: cocotb wrote no results")
    for testcase in ElementTree.parse(xml_path).getroot().iter("testcase"):
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            raise HopsError(f"cocotb test {testcase.get('name')} failed; see {xml_path}")
    if not Path(path).is_file():
        raise HopsError(f"{path}: the hop cases wrote nothing")
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        try:
            entries.append(json.loads(line))
        except json.JSONDecodeError:
            raise HopsError(f"{path}:{number}: unparsed line {line!r}") from None
    if not entries:
        raise HopsError(f"{path}: no entries")
    return entries


# Table, summary and plot

STATE_COLUMNS = ("GATE_OFF", "LOAD", "SEARCH", "CHOOSE", "DAMP_CAL", "DAMP_CODE", "CLOSE", "LOCK_WAIT")
TABLE_COLUMNS = (MODEL_COLUMNS[:3] + ("logic_in_band", "rule_in_band", "band_before", "band_after", "code_after",
                                       "logic_locked") + MODEL_COLUMNS[3:]
                 + ("request_to_ratio_cycles", "clk_en_low_cycles", "clk_en_low_us")
                 + tuple(f"{name.lower()}_cycles" for name in STATE_COLUMNS) + ("verdict",))


def verdict(row):
    """A hop's result against the 3 µs settling limit, or why it has none."""
    if row["model_note"].startswith("cycle slip"):
        return "slips a cycle" if row["peak_phase_ns"] >= 1e9 / F_REF else "beyond the pulse model"
    if not math.isfinite(row["settle_us"]):
        return "does not settle"
    if row["model_in_band"] != row["logic_in_band"]:
        return "model and logic disagree on the path"
    if (row["band_from"], row["band"]) != (row["band_before"], row["band_after"]):
        return "model and logic disagree on the band"
    if not row["logic_locked"]:
        return "logic does not lock"
    if not row["logic_in_band"]:
        return "settles behind clk_en"
    if row["settle_us"] > SETTLE_LIMIT_US:
        return "exceeds 3 us"
    return "settles within 3 us"


def merge(model_rows, logic_entries):
    """One row a hop, the model's figures beside the logic's; a hop missing from either raises."""
    logic = {(entry["corner"], round(entry["from_mhz"]), round(entry["to_mhz"])): entry
             for entry in logic_entries if "from_mhz" in entry}
    rows = []
    for row in model_rows:
        key = (row["corner"], round(row["from_mhz"]), round(row["to_mhz"]))
        entry = logic.get(key)
        if entry is None:
            raise HopsError(f"the logic run has no hop {key}")
        if "error" in entry:
            raise HopsError(f"the logic run failed on hop {key}: {entry['error']}")
        spent = {}
        for name, cycles in entry["states"]:
            spent[name] = spent.get(name, 0) + cycles
        low = entry["clk_en_low_cycles"]
        merged = dict(row, logic_in_band=entry["in_band"], rule_in_band=entry["rule_in_band"],
                      band_before=entry["band_before"], band_after=entry["band_after"],
                      code_after=entry["code_after"], logic_locked=entry["locked"],
                      request_to_ratio_cycles=entry["request_to_ratio_cycles"],
                      clk_en_low_cycles=low, clk_en_low_us=None if low is None else low / F_REF * 1e6,
                      **{f"{name.lower()}_cycles": spent.get(name, 0) for name in STATE_COLUMNS})
        if entry["code_after"] != row["code"]:
            merged["model_note"] = (merged["model_note"] + f" the logic chose code {entry['code_after']}").strip()
        if entry["in_band"] and entry["clk_en_fell"]:
            merged["model_note"] = (merged["model_note"] + " clk_en fell during an in-band hop").strip()
        merged["verdict"] = verdict(merged)
        rows.append(merged)
    return rows


def latency(entries):
    """(least, most, count) of the request-to-ratio cycles over the in-band latency runs."""
    cycles = [entry["request_to_ratio_cycles"] for entry in entries if "latency_offset_cycles" in entry]
    errors = [entry["latency_error"] for entry in entries if "latency_error" in entry]
    if errors:
        raise HopsError(f"the latency run failed: {errors[0]}")
    bad = [entry for entry in entries if "latency_offset_cycles" in entry
           and (entry["request_to_ratio_cycles"] is None or not entry["in_band"] or not entry["locked"])]
    if not cycles or bad:
        raise HopsError(f"the latency run gave {len(cycles)} hops, {len(bad)} of them without an in-band ratio change")
    return min(cycles), max(cycles), len(cycles)


def number(value, digits=2):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "none"
    return f"{value:.{digits}f}"


def finite(values):
    return [value for value in values if value is not None and math.isfinite(value)]


def summary_rows(rows, corners):
    """Per corner: the paths, the worst in-band settling and excursion, and the clk_en-low range."""
    summary = []
    for name in corners:
        mine = [row for row in rows if row["corner"] == name]
        inside = [row for row in mine if row["logic_in_band"]]
        outside = [row for row in mine if not row["logic_in_band"]]
        settles = finite(row["settle_us"] for row in inside)
        lows = finite(row["clk_en_low_us"] for row in outside)
        summary.append({
            "corner": name, "in_band": len(inside), "searched": len(outside),
            "worst_in_band_us": max(settles) if settles else None,
            "without_figure": len(inside) - len(settles),
            "low_us": (min(lows), max(lows)) if lows else None,
            "overshoot_pct": max(finite(row["overshoot_pct"] for row in inside), default=None),
            "tile_peak_pct": max(finite(row["tile_peak_pct"] for row in inside), default=None),
            "phase_ns": max(finite(row["peak_phase_ns"] for row in inside), default=None),
            "met": sum(row["verdict"] == "settles within 3 us" for row in inside),
            "hops": ", ".join(f"{row['from_mhz']:.0f}→{row['to_mhz']:.0f}" for row in inside)})
    return summary


def state_ranges(rows, corners):
    """Per corner and state, the least and most reference cycles of the searched hops."""
    ranges = {}
    for name in corners:
        outside = [row for row in rows if row["corner"] == name and not row["logic_in_band"]]
        for state in STATE_COLUMNS:
            cycles = [row[f"{state.lower()}_cycles"] for row in outside]
            ranges[(name, state)] = (min(cycles), max(cycles)) if cycles else None
    return ranges


def cycles_and_time(span_us):
    """A range of µs as reference cycles with the µs after them."""
    cycles = [round(value * F_REF / 1e6) for value in span_us]
    return f"{cycle_span(tuple(cycles))} cycles ({span_us[0]:.1f} to {span_us[1]:.1f} µs)"


def cycle_span(span):
    if span is None:
        return "none"
    return f"{span[0]}" if span[0] == span[1] else f"{span[0]} to {span[1]}"


def markdown(rows, corners, summary, ranges, span, command, commit):
    """The committed table of every hop."""
    least, most, count = span
    period_us = 1e6 / F_REF
    lines = [f"<!-- generated by {command} on commit {commit} (bench/hops.py); do not edit -->", "",
             "# Hops between the scaling points", "",
             "A hop between two of the tile's eight scaling points takes one of two paths. When the new target "
             "lies inside the usable range of the band in use (with the 5 % margin), the logic recomputes the "
             "damping code from the stored counts and loads the new ratio with the loop closed. clk_en stays "
             "high, so the tile sees the whole transient. Any other target gates clk_en, searches every band "
             "again, calibrates and waits for lock, and the tile sees none of it.", "",
             "The path, the bands, the latency and the clk_en-low time come from the logic (rtl/mastip_ctrl.sv "
             "in Icarus around the logic bench's plant, with the band table that the corner's blocks measured). "
             "The plant closes the loop as a first-order lag of 1 µs towards the mean ratio of the last 10 µs, "
             "so the lock wait after a search is an estimate of the logic, not of the loop. The settling, ripple "
             "and excursion figures come from the phase-domain model, with the blocks measured at each corner "
             "(schematic cells, extracted pfd_cp).", "",
             "## Summary", "",
             "| Corner | In band | Searched | In band within 3 µs | Worst in-band settling | "
             "Worst in-band overshoot | Tile's peak above the higher frequency | Worst linear phase error, in band | "
             "clk_en low after a search |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in summary:
        low = item["low_us"]
        missing = f" ({item['without_figure']} without a figure)" if item["without_figure"] else ""
        lines.append(f"| {item['corner']} | {item['in_band']} | {item['searched']} | {item['met']} | "
                     f"{number(item['worst_in_band_us'])} µs{missing} | {number(item['overshoot_pct'], 3)} % | "
                     f"{number(item['tile_peak_pct'], 3)} % | {number(item['phase_ns'], 1)} ns | "
                     f"{'none' if low is None else cycles_and_time(low)} |")
    lines += ["", "The logic takes these hops in band:", ""]
    lines += [f"- {item['corner']}: {item['hops'] or 'none'}" for item in summary]
    lines += ["", "## Latency of an in-band hop", "",
              f"A hop is taken only between lock windows. With the reset LOCKCFG (0x4218, 256-cycle windows), "
              f"the time from the reference edge that takes the CTRL write to the first divider cycle at the new "
              f"ratio was measured at {least:.0f} to {most:.0f} reference cycles ({least * period_us:.2f} to "
              f"{most * period_us:.2f} µs), over {count} requests spread across a window, 480 and 504 MHz in "
              f"turn at {corners[0]}. Up to one whole window period (279 cycles with this LOCKCFG) of it is the "
              f"wait for the current window to end. The damping code's serial divisions take 144 cycles and the "
              f"hand-over to the modulator about 10. The settling figures below start after this latency, at "
              f"the first cycle at the new ratio.", "",
              "## Time with clk_en low after a search", "",
              "clk_en falls at GATE_OFF and rises when LOCK_WAIT has seen two matching lock windows. Each search "
              "and calibration count lasts 1024 reference cycles after 64 of settling. The cycles spent in each "
              "state over the searched hops were:", "",

              "| Corner | " + " | ".join(STATE_COLUMNS) + " |", "|---|" + "---|" * len(STATE_COLUMNS)]
    for name in corners:
        lines.append(f"| {name} | " + " | ".join(cycle_span(ranges[(name, state)]) for state in STATE_COLUMNS)
                     + " |")
    lines += ["", f"A lock window lasts 279 reference cycles from start to verdict with this LOCKCFG. In the plant "
              f"the first window after the close mostly misses and the next two match, so a loop that settles "
              f"within the first window would take one window less.", "",
              "## Reading the tables", "",
              f"Settling is the last exit of the eight-cycle average output frequency from ±0.1 % of the target "
              f"within {T_STOP * 1e6:.0f} µs, the longest over {SEEDS} modulator and dither start states when "
              f"either end is fractional, as the model bench measures it. An in-band hop runs {T_BEFORE * 1e6:.0f} "
              f"µs locked at the old ratio first and is counted from the first cycle at the new one. A searched "
              f"hop is counted from the loop's close at the hold voltage that CLOSE leaves, with the first divider "
              f"edge on a reference edge. Both take the damping code that the logic computes for the new target, "
              f"where the model bench's settling row keeps the code chosen at 480 MHz. Where the logic's code, "
              f"taken from quantised counts, differs from the rule's, the table gives both and the model runs "
              f"the rule's. Transient alone is the same run "
              f"with the modulator replaced by its mean ratio, and the ripple peak is the largest error from 3 to "
              f"6 µs over every start state. Overshoot is the largest excursion past the target in the direction "
              f"of the hop (for a searched hop, past the target from the hold frequency), and the tile sees it "
              f"only on an in-band hop.", "",
              "The pulse model stops when a divider edge lags its reference edge by half a period or falls inside "
              "the previous pulse. The linear phase error is the peak of the s-domain loop started at the old "
              "frequency (or the hold frequency), which goes on past that point. A tri-state detector slips a "
              f"cycle when the error passes a whole reference period ({1e9 / F_REF:.0f} ns), so a stopped hop whose "
              "linear peak passes that is listed as slipping, and one below it as beyond the pulse model.", ""]
    for name in corners:
        lines += [f"## {name}", "",
                  "| From (MHz) | To (MHz) | Path | Band | Code | Settling (µs) | Transient alone (µs) | "
                  "Ripple peak (%) | Overshoot (%) | Linear phase error (ns) | Seen by the tile | clk_en low (µs) | "
                  "Result |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            if row["corner"] != name:
                continue
            path = "in band" if row["logic_in_band"] else "search"
            code = f"{row['code']}"
            if row["code"] != row["code_after"]:
                code += f" ({row['code_after']} in the logic)"
            lines.append(f"| {row['from_mhz']:.0f} | {row['to_mhz']:.0f} | {path} | {row['band']} | {code} | "
                         f"{number(row['settle_us'])} | {number(row['transient_settle_us'])} | "
                         f"{number(row['ripple_peak_pct'], 3)} | {number(row['overshoot_pct'], 3)} | "
                         f"{number(row['peak_phase_ns'], 1)} | {'yes' if row['logic_in_band'] else 'no'} | "
                         f"{number(row['clk_en_low_us'], 1)} | "
                         f"{row['verdict']} |")
        lines.append("")
    return "\n".join(lines)


def plot(path, rows, corners, command, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(10, 6), sharex=True)
    colours = dict(zip(corners, ("tab:blue", "tab:orange", "tab:green")))
    for name in corners:
        mine = [row for row in rows if row["corner"] == name]
        index = np.arange(len(mine))
        inside = np.array([row["logic_in_band"] for row in mine])
        settle = np.array([row["settle_us"] for row in mine], dtype=float)
        stopped, unsettled = np.isnan(settle), np.isinf(settle)
        shown = np.isfinite(settle)
        low = np.array([np.nan if row["clk_en_low_us"] is None else row["clk_en_low_us"] for row in mine])
        colour = colours[name]
        upper.plot(index[inside & shown], settle[inside & shown], "o", color=colour)
        upper.plot(index[~inside & shown], settle[~inside & shown], "s", color=colour, fillstyle="none")
        upper.plot(index[stopped], np.full(stopped.sum(), 0.4), "x", color=colour)
        upper.plot(index[unsettled], np.full(unsettled.sum(), 7.0), "+", color=colour)
        lower.plot(index[~inside], low[~inside], "s", color=colour, fillstyle="none")

    # Name the colours and the markers once
    keys = [Line2D([], [], color=colours[name], marker="o", linestyle="", label=name) for name in corners]
    keys += [Line2D([], [], color="grey", marker=marker, linestyle="", fillstyle=fill, label=label)
             for marker, fill, label in (("o", "full", "in band, from the ratio change"),
                                         ("s", "none", "searched, from the close"),
                                         ("x", "full", "pulse model stopped"),
                                         ("+", "full", "outside 0.1 % at 6 µs"))]
    upper.legend(handles=keys, fontsize=6, ncol=4, loc="upper left")
    upper.axhline(SETTLE_LIMIT_US, color="k", linewidth=0.8)
    upper.set_ylim(0, 8.5)
    upper.set_ylabel("settling to 0.1 % (µs), model")
    lower.set_ylim(0, 500)
    lower.set_ylabel("clk_en low (µs), logic")
    labels = [f"{row['from_mhz']:.0f}-{row['to_mhz']:.0f}" for row in rows if row["corner"] == corners[0]]
    lower.set_xticks(np.arange(len(labels)))
    lower.set_xticklabels(labels, rotation=90, fontsize=6)
    lower.set_xlabel("hop (MHz)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    upper.set_title(f"Hops between the scaling points: settling (phase-domain model, measured blocks) and "
                    f"clk_en-low time (RTL in Icarus)\n{command}, commit {commit}", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    print(f"plot written to {path}", flush=True)


def commit_id():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise HopsError("git could not name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with local changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("blocks", "model", "logic", "all"))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "hops")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=2, help="corners measured at once")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "hops.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "hops.png")
    args = parser.parse_args()
    out = args.out.resolve()
    corners = args.corner or list(CORNERS)
    points = [ratio * F_REF for ratio in SCALING_RATIOS]

    if args.step == "blocks":
        for name in corners:
            measure(out, name)
        return 0
    if args.step == "all":
        measure_all(out, corners, args.jobs)
    if args.step in ("model", "all"):
        model_rows = [row for name in corners for row in model_hops(out, name, points, args.seeds)]
        if args.step == "model":
            return 0
    entries = run_logic(out, corners, points)
    if args.step == "logic":
        return 0

    # Merge, summarise and write
    command = "make hops"
    commit = commit_id()
    rows = merge(model_rows, entries)
    write_csv(out / "hops.csv", TABLE_COLUMNS, rows)
    summary = summary_rows(rows, corners)
    span = latency(entries)
    args.doc.write_text(markdown(rows, corners, summary, state_ranges(rows, corners), span, command, commit))
    plot(args.plot, rows, corners, command, commit)
    for item in summary:
        print(f"{item['corner']}: {item['in_band']} hops in band, {item['met']} within 3 us, worst "
              f"{number(item['worst_in_band_us'])} us; clk_en low {item['low_us']} us", flush=True)
    print(f"in-band latency {span[0]:.0f} to {span[1]:.0f} reference cycles", flush=True)
    print(f"table written to {out / 'hops.csv'} and {args.doc}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HopsError, spice.SimulationError, blocks.BlockError, calibration.CalibrationError,
            model.ModelError) as error:
        print(f"hops failed: {error}", file=sys.stderr)
        sys.exit(1)
