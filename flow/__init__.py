"""Logic flows of apus-sampler: the RTL benches and the stock place-and-route of apus_ctl."""

import subprocess
import sys


class ToolError(RuntimeError):
    """A tool exited with an error, or its output lacks what it must print."""


def run_logged(cmd, log, cwd=None, env=None):
    """Run cmd with its output in log; return the output, or raise ToolError (the log's tail on
    stderr) when it exits non-zero."""
    with open(log, "w") as fh:
        done = subprocess.run(cmd, cwd=cwd, env=env, stdout=fh, stderr=subprocess.STDOUT)
    with open(log) as fh:
        text = fh.read()
    if done.returncode != 0:
        sys.stderr.write(text[-3000:])
        raise ToolError(f"{' '.join(cmd[:3])} ... exited with {done.returncode} (log {log})")
    return text
