import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures, register  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402


def main():
    corner = environment.corner()
    started = time.process_time()
    words = register.WORDS
    with Session(corner.folder / "ngspice.log") as session:
        deck = corner.folder / "trimwrite.sp"
        deck.write_text(register.deck(corner.header, corner.netlist, corner.root, corner.vdd))
        session.load(deck)
        session.tran(register.STEP, f"{register.stop_time(len(words)):.6e}")
        record = {name: session.vector(name) for name in ["time", "v(clk)"] + register.probes()}
    wrong = register.wrong_words(words, register.held(record, corner.vdd, len(words)))
    figures.emit("wrong_words", len(wrong))
    figures.emit("words", len(words))
    figures.emit("transients", session.transients)
    figures.emit("timepoints", session.timepoints)
    figures.emit("cpu_s", time.process_time() - started)
    figures.note(f"corner {corner.name}, seed {corner.seed}; from {register.text(register.START)} (initial condition) the pins wrote "
                 + ", ".join(register.text(word) for word in words))
    for number, word, read, lines in wrong:
        figures.note(f"word {number} {register.text(word)} held as {register.text(read)}, lines "
                     + " ".join(f"{name}:{'x' if value is None else value}" for name, value in lines.items()))


if __name__ == "__main__":
    main()
