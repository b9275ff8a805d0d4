# Batch ngspice runs

import re
import subprocess

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|could not find|"
                   r"unable to open|no such command|undefined parameter", re.IGNORECASE | re.MULTILINE)


class NgspiceError(RuntimeError):
    pass


def run_batch(ngspice, deck, folder, environment, timeout):
    """Run DECK in FOLDER with ngspice -b, keep its log as ngspice.log, and
    fail on an exit code, a hang past TIMEOUT seconds or an error line."""
    try:
        done = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NgspiceError(f"ngspice did not run to its end: {error}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    problem = ERROR.search(log)
    if done.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit code {done.returncode}"
        tail = "\n    ".join(log.strip().splitlines()[-6:])
        raise NgspiceError(f"ngspice failed ({reason}); its log ends:\n    {tail}")
    return log
