"""Kit headers and batch ngspice runs for the project's own decks."""
import os
import re
import select
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss_hot": ("ss", 1.71, 125, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low"),
}

# crossings of the specification's ranges, for runs outside signoff
CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot_low": ("ff", 1.71, 125, "low", "low"),
    "ss_fast_passives": ("ss", 1.71, 125, "low", "low"),
    "ff_slow_passives": ("ff", 1.89, -40, "high", "high"),
}
CORNERS.update(CROSSINGS)


def header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    nominal = {"typical": "nom"}
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = KIT / "continuous"
    for name in (
        f"parameters_fet_{process}",
        f"parameters_res_{nominal.get(res, res)}",
        f"parameters_cap_{nominal.get(cap, cap)}",
        "models_global",
        "models_fet",
        "models_bjt",
        "models_diodes",
        "models_resistors",
        "models_capacitors",
    ):
        lines.append(f".include {continuous / name}.spice")
    lines.append(f".include {KIT / 'corners' / process}.spice")
    lines.append(f".include {KIT / 'corners' / process / 'specialized_cells.spice'}")
    lines.append(f".include {KIT / 'rescap' / f'res_{res}__cap_{cap}.spice'}")
    lines.append(f".include {KIT / 'rescap' / f'res_{res}__cap_{cap}__lin.spice'}")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def write_headers(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        (folder / f"{corner}.spice").write_text(header(corner))


# lines that void a run although ngspice goes on; the d_cosim ones mean the logic never loaded
FAILURES = ("simulation(s) aborted", "Unable to open input file", "mismatched XSPICE/co-simulator",
            "Timestep too small")


def failures(lines, extra=()):
    """Lines that void a run: errors, and FAILURES or extra wherever they stand."""
    return [line for line in lines
            if line.lower().startswith(("error", "fatal")) or any(sign in line for sign in FAILURES + extra)]


# ngspice's note when gmin and source stepping have both failed
FALLBACK = "Transient op started"


def op_fell_back(log):
    """The run's operating point came from ngspice's transient fallback, not from stepping."""
    return FALLBACK in log


def run(deck, folder, timeout=3600, may_fail=(), stepped_op=False):
    """Run one deck in batch mode in its own folder; raise on any ngspice error.

    may_fail names measures whose failure the caller handles itself. With stepped_op the run
    also fails where the operating point fell back to the transient op.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # A d_cosim instance without its logic file can leave ngspice waiting for the co-simulator.
    for name in re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', Path(deck).read_text(errors="replace")):
        if not (folder / name).is_file():
            raise RuntimeError(f"logic file {name} of {deck} is not in {folder}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        try:
            result = subprocess.run(
                ["ngspice", "-b", str(Path(deck).resolve())], stdin=subprocess.DEVNULL,
                cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=timeout,
            )
        except subprocess.TimeoutExpired as error:
            raise RuntimeError(f"ngspice did not finish {deck} in {timeout} s (log {log})") from error
    text = log.read_text(errors="replace")
    bad = [line for line in failures(text.splitlines())
           if not any(f"measure  {name} " in line or f"&{name}: no such variable" in line for name in may_fail)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {bad[:3]} (log {log})")
    if stepped_op and op_fell_back(text):
        raise RuntimeError(f"the operating point of {deck} fell back to ngspice's transient op; it must "
                           f"converge by gmin or source stepping (log {log})")
    return text


# ngspice's prompt in pipe mode, and what voids a piped run besides FAILURES
PROMPT = re.compile(r"^ngspice \d+ -> ")
PIPE_FAILURES = ("No such file or directory",)


class Pipe:
    """ngspice in pipe mode on one deck, so that every run on it pays the circuit's set-up once.

    Each command ends with an echo of a marker, and its output up to the marker is checked as
    spice.run checks a log. The whole output goes to the deck's log.
    """

    def __init__(self, deck, folder, timeout=3600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = Path(deck)
        self.timeout = timeout
        self.log_path = self.folder / f"{self.deck.stem}.log"
        self.count = 0
        self.pending = b""
        if not self.deck.is_file():
            raise RuntimeError(f"{self.deck} is missing")
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck.resolve())], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = open(self.log_path, "w")
        try:
            loaded = self.command("echo loaded")
        except BaseException:
            self.stop()
            raise
        if "Circuit: " not in loaded:
            raise self.fail("ngspice loaded no circuit")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.stop()

    def ended(self, when, lines):
        """The error for an ngspice that has ended, with the errors it gave, or else its last line."""
        while select.select([self.process.stdout], [], [], 5)[0]:
            chunk = os.read(self.process.stdout.fileno(), 1 << 16)
            if not chunk:
                break
            self.pending += chunk
        rest = self.pending.decode(errors="replace").splitlines()
        self.log.write("\n".join(rest) + "\n")
        said = failures(lines + rest, PIPE_FAILURES) or (lines + rest)[-1:]
        return self.fail(f"ngspice ended {when}: {said[:3]}")

    def fail(self, message):
        self.stop()
        return RuntimeError(f"{message} ({self.deck.name}, log {self.log_path})")

    def command(self, text):
        """Run ngspice commands and return their output; raise on any error or a fallen-back op."""
        self.count += 1
        marker = f"pipe-marker-{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n".encode())
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise self.ended(f"before {text.splitlines()[-1]!r}", []) from None

        deadline = time.monotonic() + self.timeout
        lines = []
        while True:
            if b"\n" in self.pending:
                raw, self.pending = self.pending.split(b"\n", 1)
                line = PROMPT.sub("", raw.decode(errors="replace").rstrip("\r"))
                self.log.write(line + "\n")
                if line.strip() == marker:
                    break
                lines.append(line)
                continue
            left = deadline - time.monotonic()
            if left <= 0:
                raise self.fail(f"ngspice did not finish {text.splitlines()[-1]!r} in {self.timeout} s")
            ready, _, _ = select.select([self.process.stdout], [], [], left)
            if ready:
                chunk = os.read(self.process.stdout.fileno(), 1 << 16)
                if not chunk:
                    raise self.ended(f"during {text.splitlines()[-1]!r}", lines)
                self.pending += chunk
        self.log.flush()

        bad = failures(lines, PIPE_FAILURES)
        if bad:
            raise self.fail(f"ngspice failed: {bad[:3]}")
        output = "\n".join(lines)
        if op_fell_back(output):
            raise self.fail("an operating point fell back to ngspice's transient op; it must converge by gmin "
                            "or source stepping")
        return output

    def close(self):
        try:
            rest = self.process.communicate(b"quit\n", timeout=self.timeout)[0]
        except subprocess.TimeoutExpired:
            raise self.fail("ngspice did not quit") from None
        self.log.write((self.pending + rest).decode(errors="replace"))
        self.log.close()
        if self.process.returncode != 0:
            raise RuntimeError(f"ngspice ended with code {self.process.returncode} (log {self.log_path})")

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()

if __name__ == "__main__":
    write_headers(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "models")
