from dataclasses import dataclass, field


@dataclass
class Outcome:
    """One check of one cell, or of one group of it, with its failures; no failure is a pass."""

    cell: str
    check: str
    group: str = ""
    failures: list = field(default_factory=list)
    note: str = ""

    @property
    def passed(self):
        return not self.failures

    def lines(self):
        name = f"{self.cell} {self.group + ' ' if self.group else ''}{self.check}"
        if self.passed:
            return [f"{name}: pass" + (f" ({self.note})" if self.note else "")]
        return [f"{name}: FAIL {failure}" for failure in self.failures]
