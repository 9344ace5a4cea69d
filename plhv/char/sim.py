"""ngspice decks for one cell at one corner, their runs, and their results."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

SLEW_LOW, SLEW_HIGH, DELAY_AT = 0.2, 0.8, 0.5
RESULT = re.compile(r"^PLHV\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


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
    def transient(self, key, pin, side, slew, load, outputs):
        """The pin rises at t0 and falls at t1 with the side inputs held; each output's two edges are measured.

        outputs maps an output to its value after the pin rises; its edges are named
        delay_rise, slew_rise, energy_rise and so on by the output's direction.
        """
        vdd = self.corner.vdd
        ramp = ramp_time(slew)
        settle = 1e-9 + 3 * ramp + 1.5e5 * load
        t0 = 0.2e-9
        t1 = t0 + ramp + settle
        stop = t1 + ramp + settle
        step = min(max(ramp / 40, 0.5e-12), 10e-12)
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

    def leakage(self, key, state):
        """Operating point in an input state: supply and input currents."""
        self._set({**self._levels(state), "t0": 1e-9, "t1": 2e-9})
        self.control.append("op")
        self._echo(key, "i_vdd", "-i(vvdd)")
        for pin in self.spec.inputs:
            self._echo(key, f"i_{pin}", f"-i(v_{pin.lower()})")

    def text(self):
        return "\n".join(self.circuit() + [".control"] + self.control + [".endc", ".end", ""])


def run(deck, folder):
    """Run one deck in its own folder with one thread; return {(key, name): value}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_root() / "libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck.text())
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.out", "w") as out:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    return parse((folder / "ngspice.out").read_text(), deck.expected, folder / "ngspice.out", result.returncode)


def parse(text, expected, source="ngspice output", status=0):
    values = {}
    for line in text.splitlines():
        if not line.startswith("PLHV"):
            continue
        match = RESULT.match(line)
        if not match:
            raise CharError(f"{source}: garbled result line {line!r}")
        key, name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CharError(f"{source}: {key} {name} has no value ({value!r}); a measurement failed") from None
        if not math.isfinite(number):
            raise CharError(f"{source}: {key} {name} is {value}; a measurement failed")
        values[(key, name)] = number
    missing = [item for item in expected if item not in values]
    if missing:
        shown = ", ".join(f"{key} {name}" for key, name in missing[:5])
        raise CharError(f"{source}: {len(missing)} results missing (ngspice exit {status}), first: {shown}")
    return values
