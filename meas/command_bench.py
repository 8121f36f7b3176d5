import os
import subprocess
from pathlib import Path


class BenchError(Exception):
    pass


def environment(name, bench):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the {bench} bench runs under signoff")
    return value


def deck_text(lines, folder, header, netlist):
    # a testbench deck with the models and cells that signoff hands a command; its includes are relative to folder
    body = [f".include {(Path(folder) / line.split()[1]).resolve()}" if line.startswith(".include ") else line
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def ngspice(deck, directory, minutes):
    log = deck.with_suffix(".log")
    try:
        completed = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=directory,
                                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran past {minutes} minutes") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if completed.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {completed.returncode}"
        raise BenchError(f"{deck.name}: {reason} (see {log})")
    return text
