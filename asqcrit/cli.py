# =============================================================================
# cli.py : command line entry with stop signals handled
# =============================================================================
from __future__ import annotations

import sys

from asqcrit.signals import Interrupted, deferred_signals, stopping_on_signals

# What a stopped command leaves, by command
AFTER_STOP = {
    "study":       "; finished points are kept in the cache, and no report or lookup file was written",
    "rows":        "; finished points are kept in the cache, and no rows file was written",
    "bench":       "; finished points are kept in the cache",
    "chain":       "; finished points are kept in the cache, and no report was written",
    "ring":        "; finished points are kept in the cache, and no report was written",
    "kit-compare": "; finished points are kept in the cache, and no report was written",
}


def main(argv: list[str] | None = None, ignore_after: bool = False) -> int:
    # The handlers go in before the commands' imports, and a signal during them
    # is held until they end, because one raised inside an extension module's
    # start leaves it half made and aborts the interpreter at exit.
    try:
        with stopping_on_signals(ignore_after=ignore_after):
            with deferred_signals():
                from asqcrit import commands
            return commands.main(argv)
    except Interrupted as stop:
        if stop.published:
            note = " once the reports and lookup files were in place"
        else:
            note = AFTER_STOP.get(getattr(stop, "command", None), "")
        print(f"asqcrit: {stop}{note}", file=sys.stderr)
        return 128 + stop.signum


def run() -> None:
    """Process entry: a signal after the command has ended no longer changes its exit."""
    sys.exit(main(ignore_after=True))
