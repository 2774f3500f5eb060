import re

from klorx.deck import IREF, SimulationError

BITS = 5
STEP = re.compile(r"^term_cmp_(step|check)\s+(\d+)\s+([01])\s*$")
RESULT = re.compile(r"^flip_code\s*=\s*(\d+)\s*$")


def binary_search(decide, bits=BITS):
    """Code that the logic keeps, with decide(code) giving TERM_CMP at that code.

    Each bit from the top is set and kept while TERM_CMP stays high. The code then rises by one
    if TERM_CMP is still high, so the first code below the target is kept.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if decide(trial):
            code = trial
    if decide(code):
        if code == (1 << bits) - 1:
            raise SimulationError("TERM_CMP is still high at the top code, the trim range is exhausted")
        code += 1
    return code


def parse_search(text):
    """Code that the deck's binary search ended on, checked against every step it printed."""
    steps = []
    result = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("term_cmp_"):
            match = STEP.match(line)
            if not match:
                raise SimulationError(f"unreadable search step: {line!r}")
            steps.append((match.group(1), int(match.group(2)), match.group(3) == "1"))
        elif line.startswith("flip_code"):
            match = RESULT.match(line)
            if not match or result is not None:
                raise SimulationError(f"unreadable or repeated result: {line!r}")
            result = int(match.group(1))
    kinds = [kind for kind, _, _ in steps]
    if kinds != ["step"] * BITS + ["check"]:
        raise SimulationError(f"search printed {kinds}, {BITS} steps and a check expected")
    if result is None:
        raise SimulationError("no flip_code line")

    remaining = list(steps)

    def recorded(trial):
        if not remaining:
            raise SimulationError("search asked for more steps than were printed")
        _, printed, high = remaining.pop(0)
        if printed != trial:
            raise SimulationError(f"search tried code {printed} where {trial} was due")
        return high

    code = binary_search(recorded)
    if code != result:
        raise SimulationError(f"search steps give code {code}, the deck printed {result}")
    return code


def search_deck(setup):
    bits = "\n".join(f"vbit{bit} bit{bit} 0 0\nbtrim{bit} trim{bit} 0 v=v(bit{bit})*v(vdd)"
                     for bit in range(BITS))
    alters = "\n".join(f"  alter vbit{bit} dc = floor(trial/{1 << bit}) - 2*floor(trial/{2 << bit})"
                       for bit in range(BITS))
    settle = alters.replace("trial", "code")
    body = f"""
* SUPPLIES AND BIAS
vvcc vcc 0 {setup.vcc}
vvdd vdd 0 {setup.vdd}
iiref vcc iref {IREF}
xbias iref vbn vcc 0 bias

* TRIM CODE
{bits}

* REPLICA AND COMPARATOR
xrep trim0 trim1 trim2 trim3 trim4 iref rtop rbot vcc vdd 0 term_rep
xcmp rtop rbot term_cmp vcc vdd 0 vbn term_cmp

.control
let code = 0
let step = {1 << (BITS - 1)}
while step >= 1
  let trial = code + step
{alters}
  op
  let high = v(term_cmp) gt 0.5*v(vdd)
  echo "term_cmp_step $&trial $&high"
  if high
    let code = trial
  end
  let step = floor(step/2)
end
{settle}
op
let high = v(term_cmp) gt 0.5*v(vdd)
echo "term_cmp_check $&code $&high"
if high
  if code lt {(1 << BITS) - 1}
    let code = code + 1
  end
end
echo "flip_code = $&code"
.endc
"""
    return setup.deck("termination replica: binary search on TERM_CMP", body)


def flip_code(setup):
    """TERM_TRIM code that the logic's binary search on TERM_CMP ends on at the setup's corner."""
    return parse_search(setup.run("term_flip", search_deck(setup)))
