#!/usr/bin/env python3
"""Mode-change bench: a co-simulated transient asks the trimmed channel for physics mode and then
for calibration mode again, and the channel's noise deck takes the settled baseline of each new
code, with the code and mode on static drivers, as the channel bench does."""
import sys
from pathlib import Path

from channel_bench import BenchError, deck, figures, print_figures, signoff_paths, simulate, trim_code

ROOT = Path(__file__).resolve().parents[1]
TRANSIENT = ROOT / "benches" / "mode.sp"
BASELINE = ROOT / "benches" / "channel_noise.sp"
PHYS_LEVEL = {"phys": 1, "cal": 0}
SEQUENCE = ("done_power_up_us", "request_phys_us", "settle_phys_us", "done_phys_us", "request_cal_us",
            "settle_cal_us", "done_cal_us")
TRANSIENT_FIGURES = SEQUENCE + ("window_us", "held_power_up", "code_phys", "held_phys", "code_cal", "held_cal",
                                "out_max_phys", "out_min_phys", "late_max_phys", "late_min_phys", "out_end_phys",
                                "out_max_cal", "out_min_cal", "late_max_cal", "late_min_cal", "out_end_cal")
BASELINE_FIGURES = ("noise_code", "trim_error_mv")


def check_sequence(transient):
    times = [transient[name] for name in SEQUENCE]
    for index in range(1, len(SEQUENCE)):
        if times[index] <= times[index - 1]:
            raise BenchError(f"{SEQUENCE[index]} at {times[index]:g} us does not follow "
                             f"{SEQUENCE[index - 1]} at {times[index - 1]:g} us")
    if transient["window_us"] <= 0:
        raise BenchError("the window after done is empty")
    if transient["done_phys_us"] + transient["window_us"] > transient["request_cal_us"]:
        raise BenchError("the window after the physics trim runs into the request for calibration")
    if transient["held_power_up"] != 0:
        raise BenchError("phys is high at the end of the power-up trim")
    for direction, level in PHYS_LEVEL.items():
        if transient[f"held_{direction}"] != level:
            raise BenchError(f"phys is {transient[f'held_{direction}']:g} after the trim for {direction}, not {level}")


def excursion(high, low, final):
    """Largest distance of out from its final level, in volts, from the extremes of a window."""
    if not low <= final <= high:
        raise BenchError(f"final level {final:g} V lies outside the window's range {low:g} to {high:g} V")
    return max(high - final, final - low)


def main():
    paths = signoff_paths("mode_bench")
    if paths is None:
        return 2
    header, netlist, folder = paths
    try:
        transient = figures(simulate("mode", deck(TRANSIENT, header, netlist), folder), TRANSIENT_FIGURES)
        check_sequence(transient)
        result = {name: transient[name] for name in ("done_phys_us", "done_cal_us", "window_us")}
        for direction, level in PHYS_LEVEL.items():
            code = trim_code(transient[f"code_{direction}"])
            log = simulate(f"mode_baseline_{direction}",
                           deck(BASELINE, header, netlist, f".param code={code} phys={level}"), folder)
            baseline = figures(log, BASELINE_FIGURES)
            if trim_code(baseline["noise_code"]) != code:
                raise BenchError(f"baseline deck held code {baseline['noise_code']:g}, not {code}")
            final = transient[f"out_end_{direction}"]
            result[f"to_{direction}_code"] = code
            result[f"to_{direction}_baseline_error_mv"] = baseline["trim_error_mv"]
            result[f"to_{direction}_excursion_mv"] = 1e3 * excursion(
                transient[f"out_max_{direction}"], transient[f"out_min_{direction}"], final)
            result[f"to_{direction}_late_excursion_mv"] = 1e3 * excursion(
                transient[f"late_max_{direction}"], transient[f"late_min_{direction}"], final)
    except (BenchError, OSError) as error:
        print(f"mode_bench: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
