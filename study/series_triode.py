"""Attempt 1 of the resistor's compensation: a triode nfet_01v8 between the string's lower end and VSS.

We write the schematic netlists of the built block again with the string shortened and the triode below it, gated
from vcn, which follows the threshold and not the supply. The string's lower end becomes vr_bottom, a port of the
core, so that the benches reach both ends of the string. The composite keeps the built block's resistance at tt and
27 C, so I1 and n1's operating point stay where the engine put them. For the study only; no signed-off netlist
holds it.
"""

import argparse
import re
import sys
from pathlib import Path

# The triode takes about a quarter of the composite at tt and 27 C. Over the signed-off corners and temperatures its
# resistance at vcn moves from x0.87 to x1.13 in a scratch run, so g_mn1 times the string's own resistance moves by
# about +3.2 and -3.0 %, which with the block's own spread of -0.8 to +1.0 % stays inside the 4.89 % band. 4 fingers
# of 4 x 1.5 um read 1344 ohm at tt, 27 C and vcn with 6 mV across.
TRIODE = {"w_um": 4.0, "l_um": 1.5, "fingers": 4, "gate": "vcn"}
TRIODE_OHM = 1344.0
# each segment's resistance in ohm per um of drawn length at 5 um width, and its two heads, at tt and 27 C
SEGMENT_OHM_PER_UM = 2000.0 / (5.0 - 0.056)
SEGMENT_LENGTH_BIAS = 0.0592
HEADS_OHM = 2 * 188.2 / (5.0 - 0.056 + 1.41)
BOTTOM = "vr_bottom"
SEGMENT = re.compile(r"^(Xr_\w+)(.*?)\bL=([\d.]+)(.*)$")


class AttemptError(Exception):
    pass


def shortened(length, segments):
    """The drawn length of each segment that leaves the composite's resistance where it was."""
    string = segments * (SEGMENT_OHM_PER_UM * (length - SEGMENT_LENGTH_BIAS) + HEADS_OHM)
    own = (string - TRIODE_OHM) / segments
    return round((own - HEADS_OHM) / SEGMENT_OHM_PER_UM + SEGMENT_LENGTH_BIAS, 2)


def core(text):
    lines, segments, found = text.splitlines(), [], None
    for line in lines:
        match = SEGMENT.match(line)
        if match and not match[1].startswith("Xr_dummy"):
            segments.append(line)
            found = float(match[3])
    if not segments:
        raise AttemptError("the core netlist holds no segment of the string")
    length = shortened(found, len(segments))
    last = segments[-1].split()
    if last[2] != "VSS":
        raise AttemptError(f"the string's last segment ends on {last[2]}, not VSS")
    written = []
    for line in lines:
        match = SEGMENT.match(line)
        if match:
            line = f"{match[1]}{match[2]}L={length:g}{match[4]}"
        if line.split()[:1] == last[:1]:
            words = line.split()
            words[2] = BOTTOM
            line = " ".join(words)
        if line.startswith(".subckt") and line.split()[1].endswith("_core"):
            line = f"{line} {BOTTOM}"
        if line.startswith(".ends"):
            written += [f"X{BOTTOM}_triode_{index} {BOTTOM} {TRIODE['gate']} VSS VSS sky130_fd_pr__nfet_01v8 "
                        f"L={TRIODE['l_um']:g} W={TRIODE['w_um']:g} nf=1 m=1" for index in range(TRIODE["fingers"])]
        written.append(line)
    return "\n".join(written) + "\n", length


def top(text):
    found = [line for line in text.splitlines() if line.startswith("xcore ")]
    if len(found) != 1:
        raise AttemptError("the top netlist must instantiate the core once")
    words = found[0].split()
    return text.replace(found[0], " ".join(words[:-1] + [BOTTOM, words[-1]]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/series_triode.py", description=__doc__.splitlines()[0])
    parser.add_argument("spice", help="folder of the built block's schematic netlists")
    parser.add_argument("-o", "--output", required=True, help="folder of the attempt's netlists")
    options = parser.parse_args(argv)
    source, output = Path(options.spice), Path(options.output)
    try:
        tops = [path for path in source.glob("*.spice") if not path.stem.endswith(("_core", "_startup", "_tree"))]
        cores = list(source.glob("*_core.spice"))
        if len(tops) != 1 or len(cores) != 1:
            raise AttemptError(f"{source}: one top netlist and one core netlist are needed")
        output.mkdir(parents=True, exist_ok=True)
        for path in source.glob("*.spice"):
            text = path.read_text()
            if path == cores[0]:
                text, length = core(text)
            elif path == tops[0]:
                text = top(text)
            (output / path.name).write_text(text)
    except (AttemptError, OSError) as error:
        print(f"series_triode: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}: string segments {length:g} um long, {TRIODE['fingers']} triode fingers of "
          f"{TRIODE['w_um']:g} x {TRIODE['l_um']:g} um on {TRIODE['gate']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
