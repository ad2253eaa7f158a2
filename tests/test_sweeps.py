# ----------------------------------------------------------------------------
# test_sweeps.py  Fallbacks to a full solve in the tc sweeps' logs
# ----------------------------------------------------------------------------

import pytest

from yucca.characterise import sweeps
from yucca.characterise.__main__ import main
from yucca.characterise.tc import SweepError

SOLVE = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
HARD_SOLVE = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
              "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
              "Note: Starting source stepping", "Note: Source stepping completed"]
SOURCE_SOLVE = ["Note: Starting source stepping", "Note: Source stepping completed"]


def sweep(start, first, inside, again=None):
    """The log lines of one sweep: its first point, solved with `first`
    (and once more with `again`), then the sweep with `inside`."""
    lines = [f"tc: first point at {start:g} C"] + first
    if again is not None:
        lines += [f"tc: first point at {start:g} C solved again at gmin 1e-15"] + again
    return lines + [f"tc: sweep from {start:g} C"] + inside + [f"tc: sweep from {start:g} C done"]


def log(*parts, done=True):
    lines = ["Note: Compatibility modes selected: hs a"]
    for part in parts:
        lines += part
    if done:
        lines += ["tc: sweeps done", "tc_ppm = 3.3e+01"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Counts
# ============================================================================

def test_first_points_solved_in_full_are_no_fallback():
    text = log(sweep(-40, SOLVE, SOLVE), sweep(125, SOLVE, SOLVE))
    assert sweeps.figures(text, seeded=False) == {"fallbacks_up": 0, "fallbacks_down": 0}


@pytest.mark.parametrize("up, down", [(1, 3), (3, 1)])
def test_fallbacks_of_each_sweep_in_either_order(up, down):
    text = log(sweep(-40, SOLVE, SOLVE * (1 + up)), sweep(125, SOLVE, SOLVE * (1 + down)))
    assert sweeps.figures(text, seeded=False) == {"fallbacks_up": up, "fallbacks_down": down}


def test_sweep_down_logged_first_is_still_the_sweep_down():
    text = log(sweep(125, SOLVE, SOLVE * 3), sweep(-40, SOLVE, SOLVE))
    assert sweeps.figures(text, seeded=False) == {"fallbacks_up": 0, "fallbacks_down": 2}


def test_seeded_sweeps_count_every_solve():
    # seeded, the first points converge from the node set without a note
    text = log(sweep(-40, [], SOLVE), sweep(125, [], []))
    assert sweeps.figures(text, seeded=True) == {"fallbacks_up": 1, "fallbacks_down": 0}
    assert sweeps.figures(log(sweep(-40, [], []), sweep(125, [], [])), seeded=True) == \
        {"fallbacks_up": 0, "fallbacks_down": 0}


def test_first_point_that_converged_directly_expects_no_solve():
    # unseeded, but the operating point needed no stepping: the one solve
    # inside the sweep is a fallback
    text = log(sweep(-40, [], SOLVE), sweep(125, SOLVE, SOLVE))
    assert sweeps.figures(text, seeded=False)["fallbacks_up"] == 1


def test_the_last_attempt_at_the_first_point_counts():
    # the first attempt stepped, the second converged directly from gmin 1e-15
    text = log(sweep(-40, SOLVE, SOLVE, again=[]), sweep(125, SOLVE, SOLVE))
    assert sweeps.figures(text, seeded=False)["fallbacks_up"] == 1


def test_one_solve_through_every_stepping_counts_once():
    # dynamic, true gmin and source stepping of one point are one solve,
    # and source stepping alone opens a solve of its own
    text = log(sweep(-40, SOLVE, SOLVE + HARD_SOLVE + SOURCE_SOLVE), sweep(125, SOLVE, SOLVE))
    assert sweeps.figures(text, seeded=False)["fallbacks_up"] == 2


def test_spice3_gmin_stepping_counts():
    text = log(sweep(-40, SOLVE, SOLVE + ["Note: Starting gmin stepping", "Note: gmin stepping completed"]),
               sweep(125, SOLVE, SOLVE))
    assert sweeps.figures(text, seeded=False)["fallbacks_up"] == 1


def test_second_solutions_after_a_sweep_are_no_fallback():
    text = log(sweep(-40, SOLVE, SOLVE), ["tc: point at 70 C solved again at gmin 1e-15"] + SOLVE,
               sweep(125, SOLVE, SOLVE))
    assert sweeps.figures(text, seeded=False) == {"fallbacks_up": 0, "fallbacks_down": 0}


# ============================================================================
# Logs that cannot be read
# ============================================================================

@pytest.mark.parametrize("text, message", [
    (log(sweep(-40, SOLVE, SOLVE), sweep(125, SOLVE, SOLVE), done=False), "does not reach the end"),
    (log(sweep(-40, SOLVE, SOLVE)), "1 sweeps"),
    (log(sweep(-40, SOLVE, SOLVE), sweep(-40, SOLVE, SOLVE)), "not one up and one down"),
    (log(["tc: sweep from -40 C"] + SOLVE + ["tc: sweep from -40 C done"], sweep(125, SOLVE, SOLVE)),
     "without its checked first point"),
    (log(sweep(-40, SOLVE, SOLVE)[:-1], sweep(125, SOLVE, SOLVE)), "inside the sweep from -40"),
    (log(sweep(-40, SOLVE, SOLVE)[:-1] + ["tc: sweep from 125 C done"], sweep(125, SOLVE, SOLVE)),
     "was not started"),
    (log(sweep(-40, SOLVE, SOLVE), sweep(125, SOLVE, SOLVE)) + "tc: sweep from 125 C\n", "after the sweeps"),
    (log(["tc: first point at minus C", "tc: sweep from minus C"]), "not a temperature"),
    ("", "does not reach the end"),
])
def test_garbled_logs_fail(text, message):
    with pytest.raises(SweepError, match=message):
        sweeps.figures(text, seeded=False)


def test_skipped_sweeps_say_so():
    # the first point lay outside and the deck ran no sweep
    text = "\n".join(["tc: first point at -40 C"] + SOLVE +
                      ["tc: the first point at -40 C lies outside the conducting state", "tc: sweeps skipped",
                       "tc_ppm = 1.0e+03"]) + "\n"
    assert sweeps.figures(text, seeded=False) == {"sweeps_skipped": 1}
    with pytest.raises(SweepError, match="skipped inside"):
        sweeps.figures("tc: first point at -40 C\ntc: sweep from -40 C\ntc: sweeps skipped\n", seeded=False)


def test_command_prints_both_counts(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(sweep(-40, SOLVE, SOLVE * 2), sweep(125, SOLVE, SOLVE)))
    assert main(["sweeps", str(path)]) == 0
    assert capsys.readouterr().out == "fallbacks_up = 1\nfallbacks_down = 0\n"


@pytest.mark.parametrize("content", [None, "tc: first point at -40 C\n", b"\xff\xfe\x00"])
def test_command_on_a_missing_or_garbled_log_fails(content, tmp_path, capsys):
    path = tmp_path / "run.log"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    assert main(["sweeps", str(path)]) == 2
    assert capsys.readouterr().err
