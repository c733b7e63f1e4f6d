"""The ngspice session through libngspice, on this machine's kit. These tests fail, never skip, without libngspice."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from lahtr.ngspice import Session, SimulationError
from lahtr.wave import crossings

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def init(tmp_path, monkeypatch):
    """A start-up file in SPICE_USERINIT_DIR, as signoff gives a command bench, and a working folder without one."""
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=4\nset ngbehavior=hsa\nset ng_nomodcheck\nset lahtr_probe=7\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    (tmp_path / "work").mkdir()
    monkeypatch.chdir(tmp_path / "work")
    return tmp_path


def test_inverter_before_and_after_alter(init, capfd):
    with Session(init / "inverter.log") as s:
        assert s.command("echo $lahtr_probe $num_threads $ngbehavior") == ["7 1 hsa"]  # start-up file read, one thread last
        start = time.process_time()
        s.load(CASES / "inverter.spice")
        loaded = time.process_time() - start
        results = {}
        for vdd in (1.8, 1.2):
            s.command(f"alter vdd dc={vdd}")
            start = time.process_time()
            s.tran("2p", "16n")
            ran = time.process_time() - start
            t, vin, out = s.vector("time"), s.vector("v(in)"), s.vector("v(out)")
            assert t[-1] == pytest.approx(16e-9)
            high = out[(t > 0.5e-9) & (t < 0.9e-9)]       # input low: output at the supply
            low = out[(t > 2.0e-9) & (t < 2.9e-9)]        # input high: output at ground
            delay = crossings(t, out, vdd / 2, "fall")[0] - crossings(t, vin, 0.9, "rise")[0]
            results[vdd] = high.mean(), low.mean(), delay
            s.destroy()
        with pytest.raises(SimulationError):
            s.vector("v(nosuch)")
        assert s.transients == 2 and s.cpu_seconds >= loaded + ran
    assert results[1.8][0] == pytest.approx(1.8, abs=2e-3) and results[1.2][0] == pytest.approx(1.2, abs=2e-3)
    assert abs(results[1.8][1]) < 2e-3 and abs(results[1.2][1]) < 2e-3
    assert 1e-12 < results[1.8][2] < 0.2e-9 and 1e-12 < results[1.2][2] < 0.2e-9
    assert capfd.readouterr().out == ""  # all of ngspice's output went to the log
    assert "circuit: * one kit inverter" in (init / "inverter.log").read_text().lower()
    print(f"\nkit load (tt, inverter) {loaded:.2f} s CPU; one 16 ns transient at 2 ps {ran:.3f} s CPU")


def test_alter_on_dc_and_pwl_sources_without_reset(init):
    with Session(init / "pwl.log") as s:
        s.load(CASES / "pwl_sources.spice")

        def run():
            s.tran("10p", "10n")
            t = s.vector("time")
            levels = [float(np.interp(x, t, s.vector("v(a)"))) for x in (1.5e-9, 3e-9, 4.5e-9, 9e-9)], float(s.vector("v(c)")[-1])
            s.destroy()
            return levels

        assert run() == (pytest.approx([0.5, 1, 1, 1]), pytest.approx(0.5))
        s.command("alter vd dc=0.7")
        s.command("alter @vp[pwl] = [ 0 0 3n 0 4n 1.2 5n 0.2 10n 0.2 ]")  # more points than before
        assert run() == (pytest.approx([0, 0, 0.7, 0.2]), pytest.approx(0.7))
        s.command("alter vp pwl = [ 0 0 1n 0 2n 0.3 10n 0.3 ]")
        assert run() == (pytest.approx([0.15, 0.3, 0.3, 0.3]), pytest.approx(0.7))


MISMATCH = """
import sys
from lahtr.ngspice import Session
with Session('mismatch.log') as s:
    s.load(sys.argv[1])
    def current():
        s.tran('10p', '1n')
        value = -s.vector('i(vd)')[-1]
        s.destroy()
        return value
    first = current()
    s.command('alterparam vgate=0.7')
    s.command('reset')
    lower = current()
    s.command('alterparam vgate=0.9')
    s.command('reset')
    print(*(repr(float(value)) for value in (first, lower, current())))
"""


def test_alterparam_and_reset_keep_the_mismatch_draw(init, tmp_path):
    # One process a seed: each further `.lib` load of the kit in one process takes about twice as long as the one before.
    other = tmp_path / "mismatch6.spice"
    other.write_text((CASES / "mismatch.spice").read_text().replace(".option seed=5", ".option seed=6"))
    drawn = {}
    for seed, deck in ((5, CASES / "mismatch.spice"), (6, other)):
        done = run_python(MISMATCH, init / "work", deck=str(deck))
        assert done.returncode == 0, done.stderr
        drawn[seed] = [float(word) for word in done.stdout.split()]
    for first, lower, again in drawn.values():
        assert again == first                # the same draw, to the last bit
        assert lower < 0.5 * first           # the parameter took effect
    assert abs(drawn[6][0] / drawn[5][0] - 1) > 0.01  # another seed, another draw


def test_a_deck_with_an_error_raises(init):
    with Session(init / "error.log") as s:
        with pytest.raises(SimulationError, match="not a valid"):
            s.load(CASES / "syntax_error.spice")
        with pytest.raises(SimulationError):
            s.tran("1p", "1n")  # no circuit
        with pytest.raises(SimulationError):
            s.load(CASES / "none.spice")
        with pytest.raises(SimulationError):
            s.command("nosuchcommand")
        s.load(CASES / "pwl_sources.spice")  # the session goes on
        s.tran("0.1n", "2n")
        assert len(s.vector("time")) > 2


def test_one_session_at_a_time(init):
    with Session(init / "one.log"):
        with pytest.raises(SimulationError):
            with Session(init / "two.log"):
                pass
    given = init / "given.spiceinit"
    given.write_text("* a start-up file named by the caller\nset lahtr_probe=9\nset num_threads=2\n")
    with Session(init / "three.log", spiceinit=given) as s:  # the next one, once the first is closed
        assert s.command("echo $lahtr_probe $num_threads") == ["9 1"]


def test_environment_variables_reach_the_deck(init, monkeypatch):
    (init / "part").mkdir()
    (init / "part" / "part.spice").write_text("R9 a 0 2k\n")
    with Session(init / "env.log") as s:
        monkeypatch.setenv("LAHTR_TEST_PART", str(init / "part"))  # set after the library started
        s.load(CASES / "env_include.spice")
        s.tran("0.1n", "1n")
        assert s.vector("i(v1)")[-1] == pytest.approx(-0.5e-3)


def test_the_start_up_file_the_program_would_read(init, monkeypatch):
    (init / "work" / ".spiceinit").write_text("set lahtr_probe=3\n")  # the working folder's comes first
    with Session(init / "cwd.log") as s:
        assert s.command("echo $lahtr_probe") == ["3"]
    (init / "work" / ".spiceinit").unlink()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init / "work"))  # a folder without one fails
    with pytest.raises(SimulationError):
        with Session(init / "none.log"):
            pass


def run_python(code, cwd, deck=None, **environment):
    """Run code in a Python process of its own (a fresh libngspice), with the deck as its argument."""
    return subprocess.run([sys.executable, "-c", code, *([deck] if deck else [])], cwd=cwd, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT), **environment})


def test_a_controlled_exit_raises_and_ends_the_library(tmp_path):
    (tmp_path / "exit.spice").write_text("* a model card without a type: libngspice exits\nR1 a 0 1k\n.model\n.end\n")
    code = """
from lahtr.ngspice import Session, SimulationError
try:
    with Session('exit.log') as s:
        s.load('exit.spice')
except SimulationError as error:
    print('raised', 'controlled exit' in str(error))
try:
    Session('again.log').__enter__()
except SimulationError:
    print('refused')
"""
    done = run_python(code, tmp_path)
    assert done.stdout.split() == ["raised", "True", "refused"], done.stderr


def test_a_missing_library_fails(tmp_path):
    code = "from lahtr.ngspice import Session\nwith Session('x.log') as s:\n    pass\n"
    done = run_python(code, tmp_path, LAHTR_LIBNGSPICE=str(tmp_path / "libngspice.so"))
    assert done.returncode != 0 and "SimulationError" in done.stderr and "can't load libngspice" in done.stderr


def test_a_command_too_long_for_ngspice_fails_before_it_is_sent(tmp_path):
    from lahtr.ngspice import LONGEST_COMMAND, Session, SimulationError
    with Session(tmp_path / "long.log") as session:
        with pytest.raises(SimulationError):
            session.command("echo " + "x" * LONGEST_COMMAND)
        session.command("echo " + "x" * (LONGEST_COMMAND - 10))
