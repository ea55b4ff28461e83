"""Model access time against a short run of the whole macro, at one corner."""

import os
import subprocess
import sys
from pathlib import Path

from lbmeas.model_blocks import (PARAMETERS, ROOT, ModelError, bench_body, characterize, print_figures, read_figures,
                                  run_deck, say, write_figures)

MACRO_EVENTS = ("clock_to_data_ns", "t_re_ns", "t_gate_ns", "t_reg_ns", "t_az_fall_ns", "t_pre_rise_ns",
                "t_rwl_en_ns", "t_rwl_ns", "t_rwl_fall_ns", "t_sae_ns", "t_dout_ns")
MODEL_TERMS = ("model_enable_ns", "model_lines_ns", "model_gate_ns", "model_wordline_enable_ns",
               "model_wordline_rise_ns", "model_wordline_fall_ns", "model_split_mv", "model_split_needed_ns",
               "model_sense_ns", "model_resolution_ns", "model_access_ns")


def run_model(folder, figures, top="access_tb"):
    """Compile the model with the corner's figures and run its access testbench in Icarus."""
    binary = folder / "model_access.vvp"
    overrides = [f"-P{top}.{name}={figures[name]:.6g}" for name in PARAMETERS]
    sources = [ROOT / "model" / "access_tb.sv", ROOT / "model" / "linebuffer.sv", ROOT / "rtl" / "ctrl.sv"]
    say("compiling the model")
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *overrides, *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    say("running the model")
    done = subprocess.run(["vvp", "-n", str(binary), "+terms"], capture_output=True, text=True, cwd=folder)
    (folder / "model_access.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    figures = read_figures(done.stdout, MODEL_TERMS, "the model run")
    return {name: figures[name] for name in MODEL_TERMS}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    try:
        figures, extra = characterize(folder)
        write_figures(figures, folder / "model_figures.txt")
        model = run_model(folder, figures)
        macro = run_deck(folder, "macro", bench_body("access", keep=("array", "linebuffer")), MACRO_EVENTS,
                         os.environ["SIGNOFF_HEADER"])
    except (ModelError, OSError, KeyError, ValueError) as error:
        say(f"failed: {error}")
        return 1

    # Each block term, then the model's composed events beside the macro's own
    print_figures(figures, extra)
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    for name, value in macro.items():
        print(f"macro_{name} = {value:.6g}")
    error = 100 * (model["model_access_ns"] - macro["clock_to_data_ns"]) / macro["clock_to_data_ns"]
    print(f"access_signed_error_pct = {error:.4g}")
    print(f"access_error_pct = {abs(error):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
