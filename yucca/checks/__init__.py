# ----------------------------------------------------------------------------
# __init__.py  Layout checks read with klayout.db
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

# one grid step
LIMIT_NM = 5


def plural(count, word, words=None):
    return f"{count} {word if count == 1 else words or word + 's'}"


class CheckError(Exception):
    """A check that could not reach a verdict."""


@dataclass
class Result:
    check: str
    cell: str
    summary: str = ""
    faults: list = field(default_factory=list)
    details: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def report(self):
        verdict = "PASS" if self.passed else "FAIL"
        lines = [f"{verdict:5s} {self.check:8s} {self.cell:26s} {self.summary}".rstrip()]
        lines += [f"      {detail}" for detail in self.details]
        lines += [f"      fault {fault}" for fault in self.faults]
        return "\n".join(lines)
