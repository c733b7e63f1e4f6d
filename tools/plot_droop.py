"""Usage: python tools/plot_droop.py RUN_FOLDER OUT.png (RUN_FOLDER holds droop_phase0..3.txt from benches/droop.sp)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr.wave import read_wrdata  # noqa: E402


def main(folder, out):
    folder = Path(folder)
    fig, (rail_ax, flag_ax) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    for phase in range(4):
        w = read_wrdata(folder / f"droop_phase{phase}.txt", ["v(vsense)", "v(flag)", "v(clk)"])
        t = w["time"] * 1e9
        rail_ax.plot(t, w["v(vsense)"], lw=1, label=f"phase {phase}")
        flag_ax.plot(t, w["v(flag)"], lw=1)
    clk = read_wrdata(folder / "droop_phase0.txt", ["v(clk)"])
    flag_ax.plot(clk["time"] * 1e9, clk["v(clk)"] * 0.3 - 0.7, color="0.6", lw=0.7, label="CLK (scaled)")
    rail_ax.axhline(1.70, color="k", lw=0.6, ls="--")
    rail_ax.set_ylabel("VSENSE (V)")
    flag_ax.set_ylabel("FLAG (V)")
    flag_ax.set_xlabel("time (ns)")
    rail_ax.legend(fontsize=7, ncol=4)
    flag_ax.legend(fontsize=7)
    rail_ax.set_title("Lahtr droop at typical, four crossing phases (extracted core; made by tools/plot_droop.py)", fontsize=9)
    rail_ax.set_xlim(15, 35)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_droop.py RUN_FOLDER OUT.png")
    main(*sys.argv[1:])
