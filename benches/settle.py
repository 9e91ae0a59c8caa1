#!/usr/bin/env python3
"""Settling transients behind the DC points."""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dulmera import measure  # noqa: E402

import ngrun  # noqa: E402

# a DC point may differ from its transient by a quarter of a value step
LIMIT_V = 1e-4

# the transient must have stopped moving over its last 50 us
DRIFT_V = 1e-5
DRIFT_WINDOW = 50e-6

# power-up: every source ramps from 0, then the circuit settles; a circuit still moving at
# the end runs again for twice as long, up to the last of these
STOP = 400e-6
LONGER = (800e-6, 1600e-6)

# print step and ramp time, tried in turn. A 10 us ramp stops the solver at a VBIC
# instance at -40 degC and on the schematic netlists; a 100 us ramp has not.
ATTEMPTS = (("0.5u", "100u"), ("1u", "100u"), ("0.2u", "100u"), ("0.5u", "200u"))

SOURCE = re.compile(r"^([VI]\S*\s+\S+\s+\S+\s+)(?:dc\s*=?\s*)?(\{[^}]*\}|[-+]?[0-9.]+(?:e[-+]?[0-9]+)?[a-z]*)(.*)$",
                    re.IGNORECASE)
WAVEFORM = re.compile(r"\b(pwl|pulse|sin|exp|sffm|am|trnoise|trrandom)\s*\(", re.IGNORECASE)


class SettleError(Exception):
    pass


def zero(value):
    try:
        return float(re.sub(r"[a-z]+$", "", value, flags=re.IGNORECASE)) == 0
    except ValueError:
        return False


def ramped(circuit, ramp="10u"):
    """The circuit with every independent source of nonzero DC value ramping up from 0."""
    lines = []
    for line in circuit.splitlines():
        match = SOURCE.match(line)
        if WAVEFORM.search(line) and re.match(r"^[VI]", line, re.IGNORECASE):
            raise SettleError(f"source with a waveform of its own: {line.strip()!r}")
        if match and not zero(match.group(2)):
            head, value, rest = match.groups()
            line = f"{head}dc {value}{rest} pwl(0 0 {ramp} {value})"
        lines.append(line)
    return "\n".join(lines)


def circuit_of(body):
    """The circuit part of a deck body, without nodesets or initial conditions."""
    circuit = re.split(r"^\.control", body, maxsplit=1, flags=re.IGNORECASE | re.MULTILINE)[0]
    kept, skipping = [], False
    for line in circuit.splitlines():
        if re.match(r"^\.(nodeset|ic)\b", line, re.IGNORECASE):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if re.match(r"^\.(temp|end)\b", line, re.IGNORECASE):
            continue
        kept.append(line)
    return "\n".join(kept)


def transient(folder, name, header, netlist, circuit, temp=None, probes=("v(vref)",)):
    """The probes' final values after the circuit powers up from 0 V and settles."""
    folder = pathlib.Path(folder)
    circuit = circuit_of(circuit)
    control = [f".temp {temp}" if temp is not None else "", ".control", "set num_threads=1",
               "set wr_singlescale", "set wr_vecnames", None, None, "quit", ".endc", ".end", ""]
    for attempt, (step, ramp) in enumerate(ATTEMPTS):
        for stop in (STOP, *LONGER):
            run = name if attempt == 0 and stop == STOP else f"{name}_retry{attempt}_{stop * 1e6:.0f}us"
            control[5] = f"tran {step} {stop * 1e6:g}u"
            control[6] = f"wrdata {run}.txt {' '.join(probes)}"
            data_file = folder / f"{run}.txt"
            data_file.unlink(missing_ok=True)
            deck = ngrun.compose(header, netlist, ramped(circuit, ramp) + "\n" + "\n".join(control), "")
            if not ngrun.simulate(folder, run, deck) or not data_file.is_file():
                print(f"{name}: settling transient failed at step {step}, ramp {ramp}, see {run}.log",
                      file=sys.stderr, flush=True)
                break
            try:
                data = measure.read_wrdata(data_file)
            except measure.MeasureError as error:
                raise SettleError(f"{name}: {error}") from None
            missing = [probe for probe in probes if probe not in data]
            if missing:
                raise SettleError(f"{name}: the transient wrote no {', '.join(missing)}")
            time = next(iter(data.values()))
            if time[-1] < stop * 0.999:
                raise SettleError(f"{name}: settling transient stopped at {time[-1] * 1e6:.1f} us")
            window = time >= time[-1] - DRIFT_WINDOW
            drift = max(np.ptp(data[probe][window]) for probe in probes)
            if drift <= DRIFT_V:
                return {probe: float(data[probe][-1]) for probe in probes}
            print(f"{name}: still moving {drift * 1e3:.4f} mV over the last {DRIFT_WINDOW * 1e6:.0f} us "
                  f"of {stop * 1e6:.0f} us", file=sys.stderr, flush=True)
        else:
            raise SettleError(f"{name}: still moving {drift * 1e3:.4f} mV over the last "
                              f"{DRIFT_WINDOW * 1e6:.0f} us of {LONGER[-1] * 1e6:.0f} us")
    raise SettleError(f"{name}: the settling transient failed at every step and ramp, see {name}.log")


class Checks:
    """DC points against their settling transients, and the figures that rest on them."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = pathlib.Path(folder), header, netlist
        self.results = {}
        self.transients = {}

    def settled(self, label, circuit, temp=None, probe="v(vref)"):
        """The transient's final value of probe for the point, run once; None when it cannot be decided."""
        if label not in self.transients:
            name = "settle_" + re.sub(r"[^a-z0-9]+", "_", label.lower().replace("-", "m")).strip("_")
            try:
                self.transients[label] = transient(self.folder, name, self.header, self.netlist, circuit, temp,
                                                   (probe,))[probe]
            except (SettleError, ngrun.RunError, OSError) as error:
                print(f"transient check {label}: not decided, {error}", flush=True)
                self.transients[label] = None
        return self.transients[label]

    def agrees(self, label, circuit, dc, temp=None, probe="v(vref)"):
        """Whether a DC value lies within the limit of its transient, for a solver's retry test."""
        settled = self.settled(label, circuit, temp, probe)
        return settled is not None and abs(dc - settled) <= LIMIT_V

    def holding(self, label, circuit, read, check=None, temp=None):
        """A retry test for ngrun.run: check, then the DC VREF that read takes from the output must
        lie within the limit of its transient, so that a false point makes the solver start again
        from the other seeds."""
        def test(output):
            if check is not None:
                check(output)
            dc = read(output)
            if not self.agrees(label, circuit, dc, temp):
                raise ngrun.RunError(f"{label}: VREF {dc:.5f} V is not the state that a transient settles in")
        return test

    def point(self, label, circuit, dc, temp=None, probe="v(vref)"):
        """Check one DC value against the transient of the same circuit; True when it holds."""
        settled = self.settled(label, circuit, temp, probe)
        if settled is None:
            self.results[label] = None
            return False
        difference = dc - settled
        held = abs(difference) <= LIMIT_V
        print(f"transient check {label}: DC {dc:.6f} V, transient {settled:.6f} V, "
              f"{difference * 1e3:+.4f} mV{'' if held else ', beyond ' + f'{LIMIT_V * 1e3:g} mV'}", flush=True)
        self.results[label] = difference
        return held

    def held(self, labels):
        """Whether every named point was checked and held."""
        return all(label in self.results and self.results[label] is not None
                   and abs(self.results[label]) <= LIMIT_V for label in labels)

    def figure(self, name, value, labels, form="{:.4f}"):
        """Print a figure when every point it rests on held, else say why it is void."""
        if not labels:
            raise ValueError(f"{name} names no point that it rests on")
        if self.held(labels):
            print(f"{name} = {form.format(value)}", flush=True)
            return True
        failed = [label for label in labels if not self.held([label])]
        print(f"void {name}: its points {', '.join(failed)} do not hold in a transient", flush=True)
        return False

    def worst_mv(self):
        """Largest difference of the points checked, in mV; None when any was not decided."""
        if not self.results or any(value is None for value in self.results.values()):
            return None
        return max(abs(value) for value in self.results.values()) * 1e3

    def summary(self):
        worst = self.worst_mv()
        if worst is None:
            print(f"transient checks: {len(self.results)} points, some not decided", flush=True)
        else:
            print(f"transient_worst_mv = {worst:.4f}", flush=True)
