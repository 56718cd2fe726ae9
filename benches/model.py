#!/usr/bin/env python3
import importlib.util
import os
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from orange_sweep import model_params, pump_charge, spread_jitter  # noqa: E402

MODEL_FIGURES = ("cold_lock_us", "relock_us", "spread_ppm_pi", "spread_ppm_fallback",
                 "profile_khz_pi", "profile_khz_fallback")
BUDGET_FIGURES = ("bw_mhz", "pm_deg", "peaking_db", "rj_ps", "psd_advantage_db")
SPREAD_FIGURES = ("dj_pi_ps", "dj_fallback_ps", "dj_pi_hp_ps", "dj_fallback_hp_ps", "dj_pi_delay_ns",
                  "dj_fallback_delay_ns", "dj_pi_end_step_ps", "dj_fallback_end_step_ps",
                  "psd_peak_pi_100khz_db", "psd_peak_fallback_100khz_db", "psd_peak_pi_1mhz_db",
                  "psd_peak_fallback_1mhz_db", "psd_advantage_1mhz_db")
DENSITY_BANDWIDTHS = {"100khz": 100e3, "1mhz": 1e6}
NOISE_BUDGET = ROOT / "model" / "noise_budget.py"


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise model_params.ParameterError(f"run this bench through signoff, {', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]))


def show(name, value, digits=5):
    print(f"{name} = {float(value):.{digits}g}", flush=True)


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def main_parameters(folder):
    values = model_params.read_parameters(folder / "model_params.txt")
    pump = model_params.read_pump_table(folder / "pump_table.txt")
    icp = model_params.pump_current(pump, values["vctrl_lock_v"])
    show("icp_ua", icp * 1e6)
    gain = pump_charge.charge_gain(*pump_charge.read_curve(folder / "charge_curve.txt"))
    show("charge_gain_ua", gain * 1e6)
    show("charge_gain_ratio", gain / icp)
    show("kvco_low_mhz_v", values["kvco_low_hz_v"] / 1e6)
    show("kvco_high_mhz_v", values["kvco_high_hz_v"] / 1e6)
    show("r_kohm", values["r_ohm"] / 1e3)
    show("c1_pf", values["c1_f"] * 1e12)
    show("c2_total_pf", (values["c2_f"] + values["c_vco_f"]) * 1e12)
    show("c_vco_pf", values["c_vco_f"] * 1e12)
    show("band_lock", values["band_lock"])
    show("vctrl_lock_v", values["vctrl_lock_v"])
    show("pfd_reset_ps", values["pfd_reset_s"] * 1e12)
    show("mismatch_pct", values["mismatch_pct"])
    show("leak_na", values["leak_a"] * 1e9)
    show("vco_start_ns", values["vco_start_s"] * 1e9)
    show("div12_latency_ns", values["div12_latency_s"] * 1e9)
    pushing = model_params.read_parameters(folder / "pushing.txt")
    show("push_bias_mhz_ua", pushing["push_bias_hz_a"] / 1e12)
    show("push_vdd_mhz_v", pushing["push_vdd_hz_v"] / 1e6)


def load_budget():
    if not NOISE_BUDGET.exists():
        return None
    spec = importlib.util.spec_from_file_location("noise_budget", NOISE_BUDGET)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    header, netlist, work, vdd = environment()
    work.mkdir(parents=True, exist_ok=True)

    # BLOCK PARAMETERS
    usage = {}
    folder = model_params.measure_parameters(header, netlist, vdd, work / "params", usage=usage)
    main_parameters(folder)
    for name, seconds in usage.items():
        print(f"cpu_s_{name} = {seconds:.1f}", flush=True)

    failed = False
    figures = {}
    reasons = {}

    # MODEL RUN
    spent = cpu_seconds()
    model_work = work / "model"
    model_work.mkdir(exist_ok=True)
    try:
        from orange_sweep import model_run
    except ModuleNotFoundError as error:
        model_run = None
        for name in MODEL_FIGURES:
            reasons[name] = f"the model runner does not load ({error})"
    if model_run is not None:
        try:
            figures.update(model_run.model_figures(folder, model_work))
        except Exception:
            traceback.print_exc()
            failed = True
            for name in MODEL_FIGURES:
                reasons[name] = "the model run failed"

    print(f"cpu_s_model_run = {cpu_seconds() - spent:.1f}", flush=True)

    # NOISE BUDGET
    spent = cpu_seconds()
    frequency_files = {mode: model_work / f"vco_frequency_{mode}.txt" for mode in ("pi", "fallback")}
    budget = load_budget()
    if budget is None:
        for name in BUDGET_FIGURES:
            reasons[name] = f"{NOISE_BUDGET.relative_to(ROOT)} is not there"
    elif all(path.exists() for path in frequency_files.values()):
        # The budget's printout repeats its figures, so it goes to a file to keep them single.
        (work / "budget").mkdir(exist_ok=True)
        try:
            with open(work / "budget" / "budget_notes.txt", "w") as notes:
                figures.update(budget.budget(folder, work / "budget", header, netlist, vdd, frequency_files,
                                             notes=notes))
        except Exception:
            traceback.print_exc()
            failed = True
            for name in BUDGET_FIGURES:
                reasons[name] = "the noise budget failed"
    else:
        # The budget reads the model's frequency files before it simulates the noise sources, so
        # without them only the loop equations can run.
        missing = ", ".join(path.name for path in frequency_files.values() if not path.exists())
        for name in ("rj_ps", "psd_advantage_db"):
            reasons[name] = f"the noise budget needs the model run's {missing}"
        try:
            dynamics = budget.loop_dynamics(folder)
            figures.update({name: dynamics[name] for name in ("bw_mhz", "pm_deg", "peaking_db")})
        except Exception:
            traceback.print_exc()
            failed = True
            for name in ("bw_mhz", "pm_deg", "peaking_db"):
                reasons[name] = "the loop equations failed"

    print(f"cpu_s_budget = {cpu_seconds() - spent:.1f}", flush=True)

    # SPREADING ON
    spent = cpu_seconds()
    for mode, path in frequency_files.items():
        long_record = model_work / f"vco_frequency_{mode}_long.txt"
        if not long_record.exists():
            failed = True
            for name in SPREAD_FIGURES:
                if name.startswith(f"dj_{mode}_"):
                    reasons[name] = f"the model run gave no {long_record.name}"
        else:
            try:
                figures.update(spread_jitter.mode_figures(long_record, mode, model_work))
            except spread_jitter.JitterError:
                traceback.print_exc()
                failed = True
                for name in SPREAD_FIGURES:
                    if name.startswith(f"dj_{mode}_"):
                        reasons[name] = "the deterministic jitter measurement failed"

        for label, bandwidth in DENSITY_BANDWIDTHS.items():
            name = f"psd_peak_{mode}_{label}_db"
            if budget is None or not path.exists():
                reasons[name] = f"no {NOISE_BUDGET.relative_to(ROOT)} or no {path.name}"
                continue
            try:
                figures[name] = budget.peak_density_db(path, resolution=bandwidth)
            except Exception:
                traceback.print_exc()
                failed = True
                reasons[name] = "the spectral density failed"
    if "psd_peak_pi_1mhz_db" in figures and "psd_peak_fallback_1mhz_db" in figures:
        figures["psd_advantage_1mhz_db"] = figures["psd_peak_fallback_1mhz_db"] - figures["psd_peak_pi_1mhz_db"]
    else:
        reasons.setdefault("psd_advantage_1mhz_db", "a mode has no density in 1 MHz")

    print(f"cpu_s_spread = {cpu_seconds() - spent:.1f}", flush=True)

    # FIGURES
    shares = sorted(name for name in figures if name.startswith("rj_share_"))
    for name in (*MODEL_FIGURES, *BUDGET_FIGURES, *SPREAD_FIGURES, *shares):
        if name in figures:
            show(name, figures[name])
        else:
            print(f"model bench: no {name}, {reasons.get(name, 'the model gave none')}", file=sys.stderr)
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_params.ParameterError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
