# ngspice log checks

import re

TROUBLE = ("Error", "ERROR", "Timestep too small", "singular matrix", "aborted", "op failed")
STEP_START = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping")
STEP_DONE = re.compile(r"^Note: (Dynamic gmin|True gmin|Source) stepping completed")


def trouble_lines(output, excused=None):
    """Lines of an ngspice log that void its run.

    A singular matrix reported inside an operating point's gmin or source stepping is excused when that
    stepping then completes, because ngspice reports it for a device's inner node at one stepping level
    and goes on to a converged solution. Anywhere else it voids the run. EXCUSED is a compiled pattern
    of lines that the caller allows, such as measures that its search expects to fail.
    """
    if not isinstance(output, str):
        raise TypeError(f"an ngspice log must be text, not {type(output).__name__}")
    bad = []
    stepping = None
    for line in output.splitlines():
        if STEP_START.match(line):
            stepping = [] if stepping is None else stepping
            continue
        if STEP_DONE.match(line):
            stepping = None
            continue
        if stepping is not None and "singular matrix" in line:
            stepping.append(line)
            continue
        if any(word in line for word in TROUBLE) and not (excused and excused.match(line)):
            if stepping:
                bad.extend(stepping)
            stepping = None
            bad.append(line)
    if stepping:
        bad.extend(stepping)
    return bad
