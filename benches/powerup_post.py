import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import figures  # noqa: E402
from lahtr.powerup import power_up  # noqa: E402
from lahtr.wave import read_wrdata  # noqa: E402


def main():
    record = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "powerup.txt", ["v(avdd)", "v(flag)"])
    result = power_up(record["time"], record["v(avdd)"], record["v(flag)"])
    figures.emit("undefined_ns", result.undefined * 1e9)
    figures.emit("flagged_at_start", int(result.flagged_at_start))
    figures.emit("settled", int(result.settled_low))
    if result.first_decision_avdd is not None:
        figures.emit("first_decision_avdd", result.first_decision_avdd)


if __name__ == "__main__":
    main()
