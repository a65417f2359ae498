# =============================================================================
# signals.py : SIGINT and SIGTERM as a stop of the study
# =============================================================================
from __future__ import annotations

import contextlib
import signal
import threading

# Signals that stop a study
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)


class Interrupted(BaseException):
    """A stop signal, raised in the main thread; BaseException so no handler takes it for a fault."""

    def __init__(self, signum: int, published: bool = False):
        self.signum = signum
        self.published = published
        super().__init__(f"stopped by {signal.Signals(signum).name}")


def _main_thread() -> bool:
    return threading.current_thread() is threading.main_thread()


def ignore_stop_signals() -> None:
    for s in STOP_SIGNALS:
        signal.signal(s, signal.SIG_IGN)


@contextlib.contextmanager
def stopping_on_signals(restore_after_stop: bool = False, ignore_after: bool = False):
    """The first SIGINT or SIGTERM raises Interrupted in the main thread, and
    later ones are ignored, so that the stop is never cut short by a second.
    After a stop they stay ignored through the interpreter's exit, unless asked,
    and with ignore_after also after a block that ended without one."""
    stopped = []

    def stop(signum, frame):
        ignore_stop_signals()
        stopped.append(signum)
        raise Interrupted(signum)

    before = {s: signal.signal(s, stop) for s in STOP_SIGNALS}
    try:
        yield
    except Interrupted:
        stopped.append(0)
        raise
    finally:
        if (stopped and not restore_after_stop) or (not stopped and ignore_after):
            ignore_stop_signals()
        else:
            for s, handler in before.items():
                signal.signal(s, handler)


@contextlib.contextmanager
def deferred_signals(raise_after: bool = True, published: bool = False):
    """SIGINT and SIGTERM that come while the block runs are held. The first is
    raised as Interrupted once the block has ended without a fault, and from
    then on both are ignored."""
    if not _main_thread():
        yield
        return
    came: list[int] = []
    before = {s: signal.signal(s, lambda signum, frame: came.append(signum)) for s in STOP_SIGNALS}
    try:
        yield
    finally:
        if came:
            ignore_stop_signals()
        else:
            for s, handler in before.items():
                signal.signal(s, handler)
    if came and raise_after:
        raise Interrupted(came[0], published=published)
