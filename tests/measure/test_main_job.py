from main_job import pending_rows, verdict

PENDING = """# comment
chetrack:spec:model_phase_step   the model is not built
chetrack:spec:spur               missed at fast
model              not built
"""

MET = """row lock, met on the schematic: 2 cycles (at most 15) at tt
row lock_tt, met on the schematic: 2 cycles (at most 15) at tt
row lock_hold, met on the schematic: 33 cycles (at least 20) at tt
row model_phase_step, not measured: 1 of 1 runs gave no value
Not a sign-off.
"""


def test_pending_keys():
    assert pending_rows(PENDING) == {"model_phase_step", "spur"}


def test_lock_met_with_a_pending_row():
    ok, lines = verdict(MET, PENDING)
    assert ok
    assert lines == ["model_phase_step: pending (not measured)"]


def test_lock_missed_fails():
    missed = MET.replace("row lock_tt, met on the schematic: 2", "row lock_tt, not met on the schematic: 18")
    ok, lines = verdict(missed, PENDING)
    assert not ok and any(line.startswith("lock_tt:") for line in lines)


def test_unlisted_row_fails():
    extra = MET + "row out_swing, not met on the schematic: 250 mV (at least 300) at tt\n"
    ok, lines = verdict(extra, PENDING)
    assert not ok and "not in signoff/pending" in lines[-1]


def test_missing_lock_row_or_empty_run_fails():
    ok, _ = verdict(MET.replace("row lock_hold", "# lock_hold"), PENDING)
    assert not ok
    ok, lines = verdict("", PENDING)
    assert not ok and "no row" in lines[0]


def test_other_corner_needs_no_lock_tt():
    slow = MET.replace("at tt", "at slow").replace("row lock_tt, met on the schematic: 2 cycles (at most 15) at slow\n", "")
    ok, _ = verdict(slow, PENDING, "slow")
    assert ok
    ok, lines = verdict(slow, PENDING, "tt")
    assert not ok and lines[0].startswith("lock_tt")
