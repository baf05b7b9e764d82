# ngspice sessions and the waveform cache

import hashlib
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import numpy

ERROR_LINE = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix)", re.I)
PDK = "ihp-sg13g2"
TMAX_NUDGE = 0.97
STEP_RETRIES = 6
STEP_FAILURES = ("timestep too small", "time goes back")


class SpiceError(Exception):
    pass


def nudged_step(message, step, attempt, retries=STEP_RETRIES):
    """The tmax of the next run after ngspice stopped on its own step control, or None when it
    stopped for another reason or no run is left."""
    # ngspice 45 stops with 'timestep too small' when tmax divides the time of an input breakpoint
    # exactly (ebufn_2 disable: 2e-14 s against a ramp ending at 126 ps), and has once written a
    # stretch of rejected time points after the last accepted one (a21oi B1 falling at 952 ps and
    # 39 fF, tmax 13.945 ps); a slightly smaller tmax moves the steps off the breakpoint
    if attempt < retries and any(sign in message.lower() for sign in STEP_FAILURES):
        return step * TMAX_NUDGE
    return None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def ngspice_dir():
    path = pdk_root() / PDK / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise SpiceError(f"{path}/.spiceinit is missing; is {PDK} installed under {pdk_root()}?")
    return path


@lru_cache(maxsize=None)
def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if not match:
        raise SpiceError(f"cannot read the ngspice version from: {result.stdout[:200]}")
    return match.group(0)


def _reached_files(start, search):
    # follow .lib and .include lines from the corner file to every model file it loads
    seen, queue = [], [start]
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.append(path)
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() in (".lib", ".include", ".inc"):
                name = words[1].strip("'\"")
                for folder in (path.parent, *search):
                    candidate = folder / name
                    if candidate.is_file():
                        queue.append(candidate.resolve())
                        break
    return seen


@lru_cache(maxsize=None)
def environment_hash(corner_file="cornerMOSlv.lib"):
    folder = ngspice_dir()
    digest = hashlib.sha256()
    spiceinit = (folder / ".spiceinit").read_bytes()
    digest.update(spiceinit)
    models = folder / "models"
    for path in _reached_files((models / corner_file).resolve(), [models]):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    for match in re.finditer(rb"osdi\s+'?([^'\s]+)'?", spiceinit):
        name = match.group(1).decode().replace("$PDK_ROOT", str(pdk_root())).replace("$PDK", PDK)
        digest.update(Path(name).read_bytes())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def key(self, deck, commands):
        digest = hashlib.sha256()
        digest.update(environment_hash().encode())
        digest.update(deck.encode())
        digest.update(commands.encode())
        return digest.hexdigest()[:32]

    def load(self, key):
        path = self.folder / f"{key}.npz"
        if not path.is_file():
            return None
        with numpy.load(path) as data:
            return {name: data[name].astype(float) for name in data.files}

    def store(self, key, waves):
        # return what a later load returns, so that a rebuild measures the same numbers and runs the same points
        path = self.folder / f"{key}.npz"
        partial = path.with_suffix(f".{os.getpid()}.tmp.npz")
        arrays = {name: (values if name == "time" else values.astype(numpy.float32))
                  for name, values in waves.items()}
        numpy.savez_compressed(partial, **arrays)
        os.replace(partial, path)
        return {name: values.astype(float) for name, values in arrays.items()}


class Session:
    """One interactive ngspice process holding one cell deck."""

    def __init__(self, deck_text, folder, label, cache):
        self.deck_text = deck_text
        self.folder = Path(folder)
        self.label = label
        self.cache = cache
        self.process = None
        self.counter = 0
        self.transients = 0
        self.cpu_seconds = 0.0

    def _start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(ngspice_dir() / ".spiceinit", self.folder / ".spiceinit")
        (self.folder / "cell.sp").write_text(self.deck_text)
        environment = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
        self.log = open(self.folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "cell.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, env=environment,
                                        bufsize=1)
        self._send("set num_threads=1\nset wr_singlescale\nset wr_vecnames", "loading the deck")

    def _send(self, commands, what):
        self.counter += 1
        marker = f"worstarc-done-{self.counter}"
        try:
            self.process.stdin.write(commands + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"{self.label}: ngspice exited while {what}; see {self.folder}/ngspice.log")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.process.wait()
                raise SpiceError(f"{self.label}: ngspice exited (code {self.process.returncode}) "
                                 f"while {what}; see {self.folder}/ngspice.log")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.flush()
        errors = [l.strip() for l in lines if ERROR_LINE.search(l) and not l.lstrip().startswith("ngspice")]
        if errors:
            raise SpiceError(f"{self.label}: ngspice error while {what}: {errors[0]}")
        return lines

    def run(self, commands, columns, what):
        """Run one point; commands end in a tran, columns are the vectors to keep."""
        key = self.cache.key(self.deck_text, commands + "|" + " ".join(columns.values()))
        cached = self.cache.load(key)
        if cached is not None:
            return self._forward(cached, what)
        if self.process is None:
            self._start()
        output = self.folder / "point.txt"
        if output.exists():
            output.unlink()
        before = self._cpu()
        # ngspice keeps every transient's plot, and a session slows as they pile up (a221oi at slow:
        # 306 ms a transient over 7,329 of them), so each plot is freed once it is written
        self._send(commands + f"\nwrdata point.txt {' '.join(columns.values())}\ndestroy all", what)
        self.transients += 1
        self.cpu_seconds += self._cpu() - before
        waves = self._read(output, columns, what)
        return self.cache.store(key, waves)

    def _read(self, path, columns, what):
        if not path.is_file():
            raise SpiceError(f"{self.label}: ngspice wrote no waveform while {what}")
        try:
            data = numpy.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise SpiceError(f"{self.label}: cannot read the waveform of {what}: {error}") from None
        if data.shape[1] != len(columns) + 1 or data.shape[0] < 10:
            raise SpiceError(f"{self.label}: waveform of {what} has shape {data.shape}")
        waves = {"time": data[:, 0]}
        for index, name in enumerate(columns):
            waves[name] = data[:, index + 1]
        return self._forward(waves, what)

    def _forward(self, waves, what):
        # a cached waveform is checked too, since the cache may hold one written before this check;
        # a time written twice is left to the measurement
        back = numpy.nonzero(numpy.diff(waves["time"]) < 0)[0]
        if back.size:
            index = int(back[0])
            raise SpiceError(f"{self.label}: waveform of {what}: time goes back from {waves['time'][index]:.6e} s "
                             f"to {waves['time'][index + 1]:.6e} s")
        return waves

    def _cpu(self):
        # ngspice is still running, so its CPU time is read from /proc and not from wait()
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
            self.log.close()
            self.process = None


