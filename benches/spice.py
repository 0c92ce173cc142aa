# =============================================================================
# spice.py -- whole-detector ngspice runs for command benches
# =============================================================================
"""Builds and runs whole-detector decks from the signoff header and netlist.

Every run has its own folder below the bench's run folder, one ngspice thread,
and a deck that includes the corner header, the cells that signoff supplies and
the top level of ip/rmsdet.spice.
"""

import copy
import math
import os
import re
import select
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FIXTURE = ROOT / "benches" / "fixture.spice"
GAIN_BITS = 4
OFFSET_BITS = 9


OPERATING_POINT_FAILED = re.compile(r"source stepping failed|op failed|operating point could not be simulated", re.I)
RETRY_OPTIONS = ".options gmin=1e-11"
RUN_FAILED = re.compile(r"^Error|^ngspice exited|no simulations run|simulation\(s\) aborted|Timestep too small",
                        re.M | re.I)

# An enabled detector never converges by plain Newton from the junction
# guess, so its operating points go straight to gmin stepping. The power-down
# state does converge plainly, and keeps the kit's default path.
SKIP_PLAIN_NEWTON = ".options noopiter"

SESSION_TIMEOUT = 900      # s for one operating point of an open session


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no figure."""


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


class Detector:
    """One corner of the whole detector, as signoff hands it to a command bench."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or _env("SIGNOFF_DIR"))
        self.header = Path(header or _env("SIGNOFF_HEADER")).read_text()
        self.netlist = Path(netlist or _env("SIGNOFF_NETLIST")).read_text()
        self.vdd = float(re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", self.header, re.M).group(1))
        self.vcm = float(re.search(r"^\.param\s+vcm\s*=\s*([-+0-9.eE]+)", self.header, re.M).group(1))
        self.runs = 0
        self.top_override = None
        self.extra_osdi = []
        self.tag = ""

    def _copy(self, tag):
        """A copy whose runs go to folders of their own, named after tag."""
        other = copy.copy(self)
        other.runs = 0
        other.tag = f"{tag}_"
        return other

    def at_common_mode(self, tag, vcm):
        """A copy that drives the inputs at another common mode."""
        other = self._copy(tag)
        other.vcm = vcm
        return other

    def variant(self, tag, old, new):
        """A copy whose cell netlist has one line changed, for a deliberate bench offset."""
        if self.netlist.count(old) != 1:
            raise SimulationError(f"the netlist holds {self.netlist.count(old)} copies of {old!r}, not one")
        other = self._copy(tag)
        other.netlist = self.netlist.replace(old, new)
        return other

    def behavioural(self, tag, top, osdi):
        """A copy that simulates top, a behavioural rmsdet, in place of the cells."""
        other = self._copy(tag)
        other.netlist = ""
        other.top_override = top
        other.extra_osdi = [Path(osdi)]
        return other

    def top_level(self):
        """The rmsdet subcircuit without its includes: signoff supplies the cells."""
        text = (ROOT / "ip" / "rmsdet.spice").read_text()
        return "\n".join(line for line in text.splitlines()
                         if not line.lower().startswith(".include"))

    # ------------------------------------------------------------------
    # Deck
    # ------------------------------------------------------------------
    def deck(self, temp, body, control):
        header = re.sub(r"^\.temp\s+\S+", f".temp {temp:g}", self.header, flags=re.M)
        if ".temp" not in header:
            header += f"\n.temp {temp:g}\n"
        return "\n".join([
            "* rmsdet whole-detector run",
            header,
            self.netlist,
            self.top_override or self.top_level(),
            body,
            ".control",
            control,
            ".endc",
            ".end",
            "",
        ])

    def fixture(self, gain, offset, source_p, source_n, enable="DC {vdd}"):
        """Code bits, input and enable sources, and the shared bench fixture."""
        check_codes(gain, offset)
        bits = [f"gain{bit}={gain >> bit & 1}" for bit in range(GAIN_BITS)]
        bits += [f"ofs{bit}={offset >> bit & 1}" for bit in range(OFFSET_BITS)]
        return "\n".join([
            f".param vdd={self.vdd:g} vcm={self.vcm:g}",
            ".param " + " ".join(bits),
            f"Vsp sp 0 {source_p}",
            f"Vsn sn 0 {source_n}",
            f"Ven en_src 0 {enable}",
            FIXTURE.read_text(),
        ])

    # ------------------------------------------------------------------
    # Running
    # ------------------------------------------------------------------
    def _folder(self, name):
        """A new run folder with the ngspice start-up file of this detector."""
        self.runs += 1
        folder = self.folder / f"{self.tag}{self.runs:03d}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            "set ngbehavior=hsa\nset num_threads=1\n"
            + "".join(f"osdi '{PDK / 'libs.tech/ngspice/osdi' / osdi}'\n" for osdi in OSDI)
            + "".join(f"osdi '{osdi}'\n" for osdi in self.extra_osdi))
        return folder

    def run(self, name, deck):
        """Run one deck in its own folder and return its RESULT lines."""
        close_session()
        folder = self._folder(name)
        log = self._ngspice(folder, deck)
        if OPERATING_POINT_FAILED.search(log):
            # The power-down state leaves nodes held only by leakage, and the
            # operating point can miss them at one gmin but not at another.
            # The first attempt's log stays beside the retry's.
            (folder / "run_first.log").write_text(log)
            deck = deck.replace("\n.control\n", f"\n{RETRY_OPTIONS}\n.control\n", 1)
            log = self._ngspice(folder, deck)
        if RUN_FAILED.search(log):
            raise SimulationError(f"ngspice failed in {folder}: see run.log")
        if OPERATING_POINT_FAILED.search(log) or re.search(r"transient operating point", log, re.I):
            raise SimulationError(f"operating point did not converge in {folder}")
        values = {}
        for match in re.finditer(r"^RESULT (\S+) = (\S+)", log, re.M):
            values[match.group(1)] = float(match.group(2))
        return folder, values

    @staticmethod
    def _ngspice(folder, deck):
        (folder / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=3600)
        log = result.stdout + result.stderr
        if result.returncode != 0:
            log += f"\nngspice exited with {result.returncode}\n"
        (folder / "run.log").write_text(log)
        return log

    def dc(self, volts, gain, offset, temp=27.0, probes=None):
        """Operating point for a DC differential input: vout - vzero and probes.

        The operating points of one temperature share one ngspice process,
        which alters the code and input sources between them. One that fails
        to converge there is run again on its own deck, with the gmin retry.
        """
        probes = {"reading": "v(vout) - v(vzero)", **(probes or {})}
        body = self.fixture(gain, offset, f"DC {self.vcm + volts / 2:.6g}", f"DC {self.vcm - volts / 2:.6g}")
        values = self._session(temp).op(self.sources(volts, gain, offset), probes)
        if values is None:
            control = ["op"] + probe_commands(probes)
            _, values = self.run("dc", self.deck(temp, body, "\n".join(control)))
        missing = set(probes) - set(values)
        if missing:
            raise SimulationError(f"the operating point printed no {', '.join(sorted(missing))}")
        return values

    def sources(self, volts, gain, offset):
        """Values of the fixture's input and code sources, by source name."""
        check_codes(gain, offset)
        values = {"vsp": self.vcm + volts / 2, "vsn": self.vcm - volts / 2}
        values |= {f"vgain{bit}": self.vdd * (gain >> bit & 1) for bit in range(GAIN_BITS)}
        values |= {f"vofs{bit}": self.vdd * (offset >> bit & 1) for bit in range(OFFSET_BITS)}
        return values

    def _session(self, temp):
        """The open operating-point session of this detector at temp, or a new one."""
        global _SESSION
        deck = self.deck(temp, self.fixture(0, 0, f"DC {self.vcm:.6g}", f"DC {self.vcm:.6g}"), "")
        deck = deck.replace("\n.control\n\n.endc\n", f"\n{SKIP_PLAIN_NEWTON}\n")
        if _SESSION is None or _SESSION.deck != deck:
            close_session()
            _SESSION = Session(self._folder("dc_session"), deck)
        return _SESSION

    def reading_dc(self, volts, gain, offset, temp=27.0):
        """vout - vzero for a DC differential input, from an operating point."""
        return self.dc(volts, gain, offset, temp)["reading"]

    def tone(self, tones, gain, offset, temp, stop, step, name="tone",
             enable="DC {vdd}", save=("vout", "vzero")):
        """Transient with one or two tones (amplitude, frequency) on the input.

        The tones start at a common phase where their sum equals the rms value
        of the whole input, so the operating point sees the true mean square as
        DC and the averaging capacitors start pre-charged.
        """
        phase = start_phase([amplitude for amplitude, _ in tones])

        def side(sign):
            return [f"SIN({self.vcm if index == 0 else 0:.6g} {sign * amplitude / 2:.6g} {frequency:.6g} "
                    f"0 0 {phase:.6g})"
                    for index, (amplitude, frequency) in enumerate(tones)]

        plus, minus = side(1), side(-1)
        body = self.fixture(gain, offset, plus[0], minus[0], enable=enable)
        if len(tones) == 2:
            # The second tone sits in series below the first, on each side.
            body = body.replace("Vsp sp 0", "Vsp sp sp2").replace("Vsn sn 0", "Vsn sn sn2")
            body += f"\nVsp2 sp2 0 {plus[1]}\nVsn2 sn2 0 {minus[1]}"
        elif len(tones) != 1:
            raise ValueError("one or two tones")
        if enable == "DC {vdd}":
            body += f"\n{SKIP_PLAIN_NEWTON}"
        saved = " ".join(f"v({node})" for node in save)
        control = "\n".join([
            f"save {saved}",
            f"tran {step:g} {stop:g} 0 {step:g}",
            f"wrdata wave.txt {saved}",
        ])
        folder, _ = self.run(name, self.deck(temp, body, control))
        return read_wrdata(folder / "wave.txt", len(save))


class Session:
    """One ngspice process in pipe mode that answers operating points.

    Each point alters the named sources and runs op on the same loaded
    circuit, so a mismatch sample keeps its draw and the kit's libraries are
    read once. The whole exchange is kept in session.log beside the deck.
    """

    def __init__(self, folder, deck):
        self.folder = folder
        self.deck = deck
        self.count = 0
        self.buffer = ""
        (folder / "run.sp").write_text(deck)
        self.log = (folder / "session.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.exchange([])

    def exchange(self, commands):
        """Send commands and return what ngspice printed until they were done."""
        self.count += 1
        done = f"SESSION_DONE {self.count}"
        text = "".join(f"{command}\n" for command in commands + [f"echo {done}"])
        self.log.write(text)
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError(f"ngspice left the session in {self.folder}") from error
        marker = re.compile(rf"^{done}$", re.M)
        deadline = time.monotonic() + SESSION_TIMEOUT
        stream = self.process.stdout.fileno()
        while not (found := marker.search(self.buffer)):
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                raise SimulationError(f"the session in {self.folder} gave no answer in {SESSION_TIMEOUT} s")
            ready, _, _ = select.select([stream], [], [], remaining)
            if ready:
                chunk = os.read(stream, 1 << 16)
                if not chunk:
                    raise SimulationError(f"ngspice left the session in {self.folder}: see session.log")
                self.buffer += chunk.decode(errors="replace")
        answer, self.buffer = self.buffer[:found.start()], self.buffer[found.end():]
        self.log.write(answer)
        self.log.flush()
        return answer

    def op(self, sources, probes):
        """RESULT values of probes at one operating point, or None where op failed.

        Old plots are destroyed first, so a failed op leaves no stale vector
        for the probes to read. ngspice answers a failed op with a transient
        one, which counts as failed too.
        """
        answer = self.exchange(op_commands(sources, probes))
        values = {match.group(1): float(match.group(2))
                  for match in re.finditer(r"^RESULT (\S+) = (\S+)", answer, re.M)}
        failed = OPERATING_POINT_FAILED.search(answer) or RUN_FAILED.search(answer)
        if failed or re.search(r"transient op", answer, re.I) or set(probes) - set(values):
            return None
        return values

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


_SESSION = None


def check_codes(gain, offset):
    """Refuse a gain or offset code outside its bits."""
    if not 0 <= gain < 2 ** GAIN_BITS or not 0 <= offset < 2 ** OFFSET_BITS:
        raise ValueError(f"code out of range: gain {gain}, offset {offset}")


def probe_commands(probes, suffix=""):
    """Commands that print each probe expression as RESULT name+suffix."""
    commands = []
    for name, expression in probes.items():
        commands += [f"let {name}{suffix} = {expression}", f'echo "RESULT {name}{suffix} = $&{name}{suffix}"']
    return commands


def op_commands(sources, probes, suffix=""):
    """Commands that alter the sources, run op and print each probe as RESULT name+suffix."""
    alters = [f"alter {name} dc={value:.9g}" for name, value in sources.items()]
    return ["destroy all"] + alters + ["op"] + probe_commands(probes, suffix)


def close_session():
    """End the open operating-point session, if any, so one ngspice runs at a time."""
    global _SESSION
    if _SESSION is not None:
        session, _SESSION = _SESSION, None
        session.close()


def start_phase(amplitudes):
    """Common start phase in degrees at which the tones sum to their rms value.

    45 degrees for one tone and 30 degrees for two equal tones.
    """
    if not amplitudes or any(amplitude <= 0 for amplitude in amplitudes):
        raise ValueError(f"tone amplitudes must be positive: {amplitudes!r}")
    rms = math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes) / 2)
    return math.degrees(math.asin(rms / sum(amplitudes)))


def read_wrdata(path, columns):
    """Time and one list a saved vector from an ngspice wrdata file."""
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    time, data = [], [[] for _ in range(columns)]
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise SimulationError(f"{path}: line {line!r} has {len(fields)} fields, not {2 * columns}")
        time.append(float(fields[0]))
        for index in range(columns):
            data[index].append(float(fields[2 * index + 1]))
    if not time:
        raise SimulationError(f"{path} holds no samples")
    return time, data
