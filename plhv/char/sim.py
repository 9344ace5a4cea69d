"""ngspice decks for one cell at one corner, their runs, and their results."""

import math
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SLEW_LOW, SLEW_HIGH, DELAY_AT = 0.2, 0.8, 0.5
RESULT = re.compile(r"^PLHV\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
EMPTY = re.compile(r"^PLHV\s+(\S+)\s+(\S+)\s*$")


class CharError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def ramp_time(slew):
    """0 to 100% time of the straight ramp whose 20-80% time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def subckt_ports(netlist, name):
    """Ports of a subcircuit, continuation lines included."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharError(f"{netlist}: no .subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


class Deck:
    """Transients and operating points of one cell at one corner, sharing one ngspice process."""

    def __init__(self, spec, corner, netlist):
        self.spec = spec
        self.corner = corner
        self.netlist = Path(netlist).resolve()
        if not self.netlist.is_file():
            raise CharError(f"{netlist}: no extracted netlist")
        self.ports = subckt_ports(self.netlist, spec.name)
        self.control = []
        self.expected = []
        self.transients = 0
        self.points = {}

    # Netlist
    def circuit(self):
        vdd = self.corner.vdd
        lines = [
            f"* plhv characterisation of {self.spec.name} at {self.corner.name}",
            f".lib {kit_root()}/libs.tech/ngspice/models/cornerMOShv.lib {self.corner.section}",
            f".temp {self.corner.temp:g}",
            f".include {self.netlist}",
            f".param vdd={vdd:g} ramp=1e-10 cload=1e-15 t0=1e-9 t1=2e-9",
        ]
        for pin in self.spec.drivers():
            lines.append(f".param lo_{pin.lower()}=0 hi_{pin.lower()}=0")
        lines.append(f"xdut {' '.join(port.lower() for port in self.ports)} {self.spec.name}")
        lines.append("vvdd vdd 0 {vdd}")
        lines.append("vvss vss 0 0")
        for pin in self.spec.drivers():
            lo, hi = f"lo_{pin.lower()}", f"hi_{pin.lower()}"
            lines.append(self._source(pin, lo, hi))
            partner = self.spec.partner(pin)
            if partner:
                lines.append(self._source(partner, f"vdd-{lo}", f"vdd-{hi}"))
        for output in self.spec.outputs:
            lines.append(f"c_{output.lower()} {output.lower()} 0 {{cload}}")
        return lines

    @staticmethod
    def _source(pin, lo, hi):
        node = pin.lower()
        return f"v_{node} {node} 0 pwl(0 {{{lo}}} {{t0}} {{{lo}}} {{t0+ramp}} {{{hi}}} {{t1}} {{{hi}}} {{t1+ramp}} {{{lo}}})"

    def _set(self, values):
        for name, value in values.items():
            self.control.append(f"alterparam {name}={value:.6g}")
        self.control.append("reset")

    def _levels(self, levels, toggle=None):
        vdd = self.corner.vdd
        values = {}
        for pin in self.spec.drivers():
            level = vdd * levels.get(pin, 0)
            values[f"lo_{pin.lower()}"] = 0.0 if pin == toggle else level
            values[f"hi_{pin.lower()}"] = vdd if pin == toggle else level
        return values

    def _echo(self, key, name, expression):
        variable = f"{key}_{name}".replace(".", "_")
        self.control.append(f"let {variable} = {expression}")
        self.control.append(f'echo "PLHV {key} {name} $&{variable}"')
        self.expected.append((key, name))

    # Points
    def transient(self, key, pin, side, slew, load, outputs, scale=1.0, stretch=1.0):
        """The pin rises at t0 and falls at t1 with the side inputs held; each output's two edges are measured.

        outputs maps an output to its value after the pin rises; its edges are named
        delay_rise, slew_rise, energy_rise and so on by the output's direction.
        """
        vdd = self.corner.vdd
        ramp = ramp_time(slew)
        settle = (1e-9 + 2 * ramp + 6e4 * load) * stretch
        t0 = 0.2e-9
        t1 = t0 + ramp + settle
        stop = t1 + ramp + settle
        # Time step from the expected output edge, which the load slows far more than a
        # fast input ramp does; the ramp's own corners are breakpoints anyway
        edge = max(0.05 * ramp, 8e3 * load, 10e-12)
        step = edge / 25 * scale
        self.points[key] = (pin, side, slew, load, outputs)
        self._set({**self._levels(side, toggle=pin), "ramp": ramp, "cload": load, "t0": t0, "t1": t1})
        self.control.append(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}")
        self.transients += 1

        node = pin.lower()
        mid, low, high = vdd * DELAY_AT, vdd * SLEW_LOW, vdd * SLEW_HIGH
        for output, after in outputs.items():
            out = output.lower()
            for edge, start, end, input_dir in ((0, t0, t1, "rise"), (1, t1, stop, "fall")):
                value = after if edge == 0 else 1 - after
                direction = "rise" if value == 1 else "fall"
                tag = f"{key}_{out}{edge}"
                self.control.append(
                    f"meas tran {tag}d trig v({node}) val={mid:g} {input_dir}=1 td={start * 0.999:.6g}"
                    f" targ v({out}) val={mid:g} {direction}=1 td={start * 0.999:.6g}"
                )
                first, second = (low, high) if direction == "rise" else (high, low)
                self.control.append(
                    f"meas tran {tag}s trig v({out}) val={first:g} {direction}=1 td={start * 0.999:.6g}"
                    f" targ v({out}) val={second:g} {direction}=1 td={start * 0.999:.6g}"
                )
                self.control.append(f"meas tran {tag}q integ i(vvdd) from={start:.6g} to={end:.6g}")
                self._echo(key, f"{output}.delay_{direction}", f"{tag}d")
                self._echo(key, f"{output}.slew_{direction}", f"{tag}s")
                self._echo(key, f"{output}.charge_{direction}", f"-{tag}q")
                self._echo(key, f"{output}.window_{direction}", f"{end - start:.6g}")
        tag = f"{key}_in"
        self.control.append(f"meas tran {tag}r integ i(v_{node}) from={t0:.6g} to={t1:.6g}")
        self.control.append(f"meas tran {tag}f integ i(v_{node}) from={t1:.6g} to={stop:.6g}")
        self._echo(key, "input.charge_rise", f"-{tag}r")
        self._echo(key, "input.charge_fall", f"{tag}f")

        # The complement rail falls at t0 and rises at t1
        partner = self.spec.partner(pin)
        if partner:
            tag = f"{key}_pn"
            other = partner.lower()
            self.control.append(f"meas tran {tag}f integ i(v_{other}) from={t0:.6g} to={t1:.6g}")
            self.control.append(f"meas tran {tag}r integ i(v_{other}) from={t1:.6g} to={stop:.6g}")
            self._echo(key, "partner.charge_rise", f"-{tag}r")
            self._echo(key, "partner.charge_fall", f"{tag}f")

    def capacitance(self, key, pin, side, slew, load, scale=1.0, stretch=1.0):
        """Input charge only: a short transient with the pin raised and lowered once."""
        ramp = ramp_time(slew)
        hold = (0.5e-9 + 2 * ramp) * stretch
        t0 = 0.2e-9
        t1 = t0 + ramp + hold
        stop = t1 + ramp + hold
        step = max(ramp / 20, 1e-12) * scale
        self._set({**self._levels(side, toggle=pin), "ramp": ramp, "cload": load, "t0": t0, "t1": t1})
        self.control.append(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}")
        self.transients += 1
        self.points[key] = ("capacitance", pin, side, slew, load)
        rails = [(pin, "input")] + ([(self.spec.partner(pin), "partner")] if self.spec.partner(pin) else [])
        for rail, name in rails:
            node = rail.lower()
            first, second = ("r", "f") if name == "input" else ("f", "r")
            tag = f"{key}_{name[0]}"
            self.control.append(f"meas tran {tag}{first} integ i(v_{node}) from={t0:.6g} to={t1:.6g}")
            self.control.append(f"meas tran {tag}{second} integ i(v_{node}) from={t1:.6g} to={stop:.6g}")
            self._echo(key, f"{name}.charge_rise", f"-{tag}r")
            self._echo(key, f"{name}.charge_fall", f"{tag}f")

    def leakage(self, key, state):
        """Operating point in an input state: supply and input currents."""
        self._set({**self._levels(state), "t0": 1e-9, "t1": 2e-9})
        self.control.append("op")
        self._echo(key, "i_vdd", "-i(vvdd)")
        for pin in self.spec.inputs:
            self._echo(key, f"i_{pin}", f"-i(v_{pin.lower()})")

    def text(self):
        return "\n".join(self.circuit() + [".control"] + self.control + [".endc", ".end", ""])


# ngspice processes at once; set by the command line from the core count, which
# changes only how many decks run together, never what a deck holds
SLOTS = threading.BoundedSemaphore(os.cpu_count() or 1)


def limit(count):
    global SLOTS
    SLOTS = threading.BoundedSemaphore(max(1, count))


class Batch:
    """Decks of one cell at one corner, one per group of points, run side by side."""

    def __init__(self, spec, corner, netlist):
        self.spec, self.corner, self.netlist = spec, corner, netlist
        self.decks = {}

    def deck(self, group):
        if group not in self.decks:
            self.decks[group] = Deck(self.spec, self.corner, self.netlist)
        return self.decks[group]

    @property
    def transients(self):
        return sum(deck.transients for deck in self.decks.values())

    def run(self, folder):
        folder = Path(folder)
        with ThreadPoolExecutor(max_workers=max(1, len(self.decks))) as pool:
            futures = [pool.submit(self._run, deck, folder / group) for group, deck in sorted(self.decks.items())]
            values = {}
            for future in futures:
                values.update(future.result())
        return values

    def _run(self, deck, folder):
        """Run a deck; transients whose measurements failed run again with smaller time steps."""
        values, missing = run(deck, folder, strict=False)
        for attempt, (scale, stretch) in enumerate(RETRIES, start=1):
            keys = sorted({key for key, _ in missing if key in deck.points})
            if not keys or any(key not in deck.points for key, _ in missing):
                break
            again = Deck(self.spec, self.corner, self.netlist)
            for key in keys:
                point = deck.points[key]
                if point[0] == "capacitance":
                    again.capacitance(key, *point[1:], scale=scale, stretch=stretch)
                else:
                    again.transient(key, *point, scale=scale, stretch=stretch)
            deck.transients += again.transients
            found, missing = run(again, folder.with_name(f"{folder.name}.retry{attempt}"), strict=False)
            values.update(found)
        if missing:
            shown = ", ".join(f"{key} {name}" for key, name in missing[:5])
            raise CharError(f"{folder / 'ngspice.out'}: {len(missing)} results missing, first: {shown}")
        return values


# Time-step scale and settling-time stretch of the second and third try of a transient
# whose measurements failed. ngspice now and then stops at a breakpoint with one step
# and not with another, and a slow internal node can outlast the usual settling time.
RETRIES = ((0.77, 3.0), (0.6, 6.0))


def run(deck, folder, strict=True):
    """Run one deck in its own folder with one thread; return {(key, name): value}.

    Unless strict, the values that were read come back with the list of missing ones.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_root() / "libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck.text())
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # ngspice's notes go to stderr, apart, so that none lands inside a result line
    with SLOTS, open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=out, stderr=err)
    return parse((folder / "ngspice.out").read_text(), deck.expected, folder / "ngspice.out", result.returncode, strict)


def parse(text, expected, source="ngspice output", status=0, strict=True):
    values = {}
    for line in text.splitlines():
        if not line.startswith("PLHV"):
            continue
        empty = EMPTY.match(line)
        if empty:
            if strict:
                raise CharError(f"{source}: {empty.group(1)} {empty.group(2)} has no value; a measurement failed")
            continue
        match = RESULT.match(line)
        if not match:
            raise CharError(f"{source}: garbled result line {line!r}")
        key, name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            if strict:
                raise CharError(f"{source}: {key} {name} has no value ({value!r}); a measurement failed") from None
            continue
        if not math.isfinite(number):
            if strict:
                raise CharError(f"{source}: {key} {name} is {value}; a measurement failed")
            continue
        values[(key, name)] = number
    missing = [item for item in expected if item not in values]
    if not strict:
        return values, missing
    if missing:
        shown = ", ".join(f"{key} {name}" for key, name in missing[:5])
        raise CharError(f"{source}: {len(missing)} results missing (ngspice exit {status}), first: {shown}")
    return values
