# Interruption by signal
import ctypes
import os
import signal
import sys
import threading
import time
from contextlib import contextmanager

SIGNALS = (signal.SIGINT, signal.SIGTERM)
PR_SET_PDEATHSIG = 1
# Seconds between two looks of a worker at its parent
PARENT_POLL = 0.2


class Interrupted(BaseException):
    """SIGINT or SIGTERM during a study. A BaseException, so that no handler of Exception stops it."""

    def __init__(self, number):
        self.number = int(number)
        self.name = signal.Signals(number).name
        self.detail = "no ngspice run was in progress"
        super().__init__(f"interrupted by {self.name}")

    @property
    def status(self):
        return 128 + self.number

    def line(self, study):
        return f"pileguard {study}: interrupted by {self.name}; {self.detail}"


@contextmanager
def raising_on_signal():
    """Raise Interrupted in the main thread on the first SIGINT or SIGTERM, and restore the previous handlers on exit."""
    arrived = []

    def handle(number, frame):
        # Ignore a second signal, so that it cannot cut short the stopping of the workers.
        if not arrived:
            arrived.append(number)
            raise Interrupted(number)

    # Install the handlers
    previous = {number: signal.signal(number, handle) for number in SIGNALS}
    try:
        yield
    finally:
        # Restore the previous handlers
        for number, handler in previous.items():
            signal.signal(number, handler)


def parent_death_signal():
    """A preexec_fn that has the child killed with SIGKILL when the thread that started it ends."""
    if not sys.platform.startswith("linux"):
        raise OSError(f"ngspice runs need prctl(PR_SET_PDEATHSIG), which {sys.platform} does not have")

    # Find prctl in the C library
    try:
        prctl = ctypes.CDLL(None, use_errno=True).prctl
    except (OSError, AttributeError) as error:
        raise OSError(f"prctl is not available from the C library: {error}") from None
    prctl.argtypes = [ctypes.c_int, ctypes.c_ulong, ctypes.c_ulong, ctypes.c_ulong, ctypes.c_ulong]
    prctl.restype = ctypes.c_int
    parent = os.getpid()

    # Keep this to two system calls, since it runs in the child between fork and exec.
    def arm():
        if prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
            raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")

        # Exit if the parent died before the signal was set, since no signal would then come.
        if os.getppid() != parent:
            os._exit(1)

    return arm


def exit_with_parent(parent):
    """Start a daemon thread that ends this worker once the process parent has died, whatever killed it. The worker's
    ngspice run then dies of its own parent-death signal."""

    # Poll the parent's id in place of setting a parent-death signal, because loky starts a replacement worker from
    # its manager thread, and the signal would fire when that thread ends and not when the study does.
    def watch():
        while os.getppid() == parent:
            time.sleep(PARENT_POLL)
        os._exit(1)

    threading.Thread(target=watch, name="parent watch", daemon=True).start()
