import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import cosim, environment, figures, mismatch, register  # noqa: E402
from lahtr.fixture import Fixture  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.threshold import TARGET, Detector  # noqa: E402

RAIL = 1.70
SPAN = 2.0e-3  # V: CAL's code lies within a step of the target
REACH = 30e-3  # V: a register that holds another code may lie this far from it


def draws(session):
    """{device: mismatch parameter} of every device inside the detector in the loaded deck."""
    devices = [device for device in mismatch.listed_devices(session.command("listing e")) if device.path]
    return mismatch.read_values(session, devices)


def main():
    corner = environment.corner()
    started = time.process_time()
    vvp = cosim.compile_search(corner.root, corner.folder / "cal_cosim.vvp")
    with Session(corner.folder / "ngspice.log") as session:
        deck = corner.folder / "cal.sp"
        deck.write_text(cosim.deck(corner.header, corner.netlist, corner.root, vvp, corner.vdd, RAIL))
        session.load(deck)
        searched = draws(session)
        session.tran("50p", f"{cosim.stop_time():.6e}")
        record = {name: session.vector(name) for name in ["time", "v(clk)", "v(flag)"]
                  + [f"v({pin})" for pin in cosim.PINS] + [f"v({name}_drv)" for name in cosim.CODE] + ["v(done_drv)"]
                  + register.latch_nodes()}
        code, steps = cosim.result(record, corner.vdd)
        held = cosim.held_state(record, corner.vdd)
        search_points = session.timepoints

        # The detector alone, its trim pins from sources: the same sample's draws, or the residual is not CAL's.
        fixture = Fixture(session, corner.folder / "threshold", corner.header, corner.netlist, corner.root, corner.vdd, rail=RAIL)
        measured = draws(session)
        moved = [name for name in searched if abs(measured.get(name, float("nan")) - searched[name]) > 1e-12 * max(1.0, abs(searched[name]))]
        if moved or set(measured) != set(searched):
            raise SystemExit(f"the threshold deck's mismatch differs from the search's ({len(moved)} devices, first {moved[:1]})")
        detector = Detector(fixture)
        found = detector.threshold(held, TARGET, SPAN if held == code else REACH)
        nearer = None
        if held == code:
            neighbour = code + (1 if found.above < TARGET else -1)
            if -15 <= neighbour <= 15:
                other = detector.threshold(neighbour, found.above + (neighbour - code) * 1.8e-3, 0.6e-3)
                nearer = abs(found.above - TARGET) <= abs(other.above - TARGET)
    figures.emit("residual_mv", abs(found.above - TARGET) * 1e3)
    figures.emit("code", code)
    figures.emit("held_differs", int(held != code))
    figures.emit("nearer", int(nearer) if nearer is not None else 1)
    figures.emit("decisions", len(steps))
    figures.emit("transients", session.transients)
    figures.emit("timepoints", session.timepoints)
    figures.emit("search_timepoints", search_points)
    figures.emit("cpu_s", time.process_time() - started)
    figures.note(f"corner {corner.name}, seed {corner.seed}; CAL's final code {code}, the register holds {held}, threshold there "
                 f"{(found.above - TARGET) * 1e3:+.3f} mV from 0.935 V; the neighbour "
                 f"{'not measured' if nearer is None else ('farther' if nearer else 'nearer')}")
    figures.note("decisions (state held, FLAG): " + ", ".join(f"{state}:{flag}" for state, flag in steps))


if __name__ == "__main__":
    main()
