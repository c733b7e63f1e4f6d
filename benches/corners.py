"""Corner bench: label_match = 1 when the models loaded at this corner are those its label names.

Reads the run's $SIGNOFF_HEADER in ngspice (the models signoff loaded) and compares four device
readings with decks that load the kit's own parameter files for this label and for every other
process and passive corner (lahtr/labels.py). Prints label_match and the readings.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures, labels  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def run(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"ngspice failed on {deck} (exit {done.returncode}); see {folder / name}.log")
    return labels.readings(done.stdout)


def main():
    corner = environment.corner()
    res, cap = os.environ.get("SIGNOFF_RES", "typ"), os.environ.get("SIGNOFF_CAP", "typ")
    if res != cap:
        raise SystemExit(f"res {res} and cap {cap} differ; this kit moves them together")
    passive = {"typ": "nom"}.get(res, res)
    loaded = run(labels.header_deck(corner.header), corner.folder, "loaded")
    references = {}
    for process in labels.PROCESSES:
        references[(process, passive)] = run(labels.reference_deck(KIT, process, res, cap, corner.temp), corner.folder, f"ref_{process}_{passive}")
    for other in labels.PASSIVES:
        if other != passive:
            references[(corner.process, other)] = run(labels.reference_deck(KIT, corner.process, other, other, corner.temp),
                                                      corner.folder, f"ref_{corner.process}_{other}")
    value, reason = labels.match(loaded, references, (corner.process, passive))
    figures.emit("label_match", value)
    figures.note(f"label {corner.name}: process {corner.process}, res and cap {passive}: {reason}")
    for name in labels.READINGS:
        figures.emit(name, loaded[name])


if __name__ == "__main__":
    main()
