import concurrent.futures
import contextlib
import ctypes
import functools
import multiprocessing.connection
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)

# prctl's option that has the kernel signal a process when its parent ends (linux)
PDEATHSIG = 1

# polls of 10 ms that a child gets to end on SIGTERM before SIGKILL
CHILD_POLLS = 100

# polls of 10 ms that a pool worker gets to end its children before SIGKILL
WORKER_POLLS = 1000

# the process whose handlers turn a signal into Stopped; a forked worker inherits its handlers, not its role
owner = None
stopping = None
deferring = False
pending = None
children = set()
started = []


class Stopped(BaseException):
    """SIGINT, SIGTERM or SIGHUP in a run; the command's main turns it into one line and exit code 128 + the signal."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number

    @property
    def name(self):
        return signal.Signals(self.number).name

    @property
    def code(self):
        return 128 + self.number


def record(folder, partial):
    """Note a run's output and partial folders for the line that a stop prints."""
    if owner == os.getpid():
        started.append((Path(folder), Path(partial)))


def line(name, stopped):
    if not started:
        return f"{name}: stopped by {stopped.name} before it wrote any file"
    folder, partial = started[0]
    if not partial.exists():
        return f"{name}: stopped by {stopped.name} after this run's results were moved into {folder}"
    kept = "keeps the last good results" if folder.exists() else "was not written"
    return f"{name}: stopped by {stopped.name}; {folder} {kept} and this run's files stay in {partial}"


def gone(child):
    """Whether a child has ended, reaping it; raw calls only, since a signal handler may have broken into the child's own wait."""
    if child.returncode is not None:
        return True
    try:
        pid, status = os.waitpid(child.pid, os.WNOHANG)
    except ChildProcessError:
        child.returncode = -signal.SIGKILL
        return True
    if pid == 0:
        return False
    child.returncode = os.waitstatus_to_exitcode(status)
    return True


def kill(child, number):
    with contextlib.suppress(ProcessLookupError):
        os.killpg(child.pid, number)


def end(child):
    """End a child and whatever it started in its process group, and reap it."""
    if getattr(child, "ended", False):
        return
    if not gone(child):
        kill(child, signal.SIGTERM)
        for _ in range(CHILD_POLLS):
            if gone(child):
                break
            time.sleep(0.01)

    # a member of the group that outlived its leader, such as a post under bash, goes too
    kill(child, signal.SIGKILL)
    if child.returncode is None:
        with contextlib.suppress(ChildProcessError):
            child.returncode = os.waitstatus_to_exitcode(os.waitpid(child.pid, 0)[1])
    child.ended = True
    for stream in (child.stdout, child.stderr):
        if stream is not None:
            with contextlib.suppress(OSError):
                stream.close()


def leave(number):
    for child in list(children):
        end(child)
    os._exit(128 + number)


def handler(number, frame):
    global pending, stopping
    if deferring:
        pending = number
        return

    # a forked pool worker ends on SIGTERM or SIGHUP, its children first, and leaves SIGINT to the main process
    if os.getpid() != owner:
        if number != signal.SIGINT:
            leave(number)
        return
    if stopping is not None:
        return
    stopping = number
    for child in list(children):
        end(child)
    children.clear()
    raise Stopped(number)


def deliver():
    global pending
    if pending is not None:
        number, pending = pending, None
        handler(number, None)


@contextlib.contextmanager
def deferred():
    """Hold a stop back to the end of the block, for steps that must not be cut in two."""
    global deferring
    outer = deferring
    deferring = True
    try:
        yield
    finally:
        deferring = outer
        if not outer:
            deliver()


def launch(arguments, **options):
    """Popen in the child's own process group, tracked from the moment it exists, so that a stop can always end it."""
    with deferred():
        child = subprocess.Popen(arguments, process_group=0, **options)
        children.add(child)
    return child


def call(arguments, timeout, **options):
    """subprocess.run with the output captured as text and no input, for a child that a stop ends."""
    child = launch(arguments, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, **options)
    try:
        output, errors = child.communicate(timeout=timeout)
    except BaseException:
        end(child)
        raise
    finally:
        children.discard(child)
    return subprocess.CompletedProcess(arguments, child.returncode, output, errors)


def forked():
    global deferring, pending, stopping
    children.clear()
    deferring, pending, stopping = False, None, None


os.register_at_fork(after_in_child=forked)


@contextlib.contextmanager
def handled():
    """SIGINT, SIGTERM and SIGHUP raise Stopped in this process for the block's life; an inner block leaves the outer one's handlers.

    A signal that the process was started to ignore, as SIGHUP under nohup, stays ignored.
    """
    global owner, stopping
    if owner == os.getpid() or threading.current_thread() is not threading.main_thread():
        yield
        return
    previous = {number: signal.getsignal(number) for number in SIGNALS if signal.getsignal(number) != signal.SIG_IGN}
    owner, stopping = os.getpid(), None
    started.clear()
    try:
        for number in previous:
            signal.signal(number, handler)
        yield
    finally:
        # a signal from here on finds the run over and is dropped
        stopping = stopping or 0
        for number, previous_handler in previous.items():
            signal.signal(number, signal.SIG_DFL if previous_handler is None else previous_handler)
        owner = None


def command(name):
    """A command's main, which a stop ends with one line on stderr and exit code 128 + the signal; nested in another command, the outer one reports."""
    def wrap(main):
        @functools.wraps(main)
        def run(argv=None):
            if owner == os.getpid():
                return main(argv)
            try:
                with handled():
                    return main(argv)
            except Stopped as stopped:
                # a hung-up terminal takes no line
                with contextlib.suppress(OSError):
                    print(line(name, stopped), file=sys.stderr)
                return stopped.code
        return run
    return wrap


def worker():
    if threading.current_thread() is not threading.main_thread():
        return
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    for number in (signal.SIGTERM, signal.SIGHUP):
        if signal.getsignal(number) != signal.SIG_IGN:
            signal.signal(number, handler)

    # a worker of a main process that was killed outright ends too, with its children, and does not run on alone
    with contextlib.suppress(OSError, AttributeError):
        ctypes.CDLL(None, use_errno=True).prctl(PDEATHSIG, signal.SIGTERM)
    if owner is not None and os.getppid() != owner:
        leave(signal.SIGTERM)


def halt(executor):
    """Cancel the queued jobs and end the workers, each of which ends its own children."""
    processes = list((getattr(executor, "_processes", None) or {}).values())
    executor.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        process.terminate()

    # a worker killed outright would leave its ngspice running, so SIGKILL comes only after the grace
    waiting = {process.sentinel: process for process in processes}
    for _ in range(WORKER_POLLS):
        if not waiting:
            break
        for sentinel in multiprocessing.connection.wait(list(waiting), 0.01):
            del waiting[sentinel]
    for process in waiting.values():
        process.kill()
    for process in processes:
        process.join()


@contextlib.contextmanager
def pool(workers):
    """A process pool whose workers a stop ends with their children, the queued jobs cancelled; other errors cancel the queued jobs too."""
    with handled():
        executor = concurrent.futures.ProcessPoolExecutor(max_workers=workers, initializer=worker)
        try:
            try:
                yield executor
            except Stopped:
                raise
            except BaseException:
                executor.shutdown(wait=True, cancel_futures=True)
                raise
            executor.shutdown(wait=True)
        except Stopped:
            halt(executor)
            raise
