# Own layout checks


class Outcome:
    """What a finding of the ring and own rules checks shares: a source, a cell and the problems found there."""

    @property
    def passed(self):
        return not self.problems

    @property
    def where(self):
        return f"{self.source}: {self.cell}" if self.cell else self.source

    @property
    def reason(self):
        return "; ".join(self.problems)


def conclude(check, noun, paths, run):
    """Run a check over paths and print its last line. A crash or an empty result fails."""

    # Report a crash as a failure of the check
    try:
        findings = run(paths)
    except Exception as error:  # noqa: BLE001
        print(f"{check} check failed: the check crashed: {type(error).__name__}: {error}")
        return 1

    if not findings:
        print(f"{check} check failed: {' '.join(map(str, paths))}: nothing was checked")
        return 1
    failed = [finding for finding in findings if not finding.passed]
    for finding in failed:
        print(f"{check} check failed: {finding.where}: {finding.reason}")
    if failed:
        return 1
    print(f"{check} check passed: {len(findings)} {noun}{'' if len(findings) == 1 else 's'}")
    return 0
