# ============================================================================
# step.py                 per-reference-cycle phase-step response
# ============================================================================
"""Discrete-time loop, one step a reference cycle.

At each reference edge the pump puts Kq*e_k of charge on vctrl.  Between
edges the filter is solved exactly: the mean voltage
vm = (C1*v1 + C2*v2)/(C1 + C2) holds, and d = v2 - v1 decays with
tau = R*C1*C2/(C1 + C2).  The oscillator runs Kvco*(vctrl - vlock) off its
lock frequency, which moves the next divided edge by -integral/(N*fref).
"""

import json
import math
import sys

STEP_KEYS = ("fref_hz", "ratio", "kvco_hz_per_v", "gain_a", "r_ohm", "c1_f", "c2_f",
             "phase0_s", "cycles")


class StepError(ValueError):
    """A missing or garbled step file."""


class CycleLoop:
    """Filter state and the divided edge, advanced a reference cycle at a time."""

    def __init__(self, fref, ratio, kvco, gain, r, c1, c2, offset=0.0):
        self.period = 1.0 / fref
        self.ratio = ratio
        self.kvco = kvco
        self.gain = gain
        self.offset = offset
        self.c1 = c1
        self.c2 = c2
        self.total = c1 + c2
        self.tau = r * c1 * c2 / self.total
        self.decay = math.exp(-self.period / self.tau)
        self.share = c1 / self.total
        self.mean = 0.0
        self.difference = 0.0

    @property
    def vctrl(self):
        return self.mean + self.share * self.difference

    def advance(self, error, frequency_offset=0.0):
        """Charge for error e_k, then the edge shift over the cycle that follows."""
        charge = self.gain * error + self.offset
        self.mean += charge / self.total
        self.difference += charge / self.c2

        # integral of vctrl - vlock over one reference period
        area = self.mean * self.period + self.share * self.difference * self.tau * (1.0 - self.decay)
        self.difference *= self.decay

        cycles = self.kvco * area + frequency_offset * self.period
        return -cycles / (self.ratio * (1.0 / self.period))


def response(setup):
    """Phase error e_0 .. e_{cycles-1} of a checked step set-up."""
    loop = CycleLoop(setup["fref_hz"], setup["ratio"], setup["kvco_hz_per_v"], setup["gain_a"],
                     setup["r_ohm"], setup["c1_f"], setup["c2_f"])
    steps = {}
    for cycle, size in setup.get("ref_steps", []):
        steps[cycle] = steps.get(cycle, 0.0) + size

    errors = []
    error = setup["phase0_s"]
    for cycle in range(setup["cycles"]):
        error -= steps.get(cycle, 0.0)
        errors.append(error)
        error += loop.advance(error)
    return errors


# ---- step file ---------------------------------------------------------------
def _number(data, key):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StepError(f"{key} must be a finite number, not {json.dumps(value)}")
    return float(value)


def check(data):
    if not isinstance(data, dict):
        raise StepError("the step file must hold an object")
    for key in STEP_KEYS:
        if key not in data:
            raise StepError(f"missing key {key}")
    setup = {key: _number(data, key) for key in STEP_KEYS}
    for key in ("fref_hz", "ratio", "kvco_hz_per_v", "r_ohm", "c1_f", "c2_f"):
        if setup[key] <= 0:
            raise StepError(f"{key} must be positive, not {setup[key]}")
    cycles = data["cycles"]
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise StepError(f"cycles must be a positive integer, not {json.dumps(cycles)}")
    setup["cycles"] = cycles
    steps = data.get("ref_steps", [])
    if not isinstance(steps, list):
        raise StepError("ref_steps must be a list of [cycle, step_s] pairs")
    setup["ref_steps"] = []
    for index, pair in enumerate(steps):
        if (not isinstance(pair, list) or len(pair) != 2 or isinstance(pair[0], bool)
                or not isinstance(pair[0], int) or pair[0] < 0):
            raise StepError(f"ref_steps[{index}] must be [cycle, step_s] with a cycle of 0 or more")
        setup["ref_steps"].append((pair[0], _number({"step_s": pair[1]}, "step_s")))
    return setup


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise StepError(f"cannot read step file {path}: {error.strerror}") from None
    except ValueError as error:
        raise StepError(f"{path} is not valid JSON: {error}") from None
    try:
        return check(data)
    except StepError as error:
        raise StepError(f"{path}: {error}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.step STEP.json", file=sys.stderr)
        return 2
    try:
        setup = load(argv[0])
    except StepError as error:
        print(f"model.step: {error}", file=sys.stderr)
        return 2
    print(json.dumps({"errors_s": response(setup)}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
