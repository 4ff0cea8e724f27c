"""The one place that knows the kit's paths and the tool command lines.

Every other module asks here; nothing else reads $PDK_ROOT or spells a tool's flags.
"""
from __future__ import annotations

import hashlib
import os
import shutil
import signal
import subprocess
import sys
import threading
from functools import lru_cache
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("FIDRAIL_BUILD", REPO / "build"))


class FidrailError(RuntimeError):
    """An error the user can act on; the CLI prints it as one line, no traceback (cli_error)."""


def cli_error(exc: BaseException) -> int:
    """Print `exc` on stderr as the one line `error: …` (its line breaks folded) and return 2, the
    exit code of an entry point that could not run (every entry point's convention, README.md)."""
    print(f"error: {' '.join(str(exc).split())}", file=sys.stderr)
    return 2


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FidrailError("PDK_ROOT is not set: export PDK_ROOT=/opt/pdk (the folder holding ihp-sg13g2)")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise FidrailError(f"no ihp-sg13g2 under PDK_ROOT={root}: point PDK_ROOT at the folder that holds ihp-sg13g2")
    return kit


def kit_path(*parts: str) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise FidrailError(f"kit file missing: {p} (is the IHP SG13G2 kit complete?)")
    return p


def io_lef() -> Path:
    return kit_path("libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef")


def io_gds() -> Path:
    return kit_path("libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")


def io_spice() -> Path:
    return kit_path("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")


def stdcell_gds() -> Path:
    return kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def magicrc() -> Path:
    return kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")


def netgen_setup() -> Path:
    return kit_path("libs.tech", "netgen", "ihp-sg13g2_setup.tcl")


def drc_script() -> Path:
    return kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")


def lvs_script() -> Path:
    return kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


def ngspice_dir() -> Path:
    return kit_path("libs.tech", "ngspice")


def spiceinit() -> Path:
    return kit_path("libs.tech", "ngspice", ".spiceinit")


# One OpenMP thread per ngspice run: the parallelism is in running as many ngspice runs at once as
# there are cores (benches.parallel_jobs), and ngspice's default of 2 threads per run would put two
# threads on every core. ngspice reads num_threads at each circuit set-up (cktsetup.c).
SPICEINIT_FIDRAIL = """
* Fidrail: one thread per ngspice run; parallelism by running as many runs as cores
set num_threads=1
"""


def spiceinit_text() -> str:
    """The .spiceinit every Fidrail ngspice run reads: the kit's, plus SPICEINIT_FIDRAIL."""
    return spiceinit().read_text() + SPICEINIT_FIDRAIL


def write_spiceinit(folder: Path) -> Path:
    """Put the project's .spiceinit into `folder`, where an ngspice run started there reads it."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ".spiceinit"
    path.write_text(spiceinit_text())
    return path


def models_digest() -> str:
    """Digest of what every ngspice run reads besides its deck and netlist: the kit's model and
    OSDI files, the kit's IO-cell netlist (the kit clamps' benches include it by path) and the
    project's .spiceinit. A cached simulation result is reused only under the same digest."""
    return _models_digest(pdk_root())


@lru_cache(maxsize=None)
def _models_digest(root: Path) -> str:
    # once per process and kit: the files are about 3 MB
    h = hashlib.sha256()
    ng = ngspice_dir()
    files = sorted(p for sub in ("models", "osdi") for p in (ng / sub).rglob("*") if p.is_file())
    for p in files + [io_spice()]:
        h.update(str(p.relative_to(root)).encode() + b"\0")
        h.update(p.read_bytes())
    h.update(spiceinit_text().encode())
    return h.hexdigest()


def display_path(p: Path) -> str:
    """A path as reports and messages show it: repo-relative when inside the repo, else absolute."""
    p = Path(p).resolve()
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(p)


def cores() -> int:
    """The cores this process may run on (its affinity: a CI runner or `taskset` gives fewer than
    the machine has)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def tool(name: str) -> str:
    """Full path of a tool on PATH, or a one-line error saying what is missing."""
    path = shutil.which(name)
    if not path:
        raise FidrailError(f"'{name}' not found on PATH: install it (see README.md, set-up)")
    return path


def _git(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "-C", str(REPO), *args], capture_output=True, text=True, timeout=30)


def report_commit() -> str:
    """The commit of the sources a report row is made from (`git describe --always --dirty`: the
    commit, "-dirty" when the working tree holds changes), checked to name a commit of the checkout.
    Outside a git checkout, without git, or with an answer that names no commit: a FidrailError (one
    line), for a report row must name the commit it was made at.  Every report writer asks here."""
    why = None
    try:
        proc = _git("describe", "--always", "--dirty")
        name = proc.stdout.strip()
        if proc.returncode != 0 or not name:
            why = (f"`git describe` exited {proc.returncode}"
                   + (f": {' '.join(proc.stderr.split())[:160]}" if proc.stderr.strip() else ""))
        else:
            ref = name.removesuffix("-dirty")
            check = _git("rev-parse", "--verify", "--quiet", f"{ref}^{{commit}}")
            if check.returncode != 0 or not check.stdout.strip():
                why = f"`git describe` answered {name!r}, which names no commit of the checkout"
    except OSError as exc:
        why = f"git cannot run ({exc.strerror or exc})"
    except subprocess.TimeoutExpired:
        why = "git did not answer within 30 s"
    if why:
        raise FidrailError(f"no commit of the sources in {REPO} to name in the report ({why}): run from a git "
                           f"checkout")
    return name


def kit_python() -> str:
    """The Python with klayout.db that the kit's run_drc.py / run_lvs.py need."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise FidrailError("no Python for the kit's KLayout scripts: set PYTHON_EXE")
    return exe


def spice_env() -> dict:
    """ngspice needs PDK=ihp-sg13g2, whatever the shell carries, or the OSDI models fail."""
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(pdk_root().parent)
    return env


def run(cmd: list[str], cwd: Path | None = None, log: Path | None = None,
        env: dict | None = None, timeout: float = 1800) -> subprocess.CompletedProcess:
    """Run a tool, keep its output in `log`, and raise a one-line error if it cannot start.

    `timeout` is a hang guard, never a limit on a result: when it fires the tool's whole process
    group is killed (the kit's run_drc.py / run_lvs.py and klayout-pex start klayout below them,
    which would run on) and the caller's run fails with a one-line error."""
    try:
        proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, start_new_session=True)
    except FileNotFoundError as exc:
        raise FidrailError(f"cannot run {cmd[0]}: {exc}") from None
    with _RUNNING_LOCK:
        _RUNNING[proc] = threading.get_ident()
    try:
        out, _ = proc.communicate(timeout=timeout)
        hung = False
    except subprocess.TimeoutExpired:
        _kill_group(proc)
        out, _ = proc.communicate()
        hung = True
    except BaseException:
        # Ctrl-C or an error here: the tool's own session does not see the terminal's signal
        _kill_group(proc)
        raise
    finally:
        with _RUNNING_LOCK:
            _RUNNING.pop(proc, None)
    if log is not None:
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(out or "")
    if hung:
        raise FidrailError(f"{Path(cmd[0]).name} timed out after {timeout:.0f} s (killed by its hang guard: "
                           f"the run fails; {' '.join(cmd[:4])} …" + (f"; log: {log})" if log else ")"))
    return subprocess.CompletedProcess(cmd, proc.returncode, out, None)


# The tools kit.run is waiting for now, by the thread that waits: a caller that gives up on a run it
# started in another thread (the test session's DRC runs, when the session ends first) stops that
# thread's tools with stop_running; Ctrl-C reaches only the main thread's run.
_RUNNING: dict[subprocess.Popen, int] = {}
_RUNNING_LOCK = threading.Lock()


def stop_running(thread: int) -> int:
    """Kill the process group of every tool that kit.run waits for in `thread` (its
    threading.get_ident()); their runs then fail as a tool that exited on a signal does. Returns how
    many were running."""
    with _RUNNING_LOCK:
        procs = [p for p, t in _RUNNING.items() if t == thread]
    for proc in procs:
        _kill_group(proc)
    return len(procs)


def _kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:      # the group has ended already
        pass


def magic_cmd(script: Path) -> list[str]:
    return [tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]


def drc_cmd(gds: Path, top: str, run_dir: Path, cores: int = 1) -> list[str]:
    """The kit's DRC of `top` in `gds`, its reports and logs in `run_dir`, on `cores` workers.
    --mp is always given, at least 1: run_drc.py reads --mp=0 as every core of the machine
    (os.cpu_count, not the cores this process may use). --mp=1 is its one-worker mode (the whole
    deck in one klayout run, then the sg13g2_maximal deck), --mp=N one worker per rule table; both
    write their reports into --run_dir and merge them into one .lyrdb there.
    --density_thr=cores: run_drc.py hands this number to every rule deck as its klayout thread count
    (default os.cpu_count(), every core of the machine, not the ones this process may use). The
    sg13g2_maximal deck is the longest table of a batch and runs alone at its end, where its threads
    are the run's only parallelism: on one thread it took over 10 min of a 6-core batch."""
    n = max(1, int(cores))
    return [kit_python(), str(drc_script()), f"--path={gds}", f"--topcell={top}",
            f"--run_dir={run_dir}", "--no_density", f"--mp={n}", f"--density_thr={n}"]


def lvs_cmd(gds: Path, cdl: Path, top: str, run_dir: Path, layout_netlist: bool = False) -> list[str]:
    """The kit's LVS of a layout (GDS) against `cdl`; with layout_netlist, `gds` is a netlist the
    deck extracted before (its <top>_extracted.cir), compared without extracting again."""
    src = f"--layout_netlist={gds}" if layout_netlist else f"--layout={gds}"
    return [kit_python(), str(lvs_script()), src, f"--netlist={cdl}", f"--topcell={top}", f"--run_dir={run_dir}"]


def openroad_python_cmd(script: Path) -> list[str]:
    """OpenROAD's own Python (it carries the `odb` module) running `script`, then leaving."""
    return [tool("openroad"), "-python", "-no_splash", "-exit", str(script)]


def ngspice_cmd(deck: Path) -> list[str]:
    return [tool("ngspice"), "-b", str(deck)]
