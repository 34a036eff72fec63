"""The model's noise temperature and sensitivity for each R_F code (doc/model_noise.png).

Reads the parameter file that the `model` bench wrote at each corner of the
last whole sign-off run (build/signoff/elm/spec/model/CORNER/params.json),
evaluates elm/model.py over 0.2-1 GHz for the four codes at tt and at the
corner where the model's NF (code 01) is highest, and writes one small PNG.
Every corner's file must be there. Run after `signoff run signoff/elm.toml`:
python3 tools/model_curves.py
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from elm import model  # noqa: E402
from tools.run_record import CORNERS  # noqa: E402

CODE_NAMES = {"0": "00", "1": "01 (default)", "2": "10", "3": "11"}


def load(run):
    """{corner: parameters} for every locked corner; a missing file fails."""
    return {c: model.read_params(os.path.join(run, c, "params.json")) for c in CORNERS}


def worst_corner(params):
    """The corner whose model NF (code 01) over the band is highest."""
    return max(params, key=lambda c: model.figures(params[c])["nf_max_db"])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "elm", "spec", "model"))
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "model_noise.png"))
    args = ap.parse_args(argv)
    params = load(args.run)
    worst = worst_corner(params)
    freq = model.band(*model.BAND, points_per_decade=40)
    fig, axes = plt.subplots(1, 2, figsize=(9.0, 3.3), dpi=90)
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    print("model: noise temperature (K) and sensitivity (dBm in 1 MHz) at 0.2 / 0.5 / 1 GHz")
    for corner, style in (("tt", "-"), (worst, "--")):
        p = params[corner]
        for code, colour in zip(model.CODES, colours):
            te = [model.noise_temperature(p, f, code) for f in freq]
            sens = [model.sensitivity_dbm(p, f, code) for f in freq]
            label = f"{CODE_NAMES[code]}, {corner}"
            axes[0].plot(freq / 1e9, te, style, color=colour, label=label)
            axes[1].plot(freq / 1e9, sens, style, color=colour, label=label)
            print(f"  {corner:8s} code {CODE_NAMES[code]:13s} "
                  + " / ".join(f"{model.noise_temperature(p, f, code):5.0f} K" for f in (2e8, 5e8, 1e9))
                  + "   " + " / ".join(f"{model.sensitivity_dbm(p, f, code):7.2f}" for f in (2e8, 5e8, 1e9)))
    axes[0].set_ylabel("noise temperature (K)")
    axes[1].set_ylabel("sensitivity, 1 MHz (dBm)")
    for ax in axes:
        ax.set_xlabel("frequency (GHz)")
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=6, ncol=2)
    fig.suptitle(f"Model (elm/model.py), R_F codes rf1 rf0: tt solid, {worst} (highest NF) dashed",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"model: wrote {os.path.relpath(args.out, ROOT)} (worst corner {worst})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
