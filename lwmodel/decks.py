"""The model bench's own ngspice decks, and running them."""

import os
import re
import subprocess

from lwmodel import ModelError

OPTIONS = "option method=gear reltol=1e-4 rshunt=1e15"

BIAS = """vdd vdd 0 {{vdd}}
vcore vcore 0 {{vcore}}
xiref irefp vdd tb_iref_steady
{instance}
{guess}"""

# the enable's shifter latches either way in an operating point, so a deck that
# finds none is run again with this guess (seen at ss_cold with the extracted OTA)
GUESS = """.nodeset v(xbias.en)={vdd} v(pd)=0"""

OTA_NOISE = """lw_ota input-referred noise, open loop
{includes}
.param fastset=0
{bias}
* vcm reaches the non-inverting input through a noiseless filter far below
* 1 hz, so the noise of the bias's vcm stays out of the OTA's own figure
lclean vcm inp 1e15
cclean inp 0 1
xota inp inn out vbp vbpc vbn vbnc vdd 0 lw_ota

* dc servo, open from far below 1 hz
lservo out inn 1G
cservo inn drive 1
vdrive drive 0 dc 0 ac 1

* load: cf, comparator input and wiring
xcf out 0 cap_cmim w=10e-6 l=10e-6 m=1
ccomp out 0 50f
cwire out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{options}
noise v(out) vdrive dec 20 1 100k
setplot noise1
wrdata ota_noise.txt inoise_spectrum
ac lin 1 10k 10k
let input_current = i(vdrive)
wrdata ota_input.txt input_current
.endc
.end
"""

STAGE = """lw_gainstage, {what}
{includes}
.include {stage_file}
.param fastset=0 probeset=0
{bias}
xreset rst rstb force vcore vdd 0 tb_reset closed=0
vmic source 0 dc 0.8 ac {{1 - probeset}}
xmic in source tb_microphone
xvth vth vcm tb_threshold

{stage}
xcomp out vth det pd vbp vbn vcore vdd 0 lw_comp
xservo out inn inp vcm tb_servo
cdet det 0 5f

* starting guess for the operating point, near vcm
.nodeset v(out)=1.1 v(inn)=1.1 v(inp)=1.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{options}
{analyses}
.endc
.end
"""

RESPONSE_LISTEN = """ac dec 20 1m 100k
let gain = v(out) / v(source)
let charge_current = i(vmic) / (v(in) - v(inn))
wrdata response_listen.txt gain charge_current"""

RESPONSE_FAST = """alterparam fastset=1
reset
ac dec 20 1m 100k
let gain = v(out) / v(source)
wrdata response_fast.txt gain
alterparam fastset=0"""

RESPONSE_PROBE = """alterparam probeset=1
reset
ac dec 10 100 20k
let gain = v(out)
wrdata response_ota_input.txt gain"""

NOISE = """noise v(out) vmic dec 40 100 20k
setplot noise1
wrdata channel_noise.txt inoise_spectrum
setplot noise2
let channel_uvrms = inoise_total * 1e6
print channel_uvrms"""

OFFSET = """lw_ota follower and lw_comp, mismatch sample {seed}
{includes}
.param fastset=0
{bias}
* the OTA as the reset leaves it, a unity follower at vcm
xota vcm out out vbp vbpc vbn vbnc vdd 0 lw_ota
cload out 0 200f

* comparator: threshold above vcm, its other input ramped up and down through it
xvth vth vcm tb_threshold
vramp ramp vcm pwl(0 {{vth - {span}}} 1m {{vth + {span}}} 2m {{vth - {span}}})
xcomp ramp vth det pd vbp vbn vcore vdd 0 lw_comp
cdet det 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{options}
op
let ota_offset = v(out) - v(vcm)
print ota_offset
tran 0.5u 2m 0 1u
let comparator_input = v(ramp) - v(vth)
wrdata comparator.txt comparator_input v(det)
.endc
.end
"""

# lines of a log that void a run
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"no such vector|Unable to open|^Undefined parameter|is not a valid .* line|"
                     r"Too (few|many) parameters for subcircuit|doAnalyses: .* failed", re.M)

# an operating point that only the transient fallback found can leave latches undecided
NO_OPERATING_POINT = re.compile(r"Transient op started|operating point could not be simulated|"
                                r"AC operating point failed|Timestep too small")


class NoOperatingPoint(ModelError):
    """ngspice found no operating point."""


def subckt(path, name):
    """Ports and parameters of a subcircuit's definition."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} definitions of {name}")
    words = found[0].split()
    return [word for word in words if "=" not in word], dict(word.split("=", 1) for word in words if "=" in word)


def instance(label, cell, ports, renamed, parameters=""):
    """An instance whose nodes carry its ports' names, but for those renamed."""
    return " ".join([label, *(renamed.get(port, port) for port in ports), cell]) + parameters


class Circuit:
    """The channel as the checkout holds it: the bias's ports and whether it has a fast setting."""

    def __init__(self, root):
        testbench = os.path.join(root, "benches", "testbench.spice")
        bias_ports, bias_parameters = subckt(testbench, "tb_bias_on")
        stage_ports, _ = subckt(os.path.join(root, "spice", "lw_gainstage.spice"), "lw_gainstage")
        fast = "fast" in bias_parameters
        self.settings = ("listen", "fast") if fast else ("listen",)
        self.bias_instance = instance("xbias", "tb_bias_on", bias_ports, {"vss": "0"},
                                      " fast={fastset}" if fast else "")
        self.stage_ports = stage_ports

    def bias(self, guess=False):
        return BIAS.format(instance=self.bias_instance, guess=GUESS if guess else "")

    def stage(self, cell, parameters=""):
        return instance("xgain", cell, self.stage_ports, {"drive": "out", "vss": "0"}, parameters)

    def responses(self):
        return "\n".join([RESPONSE_LISTEN] + [RESPONSE_FAST] * ("fast" in self.settings) + [RESPONSE_PROBE])


def includes(header, netlist, root):
    return "\n".join(f".include {path}" for path in (header, netlist, os.path.join(root, "benches", "testbench.spice")))


def read_lines(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read().splitlines()


def compose(deck_path, root, header, netlist, parameters):
    """A bench deck with signoff's header and netlist and the project's includes written in.

    The project's files name the checkout as $ROOT, which is filled in. Each
    parameter becomes a .param line ahead of .end, which overrides the deck's
    default as signoff's own lines do.
    """
    lines = read_lines(deck_path)
    if not lines or lines[0].startswith("."):
        raise ModelError(f"{deck_path}: no title line")
    if lines[-1].strip().lower() != ".end":
        raise ModelError(f"{deck_path}: does not end with .end")
    body = []
    for line in lines[1:-1]:
        found = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if found:
            body += read_lines(os.path.join(root, found.group(1)))
        else:
            body.append(line)
    body = [line.replace("$ROOT", root) for line in body]
    settings = [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *settings, ".end", ""])


class Corner:
    """A command bench's corner as signoff gives it: its folder, header and netlist."""

    def __init__(self):
        values = [os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
        if not all(values):
            raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are not all set; it runs under signoff")
        self.folder, self.header, self.netlist = values
        self.root = os.getcwd()

    def run_bench_deck(self, deck_path, subfolder, parameters=None):
        """Run one of the project's bench decks in a folder of its own; return (log, folder)."""
        folder = os.path.join(self.folder, subfolder)
        os.makedirs(folder, exist_ok=True)
        text = compose(deck_path, self.root, self.header, self.netlist, parameters or {})
        return run(text, "run", folder), folder


def probe_stage(root, side="inn"):
    """The gain stage with a source between a summing node and the OTA's input on that side.

    Its ac magnitude is the subcircuit parameter probe. The loop holds the OTA's
    inputs together, so the source reads the noise gain of the network on the
    summing node without the input pair's own capacitance, which the OTA's deck
    measures. On the non-inverting side (inp) the gain is one more than on the
    inverting side.
    """
    if side not in ("inn", "inp"):
        raise ModelError(f"no summing node {side}")
    path = os.path.join(root, "spice", "lw_gainstage.spice")
    with open(path) as handle:
        text = handle.read()
    edits = [
        (r"(?m)^\.subckt lw_gainstage (.*)$", r".subckt lw_gainstage_probe \1 probe=0"),
        (r"(?m)^xota inp inn drive (.*)$",
         ("xota inp gate drive" if side == "inn" else "xota gate inn drive")
         + f" \\1\nvprobe gate {side} dc 0 ac {{probe}}"),
        (r"(?m)^\.ends lw_gainstage\s*$", ".ends lw_gainstage_probe"),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise ModelError(f"{path}: expected one line matching {pattern!r}, found {count}")
    return "* generated by lwmodel.decks from spice/lw_gainstage.spice\n" + text


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections and a seed of its own.

    Without a sample of its own the bench's header loads the corner's sections
    without mismatch, so the offset decks select their mismatch variants.
    """
    text, count = re.subn(r"(?m)^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(?:_mismatch)?\s*$",
                          r"\1\2_mismatch", header_text)
    if count != 5:
        raise ModelError(f"the header names {count} of the five sections that carry mismatch")
    text, count = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if count != 1:
        raise ModelError("the header sets no seed")
    return text


def run(deck_text, name, folder):
    """Write and run one deck in folder; return its log, or raise on any failure."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if NO_OPERATING_POINT.search(text):
        raise NoOperatingPoint(f"{name}: ngspice found no operating point; see {log}")
    failure = FAILURE.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise ModelError(f"{name}: ngspice failed ({reason}); see {log}")
    return text


def run_guessing(deck, name, folder):
    """Run deck(guess) without the operating point's guess, and with it if none was found."""
    try:
        return run(deck(False), name, folder)
    except NoOperatingPoint:
        return run(deck(True), name, folder)


def printed(text, name):
    """The value of a 'name = number' line of a log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ModelError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise ModelError(f"{name} = {found[0]} is not a number") from None
