import pytest

from sizing import attempts, lna, schematic, spice, startup

DESIGN = schematic.Design()
GOOD = {"op": {}, "rail_faults": []}


@pytest.fixture
def runs(monkeypatch):
    """evaluate() with ngspice replaced: the guess runs fail, the benches give the results named by crossing."""
    given = {}
    calls = []

    def run_all(jobs, errors=False):
        if all(job[1].count("print all") for job in jobs):
            return [spice.SpiceError("guess: no op")] * len(jobs)
        return [given[job[0].name.split("_")[0]] for job in jobs]

    def read(folder, text, noiseless=False, with_noise=True):
        return dict(text)

    def resolve_all(cases, folder):
        calls.append([bench.crossing.name for bench, _ in cases])
        return [dict(GOOD, resolved=bench.crossing.name == "fixed", why=[] if bench.crossing.name == "fixed" else ["still off"],
                     run=folder) for bench, _ in cases]

    monkeypatch.setattr(spice, "run_all", run_all)
    monkeypatch.setattr(lna, "read", read)
    monkeypatch.setattr(lna, "rail_faults", lambda op, vdd: op.get("faults", []))
    monkeypatch.setattr(startup, "resolve_all", resolve_all)
    attempts.RESOLVED.clear()
    return given, calls


def crossing(name):
    return attempts.NOMINAL.__class__(name, "tt", 27, 0.65, "typ", "typ", "tt")


def test_an_op_off_the_rails_is_solved_again_and_the_resolved_run_stands_in(runs, tmp_path):
    given, calls = runs
    given.update(ok={"op": {}}, fixed={"op": {"faults": ["g1 at 0.64 V"]}}, stuck=spice.SpiceError("x: no operating point"))
    crossings = (crossing("ok"), crossing("fixed"), crossing("stuck"))
    results = attempts.evaluate([DESIGN], crossings, tmp_path, bias="circuit", noise=False)
    assert calls == [["fixed", "stuck"]]
    assert results[DESIGN, crossings[0]]["rail_faults"] == []
    assert results[DESIGN, crossings[1]]["resolved"] is True
    assert attempts.failed(results[DESIGN, crossings[2]]) and "unresolved" in results[DESIGN, crossings[2]]["error"]
    assert len(attempts.RESOLVED) == 2


def test_the_ideal_bias_and_the_scan_are_not_solved_again(runs, tmp_path):
    given, calls = runs
    given.update(stuck=spice.SpiceError("x: no operating point"))
    solved = {DESIGN: {crossing("stuck"): (("g1", 0.45), ("b1", 0.3), ("g2", 0.2), ("b2", 0.35))}}
    results = attempts.evaluate([DESIGN], (crossing("stuck"),), tmp_path, bias="ideal", noise=False, solved=solved)
    assert calls == [] and attempts.failed(results[DESIGN, crossing("stuck")])
    attempts.evaluate([DESIGN], (crossing("stuck"),), tmp_path, bias="circuit", noise=False, resolve=False)
    assert calls == []


def test_the_gate_loop_inductance_shares_one_solved_op(monkeypatch, tmp_path):
    runs = []

    def run_all(jobs, errors=False):
        runs.extend(job[0].name for job in jobs)
        for job in jobs:
            job[0].mkdir(parents=True, exist_ok=True)
            (job[0] / lna.NODES).write_text("xdut.g1 = 4.8e-01\n")
        return ["" for _ in jobs]

    monkeypatch.setattr(spice, "run_all", run_all)
    attempts.GUESSES.clear()
    hot = attempts.NOMINAL.__class__("b", "tt", 85, 0.65, "typ", "typ", "tt")
    benches = [lna.Bench(DESIGN, place, bias="circuit", gate_loop=henry) for place in (crossing("a"), hot) for henry in attempts.INDUCTANCES]
    guessed = attempts.with_guesses(benches, [tmp_path / bench.crossing.name / bench.key for bench in benches])
    assert len(runs) == 2 and all(bench.nodes == (("xdut.g1", 0.48),) for bench in guessed)
    other = lna.Bench(DESIGN.replace(rc1=20.0), crossing("a"), bias="circuit")
    attempts.with_guesses([other], [tmp_path / "other"])
    assert len(runs) == 3
