"""Merge the parallel fingers of an extracted netlist and drop its shorted dummies.

Magic writes each finger of a drawn device as its own transistor. Two reductions give the same
circuit with fewer instances, as LVS reduces it:

- A transistor whose drain, gate, source and body are one net (a dummy tied to its rail) carries
  no current and loads only that rail: it is dropped.
- Fingers with the same four nets, model, width and length are one device of m fingers. Each
  merged instance takes the mean of its fingers' junction areas and perimeters, taken in its own
  drain and source order, since m multiplies them. It also takes mult = m: the kit's mismatch
  term divides by sqrt(mult), which is how the fingers' independent mismatch averages.

Every capacitor and resistor is kept as extracted.

    python3 -m yelenv.reduce_extracted build/extracted/yelenv_core.spice OUT.spice
"""

import argparse
import collections
import sys

GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_instance(line):
    """Nets, model and parameters of a transistor line X d g s b model k=v ..."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError("short transistor line: %s" % line)
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError("unparsed field %r in: %s" % (item, line))
        key, value = item.split("=", 1)
        params[key] = value
    return fields[0], fields[1:5], fields[5], params


def is_mos(line):
    fields = line.split()
    return len(fields) >= 6 and fields[0][0] in "Xx" and "fet" in fields[5]


class Device:
    """One instance: its nets (drain, gate, source, body), model, sizes, geometry and count m."""

    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = list(nets)
        self.model = model
        self.params = dict(params)
        self.geometry = {key: float(self.params.pop(key, 0)) for key in GEOMETRY}
        self.m = 1

    def size(self):
        return (self.model, self.params.get("w"), self.params.get("l"), self.params.get("nf", "1"))

    def geometry_from(self, drain):
        """Junction geometry with the given net taken as the drain."""
        if self.nets[0] == drain:
            return dict(self.geometry)
        return {"ad": self.geometry["as"], "as": self.geometry["ad"],
                "pd": self.geometry["ps"], "ps": self.geometry["pd"]}

    def absorb(self, others):
        """Take the devices in others as more units of this one (mean geometry, m added)."""
        members = [self] + others
        total = sum(device.m for device in members)
        sums = dict.fromkeys(GEOMETRY, 0.0)
        for device in members:
            geometry = device.geometry_from(self.nets[0])
            for key in GEOMETRY:
                sums[key] += geometry[key] * device.m
        self.geometry = {key: sums[key] / total for key in GEOMETRY}
        self.m = total

    def line(self):
        fields = [self.name] + self.nets + [self.model]
        fields += ["%s=%s" % (key, value) for key, value in self.params.items()]
        fields += ["%s=%.6g" % (key, self.geometry[key]) for key in GEOMETRY]
        if self.m > 1:
            # m multiplies the device; the kit's mismatch term divides by sqrt(mult), which
            # m does not reach, so both are given and a merged device has the mismatch of the
            # mean of its fingers, as the fingers drawn apart have.
            fields.append("m=%d mult=%d" % (self.m, self.m))
        return " ".join(fields)


def merge_parallel(devices):
    groups = collections.OrderedDict()
    for device in devices:
        drain, gate, source, body = device.nets
        key = device.size() + (frozenset((drain, source)), gate, body)
        groups.setdefault(key, []).append(device)
    merged = []
    for members in groups.values():
        members[0].absorb(members[1:])
        merged.append(members[0])
    return merged


def reduce(lines):
    """The reduced lines, and a dict of counts."""
    head, body, tail = [], [], []
    devices = []
    ports = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation line, which this script does not join: %s" % line)
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
            head.append(line)
        elif line.lower().startswith(".ends"):
            tail.append(line)
        elif is_mos(line):
            name, nets, model, params = parse_instance(line)
            if "m" in params or "mult" in params:
                raise NetlistError("already multiplied: %s" % line)
            devices.append(Device(name, nets, model, params))
        elif tail:
            tail.append(line)
        elif body or devices or ports:
            body.append(line)
        else:
            head.append(line)

    counts = {"transistors": len(devices)}
    devices = [device for device in devices if len(set(device.nets)) > 1]
    counts["dummies"] = counts["transistors"] - len(devices)
    devices = merge_parallel(devices)
    counts["instances"] = len(devices)
    return head + [device.line() for device in devices] + body + tail, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    with open(arguments.extracted) as handle:
        lines = handle.read().splitlines()
    try:
        text, counts = reduce(lines)
    except NetlistError as error:
        sys.exit("reduce_extracted: %s" % error)
    header = ("* Generated by yelenv.reduce_extracted from %s: %d transistors as drawn, %d shorted "
              "dummies dropped, %d instances after parallel fingers merged; capacitors and "
              "resistors as extracted" % (arguments.extracted, counts["transistors"],
                                          counts["dummies"], counts["instances"]))
    with open(arguments.output, "w") as handle:
        handle.write("\n".join([header] + text) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main()
