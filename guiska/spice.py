import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such file", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


class Setup:
    # the corner's models and the cells come from signoff, which names them in the environment
    def __init__(self, folder, header, netlist, vdd, vdata, corner="", minutes=20):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.vdata = vdata
        self.corner = corner
        self.minutes = minutes

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDATA"]
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise SpiceError(f"not run by signoff: {', '.join(missing)} not set")
        try:
            vdd = float(environment["SIGNOFF_VDD"])
            vdata = float(environment["SIGNOFF_VDATA"])
        except ValueError:
            raise SpiceError("SIGNOFF_VDD or SIGNOFF_VDATA is not a number") from None
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environment[name]).is_file():
                raise SpiceError(f"{name} names no file: {environment[name]}")
        return cls(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                   vdd, vdata, environment.get("SIGNOFF_CORNER", ""))


def bench_body(path):
    # a bench deck without its title line and .end, to be run inside another deck
    lines = Path(path).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(body) + "\n"


def run(setup, name, title, body):
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(f"{title}\n.include {setup.header}\n.include {setup.netlist}\n{body}\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True, text=True,
                                timeout=60 * setup.minutes)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {setup.minutes} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise SpiceError(f"{name}: {errors[0].strip()[:120]} (see {log})")
    return text
