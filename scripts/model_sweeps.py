#!/usr/bin/env python3
"""Long sweeps on the real-number model: linearity in both modes, pile-up against rate and the
power-up trim over seeded offsets and noise. The model's parameters come from one run of the model
bench; every result, a miss or a sweep that could not run too, goes to the table.

    model_sweeps.py BENCH_FOLDER OUT_FOLDER TABLE
"""
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

from channel_bench import BenchError, figures  # noqa: E402
import linefit  # noqa: E402
import model_params as mp  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = [ROOT / "model" / "trim_model.sv", ROOT / "model" / "saprel_model.sv"]
PARAMETERS = "model_parameters.svh"
WAVES = ("model_cal_wave.txt", "model_phys_wave.txt")
BENCH_FIGURES = ("cal_peak_error_pct", "phys_peak_error_pct", "cal_gain_mv_per_fc", "peaking_ns",
                 "output_noise_mv", "dac_step_mv", "out_high_v")
START = 200e-9
CHARGES = np.geomspace(0.1e-12, 10e-12, 30)
LINEARITY_STEP = 0.1e-9
LINEARITY_LIMIT = 1.0
RATES = (3e4, 5e4, 1e5, 3e5, 1e6)
EVENTS = 2000
PILEUP_STEP = 1e-9
PILEUP_SHIFT = 1.0
TRIALS = 1000
TRIM_STEP = 0.5e-9
TRIM_LIMIT = 5.0
# untrimmed spread: the channel bench's untrimmed_spread row at tt over 20 seeds, 6.38 mV sigma;
# comparator offset: the budget of the architecture, at most 0.8 mV sigma
BASELINE_SIGMA = 6.38e-3
OFFSET_SIGMA = 0.8e-3
WORKERS = 2


class SweepError(Exception):
    pass


def compile_bench(out, name, testbench, step, extra=()):
    binary = out / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(out), "-P", f"{testbench.stem}.STEP={step:.3e}", "-o", str(binary),
               *[str(path) for path in (*MODEL, *extra, testbench)]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"iverilog on {testbench.name}: {(result.stdout + result.stderr).strip()[:300]}")
    return binary


def run_vvp(binary, arguments, folder):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "$finish called" not in text:
        raise SweepError(f"{binary.name} {' '.join(arguments)} did not finish: {text.strip()[-300:]}")
    return text


def model_limits(path):
    """Baseline and upper output limit of the model, from its parameter file."""
    text = path.read_text()
    values = {}
    for name in ("MODEL_BASELINE", "OUT_HIGH"):
        for line in text.splitlines():
            line = line.strip()
            if line.startswith(f"localparam real {name} = "):
                values[name] = float(line.split("=")[1].rstrip(";"))
            elif line.startswith(f".{name}("):
                values[name] = float(line[len(name) + 2:].split(")")[0])
        if name not in values:
            raise SweepError(f"{path.name} gives no {name}")
    return values["MODEL_BASELINE"], values["OUT_HIGH"]


# linearity

def linearity_rows(charges, peaks):
    """Line through the peaks and each charge's deviation from it, in percent of the line."""
    offset, slope = linefit.fit_line(charges, peaks)
    line = offset + slope * charges
    deviation = 100 * (peaks - line) / line
    return line, deviation


def sweep_linearity(out):
    binary = compile_bench(out, "linearity", ROOT / "model" / "saprel_model_tb.sv", LINEARITY_STEP)
    baseline, out_high = model_limits(out / PARAMETERS)
    waves = out / "linearity_waves"
    waves.mkdir(exist_ok=True)
    results = {}
    for physics, mode in enumerate(("cal", "phys")):
        peaks, clipped = [], []
        for index, charge in enumerate(CHARGES):
            wave = waves / f"{mode}_{index:02d}.txt"
            run_vvp(binary, [f"+charge={charge:.6e}", f"+phys={physics}", "+stop=1.2e-6", f"+wave={wave}"], out)
            data = np.loadtxt(wave, skiprows=1, ndmin=2)
            if data.shape[1] != 2 or not np.isfinite(data).all():
                raise SweepError(f"{wave.name}: garbled")
            peak, _ = mp.pulse_peak(data[:, 0], data[:, 1], START)
            peaks.append(peak)
            clipped.append(bool(np.max(data[:, 1]) >= out_high - 1e-6))
        peaks = np.array(peaks)
        line, deviation = linearity_rows(CHARGES * 1e12, peaks)
        results[mode] = {"peaks": peaks, "line": line, "deviation": deviation, "clipped": np.array(clipped),
                         "baseline": baseline, "out_high": out_high}
    shutil.rmtree(waves)
    return results


# pile-up

def parse_pileup(text):
    """Lone pulse and train figures from the pile-up bench's report."""
    lone = train = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["lone"]:
            lone = dict(_pairs(fields[1:], ("peak_v", "delay_s", "area_vs")))
        elif fields[:1] == ["train"]:
            train = dict(_pairs(fields[1:], ("rate_hz", "events", "mean_v", "rms_v")))
    if lone is None or train is None:
        raise SweepError("the pile-up report lacks its lone or train line")
    if lone["peak_v"] <= 0 or lone["area_vs"] <= 0 or train["events"] < 2:
        raise SweepError("the pile-up report holds no usable pulse")
    return lone, train


def _pairs(fields, names):
    found = {}
    for index in range(0, len(fields) - 2, 3):
        name, equals, value = fields[index:index + 3]
        if equals != "=":
            raise SweepError(f"garbled pile-up field {' '.join(fields[index:index + 3])!r}")
        try:
            found[name] = float(value)
        except ValueError:
            raise SweepError(f"pile-up field {name} is not a number: {value!r}")
        if not math.isfinite(found[name]):
            raise SweepError(f"pile-up field {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"pile-up report lacks {', '.join(missing)}")
    return [(name, found[name]) for name in names]


def pileup_row(lone, train):
    """Mean shift of the sampled peak in percent, its standard error and the shift that the lone
    pulse's area gives at the same rate."""
    spread = max(train["rms_v"] ** 2 - train["mean_v"] ** 2, 0.0)
    error = math.sqrt(spread / (train["events"] - 1))
    return {"rate_hz": train["rate_hz"], "events": int(train["events"]),
            "shift_pct": 100 * (train["mean_v"] / lone["peak_v"] - 1),
            "error_pct": 100 * error / lone["peak_v"],
            "expected_pct": 100 * train["rate_hz"] * lone["area_vs"] / lone["peak_v"]}


def shift_rate(rows, shift=PILEUP_SHIFT):
    """Rate at which the mean shift reaches shift percent, from a line through the origin weighted by
    the standard errors."""
    rates = np.array([row["rate_hz"] for row in rows])
    shifts = np.array([row["shift_pct"] for row in rows])
    errors = np.array([row["error_pct"] for row in rows])
    if np.any(errors <= 0):
        raise SweepError("a pile-up point has no spread")
    weights = 1 / errors**2
    slope = np.sum(weights * rates * shifts) / np.sum(weights * rates**2)
    slope_error = 1 / math.sqrt(np.sum(weights * rates**2))
    if slope <= 0:
        raise SweepError("the mean peak does not rise with rate")
    return shift / slope, shift * slope_error / slope**2


def sweep_pileup(out):
    binary = compile_bench(out, "pileup", ROOT / "model" / "pileup_tb.sv", PILEUP_STEP)

    def one(index_rate):
        index, rate = index_rate
        text = run_vvp(binary, [f"+rate={rate:.6e}", f"+events={EVENTS}", f"+seed={101 + index}"], out)
        return parse_pileup(text)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        reports = list(pool.map(one, enumerate(RATES)))
    rows = [pileup_row(lone, train) for lone, train in reports]
    lone = reports[0][0]
    rate, rate_error = shift_rate(rows)
    area_rate = PILEUP_SHIFT / 100 * lone["peak_v"] / lone["area_vs"]
    return {"rows": rows, "lone": lone, "rate": rate, "rate_error": rate_error, "area_rate": area_rate}


# trim

def parse_trim(text, trials):
    """Trials of the trim bench: drawn baseline and offset, final code and error, in mV."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    try:
        header = lines.index(["trial", "baseline_mv", "offset_mv", "code", "error_mv"])
    except ValueError:
        raise SweepError("the trim report has no header")
    rows = []
    for fields in lines[header + 1:]:
        if fields and fields[0].isdigit():
            if len(fields) != 5:
                raise SweepError(f"garbled trim row {' '.join(fields)!r}")
            try:
                trial, code = int(fields[0]), int(fields[3])
                values = [float(fields[index]) for index in (1, 2, 4)]
            except ValueError:
                raise SweepError(f"garbled trim row {' '.join(fields)!r}")
            if not all(math.isfinite(value) for value in values) or not 0 <= code <= 31:
                raise SweepError(f"trim row {trial} is not finite or its code is not 5 bits")
            rows.append((trial, values[0], values[1], code, values[2]))
    if len(rows) != trials or [row[0] for row in rows] != list(range(trials)):
        raise SweepError(f"the trim report holds {len(rows)} of {trials} trials")
    return rows


def trim_summary(rows, limit=TRIM_LIMIT):
    errors = np.array([row[4] for row in rows])
    worst = int(np.argmax(np.abs(errors)))
    return {"trials": len(rows), "worst_mv": float(abs(errors[worst])), "worst_trial": rows[worst][0],
            "sigma_mv": float(np.std(errors, ddof=1)), "mean_mv": float(np.mean(errors)),
            "over": int(np.sum(np.abs(errors) > limit)),
            "untrimmed_sigma_mv": float(np.std([row[1] for row in rows], ddof=1))}


def sweep_trim(out):
    binary = compile_bench(out, "trim", ROOT / "model" / "trim_tb.sv", TRIM_STEP, [ROOT / "rtl" / "trim_sar.sv"])
    text = run_vvp(binary, [f"+trials={TRIALS}", "+seed=2024", f"+baseline_sigma={BASELINE_SIGMA:.6e}",
                            f"+offset_sigma={OFFSET_SIGMA:.6e}"], out)
    rows = parse_trim(text, TRIALS)
    return {"rows": rows, **trim_summary(rows)}


# outputs

def write_csv(out, name, header, rows):
    with open(out / name, "w") as table:
        table.write(",".join(header) + "\n")
        for row in rows:
            table.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def write_csvs(out, results):
    if "linearity" in results:
        rows = []
        for mode, result in results["linearity"].items():
            for charge, peak, line, deviation, clipped in zip(CHARGES * 1e12, result["peaks"], result["line"],
                                                               result["deviation"], result["clipped"]):
                rows.append((mode, float(charge), float(peak), float(line), float(deviation), int(clipped)))
        write_csv(out, "linearity.csv", ("mode", "charge_pc", "peak_v", "line_v", "deviation_pct", "clipped"), rows)
    if "pileup" in results:
        rows = [(row["rate_hz"], row["events"], row["shift_pct"], row["error_pct"], row["expected_pct"])
                for row in results["pileup"]["rows"]]
        write_csv(out, "pileup.csv", ("rate_hz", "events", "shift_pct", "standard_error_pct", "area_shift_pct"), rows)
    if "trim" in results:
        write_csv(out, "trim.csv", ("trial", "baseline_mv", "offset_mv", "code", "error_mv"), results["trim"]["rows"])


def table(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    lines = ["  ".join("=" * width for width in widths)]
    for number, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if number == 0:
            lines.append(lines[0])
    lines.append(lines[0])
    return "\n".join(lines)


def document(bench, results, failures):
    text = ["Model sweeps", "============", "",
            "Generated by ``scripts/model_sweeps.py`` (``make model-sweeps``). Do not edit by hand.", ""]
    if bench:
        text += ["Every figure here is from the real-number model (``model/saprel_model.sv``), whose parameters come "
                 "from the run of the model bench at the typical corner that the same target makes (the preamplifier "
                 "extracted, every other block schematic). In that run the model's peak is "
                 f"{bench['cal_peak_error_pct']:.2f} % from the transistors' at 4 fC in calibration mode and "
                 f"{bench['phys_peak_error_pct']:.2f} % at 5 pC in physics mode. Its calibration gain is "
                 f"{bench['cal_gain_mv_per_fc']:.3f} mV/fC with a peaking time of {bench['peaking_ns']:.1f} ns, its "
                 f"output noise estimate is {bench['output_noise_mv']:.3f} mV rms and its DAC step "
                 f"{bench['dac_step_mv']:.3f} mV, all at 100 pF.", ""]
    else:
        text += ["The model bench did not run, so no sweep had parameters.", ""]

    text += ["Linearity", "---------", ""]
    if "linearity" in results:
        text += [f"Thirty charges from 0.1 to 10 pC, spaced evenly on a log scale, each in a pulse of its own at 100 pF "
                 f"with a {LINEARITY_STEP * 1e9:.1f} ns step. The line minimises the squared deviations taken relative "
                 "to its own value, as the linearity row takes them, and the deviation is a share of the line's value "
                 "at that charge. The model holds no limit of the preamplifier's swing and no clamp, so its only "
                 "nonlinearity is the output buffer's upper limit.", ""]
        rows = [("Mode", "Largest deviation (%)", "At (pC)", "Charges at the output limit", "Largest unclipped (pC)",
                 "Below the limit (%)", "Limit", "Status")]
        for mode, result in results["linearity"].items():
            worst = int(np.argmax(np.abs(result["deviation"])))
            free = ~result["clipped"]
            below = "none"
            if free.sum() >= 3:
                _, deviation = linearity_rows(CHARGES[free] * 1e12, result["peaks"][free])
                below = f"{np.max(np.abs(deviation)):.3f}"
            rows.append(("calibration" if mode == "cal" else "physics", f"{abs(result['deviation'][worst]):.3f}",
                         f"{CHARGES[worst] * 1e12:.3g}", f"{int(result['clipped'].sum())} of {len(CHARGES)}",
                         f"{CHARGES[free].max() * 1e12:.3g}" if free.any() else "none", below,
                         f"at most {LINEARITY_LIMIT:g} %",
                         "met" if abs(result["deviation"][worst]) <= LINEARITY_LIMIT else "missed"))
        text += [table(rows), "",
                 "The status holds the whole range. The column before the limit fits a line to the charges below "
                 "the output limit alone.", ""]
    else:
        text += [f"Not run: {failures['linearity']}", ""]

    text += ["Pile-up", "-------", ""]
    if "pileup" in results:
        pileup = results["pileup"]
        text += [f"Charges of 4 fC arrive in calibration mode at 100 pF at seeded Poisson times, {EVENTS} at each rate, "
                 "each as one step of current. out is sampled at the lone pulse's peaking delay "
                 f"({pileup['lone']['delay_s'] * 1e9:.1f} ns) after every arrival, with the noise estimate off and "
                 f"a {PILEUP_STEP * 1e9:.0f} ns step. The shift is that of the mean sample from the lone peak of "
                 f"{pileup['lone']['peak_v'] * 1e3:.3f} mV, and the area column gives the shift that the lone pulse's "
                 "area sets at the same rate.", ""]
        rows = [("Rate (kHz)", "Mean shift (%)", "Standard error (%)", "From the area (%)")]
        for row in pileup["rows"]:
            rows.append((f"{row['rate_hz'] * 1e-3:g}", f"{row['shift_pct']:.3f}", f"{row['error_pct']:.3f}",
                         f"{row['expected_pct']:.3f}"))
        text += [table(rows), "",
                 f"A line through the origin, weighted by the standard errors, reaches a {PILEUP_SHIFT:g} % shift at "
                 f"{pileup['rate'] * 1e-3:.1f} kHz (standard error {pileup['rate_error'] * 1e-3:.1f} kHz). The lone "
                 f"pulse's area gives {pileup['area_rate'] * 1e-3:.1f} kHz.", ""]
    else:
        text += [f"Not run: {failures['pileup']}", ""]

    text += ["Trim", "----", ""]
    if "trim" in results:
        trim = results["trim"]
        text += [f"{trim['trials']} trials of the power-up search by ``rtl/trim_sar.sv`` itself on the model at 100 pF, "
                 f"with a {TRIM_STEP * 1e9:.1f} ns step. Each trial draws an untrimmed baseline of "
                 f"{BASELINE_SIGMA * 1e3:.2f} mV sigma (the untrimmed spread of the channel bench over 20 seeds at the "
                 f"typical corner, transistors) and a comparator offset of {OFFSET_SIGMA * 1e3:.1f} mV sigma (the "
                 "architecture's budget). The comparator decides on the model's output with its noise estimate, "
                 "without the comparator's own input filter, so the decisions are noisier than the transistors'. "
                 "The DAC steps are ideal. The error is the noiseless output 1 us after done, from vbl.", ""]
        rows = [("Quantity", "Value", "Limit", "Status"),
                ("worst error (mV)", f"{trim['worst_mv']:.3f}", f"at most {TRIM_LIMIT:g}",
                 "met" if trim["worst_mv"] <= TRIM_LIMIT else "missed"),
                ("error sigma (mV)", f"{trim['sigma_mv']:.3f}", "printed", ""),
                ("mean error (mV)", f"{trim['mean_mv']:.3f}", "printed", ""),
                (f"trials over {TRIM_LIMIT:g} mV", f"{trim['over']}", "none", "met" if trim["over"] == 0 else "missed"),
                ("drawn untrimmed sigma (mV)", f"{trim['untrimmed_sigma_mv']:.3f}", "printed", "")]
        text += [table(rows), ""]
    else:
        text += [f"Not run: {failures['trim']}", ""]
    return "\n".join(text)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    bench_folder, out, doc = Path(argv[1]), Path(argv[2]).resolve(), Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)
    results, failures, bench = {}, {}, None
    try:
        for name in (PARAMETERS, *WAVES):
            shutil.copyfile(bench_folder / name, out / name)
        bench = figures((bench_folder / "command.log").read_text(), BENCH_FIGURES)
    except (OSError, BenchError) as error:
        failures = {name: f"the model bench left no parameters ({error})" for name in ("linearity", "pileup", "trim")}
    if bench:
        for name, sweep in (("linearity", sweep_linearity), ("pileup", sweep_pileup), ("trim", sweep_trim)):
            try:
                results[name] = sweep(out)
            except (SweepError, mp.ParameterError, ValueError, OSError) as error:
                failures[name] = str(error)
    write_csvs(out, results)
    doc.write_text(document(bench, results, failures) + "\n")
    for name, reason in failures.items():
        print(f"model_sweeps: {name}: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
