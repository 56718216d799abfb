"""ngspice runs for the benches"""
import os
import re
import subprocess
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mahtix.limits.toml"
KITCELLS = ROOT / "build" / "netlist" / "kitcells.spice"
PARAMETERS = ("rscale", "cscale", "cwire", "fallback")

# Lines of an ngspice log that void a run. A singular matrix or a failed gmin step is only a
# stage of the operating point search, which ends in "op failed" when nothing converges.
FATAL = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"too (few|many) parameters for subcircuit|unknown subckt|could not find|unable to find definition|"
    r"no such vector|can't find|unimplemented|op failed",
    re.I | re.M)
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\b", re.I | re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)|^(\w+)\s*=\s*failed", re.I | re.M)
DONE = "mahtix run complete"
# Wall-clock time-outs of one ngspice run, which only stop a hung run. Every bench but the loop bench runs
# at a lower priority under signoff (signoff/mahtix.toml) and waits for cores while the loop runs run: at
# a tenth of a core, the model bench's band run at ss, 125 C, about 450 s of CPU, would take 75 minutes.
RUN_MINUTES = 90
ANALYSIS_MINUTES = 30
# BSIM-CMG's currents carry roundoff of about a picoampere, so at the default abstol of 1 pA Newton wanders
# for tens of iterations a time point at the detector's high-impedance nodes. 10 pA is far below the
# nanoamperes that any node of the design carries.
OPTIONS = ".options abstol=1e-11"


class SimulationError(RuntimeError):
    """A simulation that failed, aborted, or left a result missing."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def replace(self, **changes):
        """A copy with some parameters changed, such as the mode."""
        params = dict(self.params)
        for key, value in changes.items():
            if key not in PARAMETERS:
                raise SimulationError(f"unknown corner parameter {key}")
            params[key] = float(value)
        return Corner(self.name, self.process, self.vdd, self.temp, params)

    def __str__(self):
        words = " ".join(f"{key}={value:g}" for key, value in self.params.items())
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C, {words})"


def corners():
    """The specification's corners, from the locked limits file."""
    if not LIMITS.exists():
        raise SimulationError(f"no limits file at {LIMITS}")
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  {key: float(value) for key, value in entry.get("params", {}).items()})
            for entry in table["corner"]}


def corner(name=None, **overrides):
    """The corner that signoff names in the environment, else the named one (tt by default)."""
    if name is None and "SIGNOFF_CORNER" in os.environ:
        environ = os.environ
        params = {key: float(environ[f"SIGNOFF_{key.upper()}"]) for key in PARAMETERS if f"SIGNOFF_{key.upper()}" in environ}
        missing = [key for key in PARAMETERS if key not in params]
        if missing:
            raise SimulationError(f"signoff set no value for {', '.join(missing)}")
        found = Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                       float(environ["SIGNOFF_TEMP"]), params)
    else:
        table = corners()
        if (name or "tt") not in table:
            raise SimulationError(f"no corner {name} in {LIMITS.name}")
        found = table[name or "tt"]
        found = Corner(found.name, found.process, found.vdd, found.temp, dict(found.params))
    for key, value in overrides.items():
        if key == "temp":
            found.temp = float(value)
        elif key == "vdd":
            found.vdd = float(value)
        elif key in PARAMETERS:
            found.params[key] = float(value)
        else:
            raise SimulationError(f"unknown corner setting {key}")
    return found


def header(at):
    """Models, temperature and corner parameters. Under signoff its own header is read and only the
    temperature and parameters are written again, so that a bench can run its point in both modes."""
    if "SIGNOFF_HEADER" in os.environ and "SIGNOFF_CORNER" in os.environ:
        path = Path(os.environ["SIGNOFF_HEADER"])
        if not path.exists():
            raise SimulationError(f"signoff's header {path} is missing")
        kept = [line for line in path.read_text().split("\n")
                if not re.match(r"(?i)\s*\.(temp\b|param\s+(vdd|%s)\s*=)" % "|".join(PARAMETERS), line)]
        if not any(line.lower().startswith(".include") for line in kept):
            raise SimulationError(f"signoff's header {path} loads no models")
    else:
        root = os.environ.get("PDK_ROOT", "")
        models = Path(root, "asap7", "models", "ngspice", f"7nm_{at.process.upper()}.pm")
        if not models.exists():
            raise SimulationError(f"no models at {models}")
        kept = [f".include {models}"]
    lines = kept + [f".temp {at.temp:g}", f".param vdd={at.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in at.params.items()]
    return "\n".join(line for line in lines if line.strip())


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def leaf_paths():
    """The leaf netlists: signoff's, else those that make netlist wrote."""
    if "SIGNOFF_NETLIST" in os.environ:
        leaves = [Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        leaves = sorted(path for path in (ROOT / "build" / "netlist").glob("*.spice") if path != KITCELLS)
    if not leaves or not all(path.exists() for path in leaves):
        raise SimulationError("no leaf netlists: run make netlist first")
    return leaves


def netlists(folder, body="", levels=None, leaves=None):
    """Include lines for the leaf netlists (those given, else leaf_paths), the hand-written levels (all,
    or those named) and the kit cells that they lack."""
    leaves = leaf_paths() if leaves is None else [Path(path) for path in leaves]
    if not leaves or not all(path.exists() for path in leaves):
        raise SimulationError(f"a leaf netlist is missing: {', '.join(str(path) for path in leaves)}")
    levels = sorted((ROOT / "spice").glob("*.spice")) if levels is None else [ROOT / "spice" / f"{name}.spice" for name in levels]
    if not all(path.exists() for path in levels):
        raise SimulationError(f"a hand-written level is missing: {', '.join(str(path) for path in levels)}")
    text = re.sub(r"\n\+", " ", "\n".join([path.read_text() for path in leaves + levels] + [body]))
    defined = subcircuit_names(text)
    used = {words[-1].lower() for words in (line.split() for line in text.split("\n") if line[:1] in "xX")
            if len(words) > 2 and "=" not in words[-1]}
    wanted = sorted(used - defined)
    lines = [f'.include "{path}"' for path in leaves + levels]
    if wanted:
        lines.append(f'.include "{kit_cells(folder, wanted)}"')
    return "\n".join(lines)


def kit_cells(folder, wanted):
    """A file with the kit cells that the netlists use but do not define."""
    if not KITCELLS.exists():
        raise SimulationError(f"{KITCELLS} is missing: run make netlist first")
    parts = {}
    for chunk in re.split(r"(?im)^\.subckt\s+", KITCELLS.read_text())[1:]:
        name = chunk.split(None, 1)[0].lower()
        parts[name] = ".subckt " + chunk.split("\n.ends", 1)[0] + "\n.ends"
    order = []

    def add(name):
        if name in order:
            return
        if name not in parts:
            raise SimulationError(f"subcircuit {name} is defined nowhere")
        for line in parts[name].split("\n")[1:]:
            words = line.split()
            if words and words[0][0] in "xX":
                add(words[-1].lower())
        order.append(name)

    for name in wanted:
        add(name)
    path = Path(folder) / "kitcells.spice"
    path.write_text("\n".join(parts[name] for name in order) + "\n")
    return path


def run_folder(bench, name):
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "run" / bench
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@dataclass
class Result:
    log: str
    measures: dict
    waves: dict
    cpu_seconds: float


class Simulation:
    """One ngspice run in its own folder."""

    # CPU seconds of every ngspice run of this process, failed attempts too, and of this thread's runs
    cpu_seconds = 0.0
    _count = threading.Lock()
    _thread = threading.local()

    @classmethod
    def thread_cpu(cls):
        """CPU seconds of the ngspice runs that this thread has made."""
        return getattr(cls._thread, "seconds", 0.0)

    @classmethod
    def _add(cls, cpu):
        with cls._count:
            cls.cpu_seconds += cpu
        cls._thread.seconds = cls.thread_cpu() + cpu

    def __init__(self, bench, name, at=None, levels=None, leaves=None):
        self.at = at or corner()
        self.levels = levels
        self.leaves = leaves
        self.folder = run_folder(bench, name)
        self.name = name

    def spiceinit(self):
        lines = ["set num_threads=1", "set ngbehavior=hs", "set numdgt=12",
                 f"osdi {os.environ.get('PDK_ROOT', '')}/asap7/models/osdi/bsimcmg.osdi"]
        lines += [f"osdi {path}" for path in sorted((ROOT / "build" / "model").glob("*.osdi"))]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, body, save=(), stop=None, step=None, measures=(), minutes=RUN_MINUTES, extra_control="", grid=None,
            uic=False, floor=None, pause=None):
        """Run a transient of `stop` seconds with the given body and return the saved waves and measures.

        With pause, a time, the run stops at its first time point past that time, writes the saved vectors
        so far to `paused` in its folder, and goes on, so that another thread can read the start of a
        run while it runs; the file is written under another name and then renamed, so that it is whole
        when it appears. A run taken up again may step differently from one that was not stopped.

        Every name in `measures` must be found; every vector in `save` is written to waves.txt. A run
        whose time step collapses is run again with two thirds of the step, once, or as long as the
        step stays at or above `floor`, because BSIM-CMG gates can stall Newton at a step that serves
        elsewhere. A run that still stalls is run once more from its initial conditions (uic) at the
        first step: the dco bench's probe at tt, 125 C stalled so at its first time point at every step
        down to 0.67 ps, and at ss, 125 C at the reference edge at 7 ns, and both ran from their initial
        conditions."""
        if step is None:
            raise SimulationError("a run needs its stop time and time step")
        floor = 2 * step / 3 if floor is None else floor
        first = step
        while True:
            try:
                return self.attempt(body, save, stop, step, measures, minutes, extra_control, grid, uic, pause)
            except SimulationError as error:
                message = str(error).lower()
                if "timestep too small" not in message:
                    raise
                if 2 * step / 3 < floor * (1 - 1e-9):
                    # A run that stalls at every step down to the floor starts once more from the
                    # initial conditions, where the devices' internal nodes start from zero
                    if uic:
                        raise
                    where = "at the first time point" if "initial timepoint" in message else "in the run"
                    uic, step = True, first
                    print(f"{self.name}: the time step collapsed {where} down to the floor, "
                          f"running again from the initial conditions at {step:.3g} s", flush=True)
                    continue
                step = 2 * step / 3
                print(f"{self.name}: the time step collapsed, running again at {step:.3g} s", flush=True)

    @property
    def paused(self):
        """The file of the saved vectors up to a pause."""
        return self.folder / "paused.txt"

    def attempt(self, body, save, stop, step, measures, minutes, extra_control, grid, uic, pause=None):
        if stop is None or step is None:
            raise SimulationError("a run needs its stop time and time step")
        if pause is not None and (save == "all" or not save or not 0 < pause < stop):
            raise SimulationError(f"{self.name}: a pause needs vectors to save and a time inside the run")
        self.spiceinit()
        waves = self.folder / "waves.txt"
        vectors = " ".join(save) if save != "all" else ""
        # A run that saves every vector keeps only its last two grid periods, at every time point for the
        # measures, and writes them resampled onto the grid
        kept = max(stop - 2 * grid, 0.0) if save == "all" and grid else 0.0
        control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
        if pause is not None:
            control.append(f"stop when time > {pause:.9g}")
        control.append(f"tran {grid or step:.6g} {stop:.9g} {kept:.9g} {step:.6g}{' uic' if uic else ''}")
        if pause is not None:
            # The stop stays true once met, so it is deleted before the run goes on
            writing = self.folder / "pausing.txt"
            control += [f"wrdata {writing} {vectors}", f"shell mv {writing} {self.paused}", "delete all", "resume"]
        control += ["rusage time", extra_control]
        if save == "all":
            control += ["linearize"] if grid else []
            control.append(f"wrdata {waves} all")
        elif save:
            control.append(f"wrdata {waves} {vectors}")
        control += [f"echo {DONE}", ".endc"]
        saves = [".save all"] if save == "all" else [f".save {vector}" for vector in save]
        for path in (waves, self.paused):
            if path.exists():
                path.unlink()
        log, cpu = self.execute(body, saves + control, minutes)
        found = {name.lower(): float(value) for name, value in MEASURE.findall(log)}
        missing = [name for name in measures if name.lower() not in found]
        if missing:
            raise SimulationError(f"{self.name}: the measure {', '.join(missing)} found nothing; see {self.folder}/deck.log")
        data = read_waves(waves, stop, self.name) if save else {}
        return Result(log, found, data, cpu)

    def analyse(self, body, control, minutes=ANALYSIS_MINUTES):
        """Run the body with its own control lines, which must end with the runner's completion
        echo, and return the log and the CPU time."""
        self.spiceinit()
        return self.execute(body, [".control", *control, f"echo {DONE}", ".endc"], minutes)

    def execute(self, body, control, minutes):
        deck = [f"* {self.name} at {self.at}", header(self.at), netlists(self.folder, body, self.levels, self.leaves), body,
                OPTIONS, *control, ".end", ""]
        path = self.folder / "deck.sp"
        path.write_text("\n".join(deck))
        # The run's own resource usage gives its CPU, so that runs in other threads are not counted
        outputs = [self.folder / "ngspice.out", self.folder / "ngspice.err"]
        with open(outputs[0], "w") as stdout, open(outputs[1], "w") as stderr:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=stdout, stderr=stderr,
                                       stdin=subprocess.DEVNULL, env=os.environ | {"SPICE_USERINIT_DIR": str(self.folder)})
            expired = threading.Event()
            timer = threading.Timer(minutes * 60, lambda: (expired.set(), process.kill()))
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        Simulation._add(cpu)
        if expired.is_set():
            raise SimulationError(f"{self.name}: ngspice ran out of its {minutes} minutes")
        log = outputs[0].read_text(errors="replace") + outputs[1].read_text(errors="replace")
        for output in outputs:
            output.unlink()
        (self.folder / "deck.log").write_text(log)
        check(log, self.name, process.returncode)
        if cpu <= 0:
            raise SimulationError(f"{self.name}: no CPU time was counted for ngspice")
        return log, cpu


def check(log, name, returncode):
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}: {first(FATAL, log) or log.strip()[-300:]}")
    if fatal := first(FATAL, log):
        raise SimulationError(f"{name}: ngspice said: {fatal}")
    if failed := [next(filter(None, match)) for match in FAILED.findall(log)]:
        raise SimulationError(f"{name}: the measure {', '.join(sorted(set(failed)))} failed")
    if DONE not in log:
        raise SimulationError(f"{name}: ngspice stopped before the end of its control block")


def first(pattern, text):
    for line in text.split("\n"):
        if pattern.search(line):
            return line.strip()[:300]
    return ""


def read_waves(path, stop, name):
    """The columns of a wrdata file by vector name, checked to reach the end of the run."""
    if not path.exists():
        raise SimulationError(f"{name}: ngspice wrote no waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{name}: unreadable waveform file: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise SimulationError(f"{name}: the waveform file has {table.shape} values for {len(names)} names")
    # Drop repeated time points: ngspice writes the time of a digital event twice
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    table = table[keep]
    if np.any(np.diff(table[:, 0]) < 0):
        raise SimulationError(f"{name}: time runs backwards in the waveform file")
    if table[-1, 0] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: the transient stopped at {table[-1, 0]:.4g} s of {stop:.4g} s")
    return {key.lower(): table[:, index] for index, key in enumerate(names)}
