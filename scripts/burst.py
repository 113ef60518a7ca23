#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# burst.py    ADC bursts of navy_slice on the fitted model
# ----------------------------------------------------------------------------
"""Long sampled records of navy_slice, run as command benches of
sweeps/burst.toml. The input noise is the seeded source of burst_noise.py.
The chopped record runs the model with the slow-range offset of one
mismatch sample (burst_offset.py)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
from burst_figures import (LOST_BOUND, chop_block, chop_figures, error_figures, figure_block,  # noqa: E402
                           toggle_figures, write_samples)
from burst_noise import plan_noise  # noqa: E402
from burst_offset import carry, sample_offset  # noqa: E402
from burst_plan import NS, SAMPLES, TOGGLE_SAMPLE, BurstError, Plan, chunks, expected, sources_of  # noqa: E402
from burst_run import (DECK, bench_main, fit_params, read_fit, record_runs, run_time,  # noqa: E402
                       simulate_with_model)


def run_burst(env, kind, fit, seed, samples=SAMPLES, offset_run=None):
    fit_folder = Path(fit) / "spec" / "model" / env.corner
    amp_text, params = read_fit(fit_folder, env.corner)
    offset = None
    if offset_run is not None and kind != "chop":
        raise BurstError(f"burst {kind} carries no mismatch offset, so it takes no --offset")
    if kind == "chop":
        if offset_run is None:
            raise BurstError("a chopped burst needs the offset run (--offset)")
        offset = sample_offset(offset_run, env.corner)
        amp_text = (f"* navy_amp fitted at corner {env.corner}, with the slow-range offset of mismatch "
                    f"sample {offset['sample']}\n" + model_bench.model_text(carry(fit_params(fit_folder), offset))
                    + "\n")
    rng = np.random.default_rng(seed)
    plan = Plan(kind, samples, rng)
    noise_times, noise_values, stretches = plan_noise(plan, params, rng)
    sources = sources_of(plan, env.vdd)
    noise = (noise_times, noise_values)

    runs, stamp = simulate_with_model(record_runs(env, "model", DECK[kind], amp_text, f"burst {kind}", seed,
                                                  plan, sources, noise, stretches, chunks(plan)), fit_folder)
    held = np.concatenate([run.held for run in runs])
    columns = {"sample": list(range(plan.count)), "time_s": plan.read_ns * NS, "range": plan.ranges,
               "inp_v": plan.levels, "expected_v": expected(plan.levels), "hold_v": held}
    timing = {"model": run_time(runs)}

    if kind == "chop":
        figures = chop_figures(plan.levels, held, plan.chop)
        named = chop_block(figures, runs[0].estimates(stretches[0]))
        columns["chop"] = plan.chop
        columns["error_input_mv"] = figures["error"] * 1e3
    elif kind != "toggle":
        figures = error_figures(plan.levels, held)
        named = figure_block("", figures, runs[0].estimates(stretches[0]))
        columns["error_mv"] = figures["error"] * 1e3
    else:
        # The first fast chunk again with FAST high from its start: same
        # input and noise, so the noise cancels in the difference. Later
        # chunks start in the fast range anyway, so a recovery must end
        # within the first half of this one.
        bounds = [bound for bound in chunks(plan) if bound[0] == TOGGLE_SAMPLE]
        steady = dict(sources, fast=(np.array([0], dtype=np.int64), np.array([env.vdd])))
        references, _ = simulate_with_model(record_runs(env, "reference", DECK["fast"], amp_text,
                                                        "toggle reference", seed, plan, steady, noise,
                                                        stretches, bounds), fit_folder)
        reference = references[0]
        timing["reference"] = run_time([reference])
        ref_held = np.full(plan.count, np.nan)
        ref_held[reference.first:reference.stop] = reference.held

        lost, _, toggle = toggle_figures(held, ref_held, TOGGLE_SAMPLE, reference.stop,
                                         "CHUNK_AFTER_CHANGE must grow")
        settled = toggle["fast_first_sample"]
        slow = error_figures(plan.levels[:TOGGLE_SAMPLE], held[:TOGGLE_SAMPLE])
        fast = error_figures(plan.levels[settled:], held[settled:])
        named = figure_block("slow_", slow, runs[0].estimates(stretches[0]))
        named.update(figure_block("fast_", fast, reference.estimates(stretches[1])))
        named.update(toggle)
        raw = np.abs(held[TOGGLE_SAMPLE:] - expected(plan.levels[TOGGLE_SAMPLE:]))
        named["raw_over_bound"] = int(np.count_nonzero(raw > LOST_BOUND))
        columns["error_mv"] = (held - expected(plan.levels)) * 1e3
        columns["reference_v"] = ref_held
        columns["toggle_mv"] = (held - ref_held) * 1e3

    named["supply_ua"] = runs[-1].supply * 1e6
    header = (f"generated by scripts/burst.py, burst {kind}, seed {seed}, corner {env.corner}, "
              f"Verilog-A model fitted at {env.corner}")
    if offset is not None:
        header += f" with the slow-range offset of mismatch sample {offset['sample']}"
    write_samples(env.folder / "samples.csv", header, columns)
    summary = {"kind": kind, "seed": seed, "corner": env.corner, "view": "model",
               "fit": str(Path(fit) / "spec" / "model" / env.corner), "folder": str(env.folder),
               "models": stamp, "noise": stretches, "figures": named, "runs": timing}
    if kind == "toggle":
        summary["lost"] = lost
    if offset is not None:
        summary["offset"] = offset
    return named, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="burst.py")
    commands = parser.add_subparsers(dest="action", required=True)
    command = commands.add_parser("run")
    command.add_argument("kind", choices=sorted(DECK))
    command.add_argument("--fit", required=True)
    command.add_argument("--seed", type=int, required=True)
    command.add_argument("--samples", type=int, default=SAMPLES)
    command.add_argument("--offset", help="offset bench run whose worst sample a chopped burst carries")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    return bench_main("burst.py", lambda env: run_burst(env, args.kind, args.fit, args.seed, args.samples,
                                                         args.offset))


if __name__ == "__main__":
    sys.exit(main())
