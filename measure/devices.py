"""MOS devices of a circuit found by their terminals, in the expanded listing that ngspice runs.

A deck writes `listing e > FILE` and reads the names back in a backquote, so its probes hold on an
extraction too, where devices are renumbered, split into fingers and have drain and source swapped.
"""

import argparse
import re
import sys

# "  227 : n.xrx.xm1.nsg13_lv_nmos outn xrx.gatep xrx.tail 0 xrx.xm1:sg13g2_lv_nmos_psp w=..."
LINE = re.compile(r"^\s*\d+\s*:\s*(?P<name>n\S+)\s+(?P<drain>\S+)\s+(?P<gate>\S+)\s+(?P<source>\S+)\s+(?P<bulk>\S+)\s+(?P<model>\S+)")


class ListingError(Exception):
    """A listing that is missing or holds no MOS device."""


def read(path):
    """Every four-terminal MOS device of the listing as (name, drain, gate, source, bulk, model)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ListingError(f"{path}: {error.strerror}") from None
    devices = []
    for line in text.splitlines():
        match = LINE.match(line)
        if match and re.search(r"_(n|p)mos", match["model"].lower()):
            devices.append(tuple(match[key].lower() for key in ("name", "drain", "gate", "source", "bulk", "model")))
    if not devices:
        raise ListingError(f"{path}: no MOS device in the listing")
    return devices


def find(devices, gates, channel):
    """Devices whose gate is one of gates and whose drain and source are the two nets of channel, in
    either order. "any" stands for any net on one side."""
    first, second = (net.lower() for net in channel)
    found = []
    for name, drain, gate, source, _, _ in devices:
        if gate not in gates:
            continue
        for one, other in ((drain, source), (source, drain)):
            if one == first and (second == "any" or other == second) and other != first:
                found.append(name)
                break
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing")
    parser.add_argument("--gate", action="append", required=True, help="a gate net; each must drive a device")
    parser.add_argument("--channel", nargs=2, required=True, metavar=("NET", "NET"),
                        help="the nets at drain and source, in either order; the second may be 'any'")
    args = parser.parse_args(argv)
    try:
        devices = read(args.listing)
    except ListingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    gates = [gate.lower() for gate in args.gate]
    names = []
    for gate in gates:
        found = find(devices, [gate], args.channel)
        if not found:
            print(f"error: no device with its gate on {gate} between {' and '.join(args.channel)}", file=sys.stderr)
            return 1
        names.extend(found)
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
