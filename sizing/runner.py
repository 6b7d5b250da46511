import os
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .parse import SimulationError

MAX_PROCESSES = 4


class Runner:
    """Runs ngspice decks, at most MAX_PROCESSES at once, one thread each.

    CPU time of every finished ngspice process is added up in cpu_seconds.
    """

    def __init__(self, folder, processes=MAX_PROCESSES, ngspice="ngspice"):
        if processes < 1 or processes > MAX_PROCESSES:
            raise ValueError(f"processes must be 1 to {MAX_PROCESSES}")
        if shutil.which(ngspice) is None:
            raise FileNotFoundError(f"{ngspice} not found")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.ngspice = ngspice
        self.slots = threading.Semaphore(processes)
        self.pool = ThreadPoolExecutor(max_workers=processes * 2)
        self.lock = threading.Lock()
        self.cpu_seconds = 0.0
        self.runs = 0

    def run(self, name, deck):
        """Write deck as NAME.sp, run it, return the text of NAME.log."""
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with self.slots:
            with open(log, "w") as output:
                process = subprocess.Popen(
                    [self.ngspice, "-b", path.name],
                    cwd=self.folder, stdout=output, stderr=subprocess.STDOUT,
                    stdin=subprocess.DEVNULL, env=environment,
                )
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu_seconds += usage.ru_utime + usage.ru_stime
            self.runs += 1
        text = log.read_text(errors="replace")
        if process.returncode != 0:
            raise SimulationError(f"{path} exited with {process.returncode}")
        return text

    def submit(self, name, deck):
        return self.pool.submit(self.run, name, deck)

    def close(self):
        self.pool.shutdown(wait=True)
