"""Batch ngspice runs of a command bench"""

import os
import re
import subprocess

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                        r"unable to open|undefined parameter|too (few|many) parameters|unknown subckt|"
                        r"not a valid|could not find|singular matrix", re.I | re.M)


class SpiceError(Exception):
    pass


def run(folder, name, text, say=print):
    """Write NAME.sp in folder, run it in batch and return its log; any ngspice error raises."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    say(f"running {name}")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    found = ERROR_LINE.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {name} ({reason}); see {log}")
    return output
