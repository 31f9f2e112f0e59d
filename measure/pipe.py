# ----------------------------------------------------------------------------
# pipe.py  ngspice in pipe mode, paused and resumed
# ----------------------------------------------------------------------------

import os
import re
import subprocess

from measure.edges import MeasureError, read_wrdata

FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|transient op finished|"
                     r"interrupted due to error|unable to find|unknown subckt|too (few|many) parameters", re.I)


class Simulator:
    """One ngspice run that stops at chosen times, so a bench can read what
    the circuit did so far and alter its sources before it goes on."""

    def __init__(self, folder, deck, log_name):
        self.folder = folder
        self.log = open(os.path.join(folder, log_name), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marks = 0
        self.started = False

    def send(self, *commands):
        """Run commands and wait until ngspice has done them all."""
        self.marks += 1
        mark = f"done_{self.marks}"
        for command in (*commands, f"echo {mark}"):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.write(line)
            text = line.strip()
            if text == mark:
                self.log.flush()
                return
            if "->" not in text and FAILURE.search(text):
                self.close()
                raise MeasureError(f"ngspice failed: {text}")
        self.close()
        raise MeasureError(f"ngspice ended early; see {self.log.name}")

    def run_until(self, instant):
        self.send("delete all", f"stop when time > {instant:.12g}", "resume" if self.started else "run")
        self.started = True

    def finish(self):
        self.send("delete all", "resume" if self.started else "run")
        self.started = True

    def waves(self, name, probes, names):
        self.send(f"wrdata {name} " + " ".join(probes))
        return read_wrdata(os.path.join(self.folder, name), names)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        if not self.log.closed:
            self.log.close()
