# ----------------------------------------------------------------------------
# headroom.py: least Vds - Vdsat of every cascode and current source
# ----------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoomax import bench, probe
from hoomax.bench import BenchError

TOP_FILE = ROOT / "ip" / "hoomax.spice"
TOP      = "hoomax"
DUT      = "xdut"
TIMEOUT  = 600

# DC inputs, as given to alter and as printed in the worst-device lines
INPUTS = (("0", 0.0), ("20u", 20e-6), ("-20u", -20e-6))


@dataclass(frozen=True)
class Group:
    name:    str
    judged:  bool
    devices: tuple


GROUPS = (
    Group("cascode", True, (
        # cascodes
        "xbias.xn2c", "xbias.xs5c", "xinput.xkcp", "xinput.xkcn", "xinput.xrcp", "xinput.xrcn",
        "xcore.xminmax.xca", "xcore.xminmax.xcb", "xcore.xminmax.xdcc", "xcore.xminmax.xmcc",
        "xcore.xminmax.xmmc", "xcore.xout.xomc",
        # fold outputs
        "xinput.xfdcp", "xinput.xfocp", "xinput.xfdcn", "xinput.xfocn",
        "xcore.xout.xodc", "xcore.xout.xooc",
    )),
    Group("tail", True, (
        # follower tail, replica source, clamp tail and its replica, all against VDD,
        # one unit for its parallel units
        "xcore.xminmax.xt1", "xcore.xminmax.xisr1", "xcore.xminmax.xtk1", "xcore.xminmax.xtkr",
    )),
    Group("source", True, (
        # bias legs, G sink, replica sinks, low-density bias sink
        "xbias.xs1", "xcore.xminmax.xns", "xcore.xminmax.xrs", "xcore.xminmax.xvs",
        "xcore.xminmax.xts",
        # bias loads and amplifier loads
        "xbias.xp2", "xbias.xp3", "xinput.xrlp", "xinput.xrln",
    )),
    Group("mirror", False, (
        # mirror devices and Idc sinks under the cascodes
        "xbias.xn2", "xbias.xs5", "xinput.xkp1", "xinput.xkn1", "xcore.xminmax.xla1",
        "xcore.xminmax.xlb1", "xcore.xminmax.xmm1", "xcore.xout.xom",
        "xinput.xfdp1", "xinput.xfop1", "xinput.xfdn1", "xinput.xfon1", "xcore.xout.xod1",
        "xcore.xout.xoo",
    )),
    Group("selfcascode", False, (
        # lower halves of the C diode and its max copy, in triode by design
        "xcore.xminmax.xdc1", "xcore.xminmax.xmc1",
    )),
)

# S against VDD, reported on its own
S_DEVICE = "xcore.xminmax.xt1"


# ----------------------------------------------------------------------------
# Netlist structure
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Mosfet:
    name:   str
    drain:  str
    gate:   str
    source: str
    model:  str

    def finger(self, path, sign=1):
        """This MOSFET inside the instance path, with its ngspice device path."""
        instance = f"{path}.{self.name}"
        if self.name.startswith("x"):
            return Finger(instance, f"{instance}.m{self.model}", sign)
        return Finger(instance, instance, sign)


@dataclass(frozen=True)
class Instance:
    name:  str
    cell:  str
    nodes: tuple


@dataclass
class Subcircuit:
    name:      str
    ports:     list
    mosfets:   dict
    instances: dict


class Netlist:
    """Subcircuits of one netlist text, with their MOSFETs and instances, all in lower case."""

    def __init__(self, text):
        blocks = []
        current = None
        for statement in probe.group_statements(text.splitlines(keepends=True)):
            words = [word[3].lower() for word in probe.positional(statement)]
            if words[0] == ".subckt":
                if current is not None:
                    raise BenchError(f"subcircuit '{words[1]}' starts inside '{current[0][1]}'")
                current = (words, [])
            elif words[0] == ".ends":
                if current is None:
                    raise BenchError(f".ends on line {statement[0][0] + 1} closes no .subckt")
                blocks.append(current)
                current = None
            elif current is not None:
                current[1].append(words)
        if current is not None:
            raise BenchError(f"subcircuit '{current[0][1]}' is not closed by .ends")

        names = [header[1] for header, _ in blocks]
        self.cells = {}
        for header, body in blocks:
            name = header[1]
            if names.count(name) > 1:
                raise BenchError(f"subcircuit '{name}' is defined {names.count(name)} times")
            ports = []
            for word in header[2:]:
                if word == "params:":
                    break
                ports.append(word)
            self.cells[name] = Subcircuit(name, ports, *self._elements(name, body, set(names)))

    @staticmethod
    def _elements(cell, body, defined):
        mosfets = {}
        instances = {}
        for words in body:
            name = words[0]
            if name[0] == "m":
                if len(words) < 6:
                    raise BenchError(f"MOSFET '{name}' in '{cell}' has fewer than d g s b and a model")
                mosfets[name] = Mosfet(name, words[1], words[2], words[3], words[5])
            elif name[0] == "x" and probe.MOSFET_MODEL.fullmatch(words[-1]):
                if len(words) < 6:
                    raise BenchError(f"MOSFET '{name}' in '{cell}' has fewer than d g s b and a model")
                mosfets[name] = Mosfet(name, words[1], words[2], words[3], words[-1])
            elif name[0] == "x" and words[-1] in defined:
                instances[name] = Instance(name, words[-1], tuple(words[1:-1]))
        return mosfets, instances

    def cell(self, name):
        try:
            return self.cells[name.lower()]
        except KeyError:
            raise BenchError(f"subcircuit '{name}' is not in the netlist") from None


def read_with_includes(path, seen=None):
    """Text of a netlist file and of every file it includes, each file once."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return ""
    seen.add(path)
    parts = []
    for line in path.read_text().splitlines(keepends=True):
        words = line.split()
        if words and words[0].lower() == ".include":
            parts.append(read_with_includes(path.parent / words[1].strip("\"'"), seen))
        else:
            parts.append(line)
    return "".join(parts)


def top_text():
    return bench.top_text(TOP_FILE)


# ----------------------------------------------------------------------------
# Device lookup
# ----------------------------------------------------------------------------
# A checked device is named by its schematic path below the top level, such as
# xcore.xminmax.xt. A block simulated as its schematic holds that path. A flat
# block, such as the extracted core, holds the device as one or more fingers
# with the schematic's nets, an inner net of an instance x1 being x1_net.

@dataclass(frozen=True)
class Finger:
    instance: str
    vector:   str
    sign:     int


@dataclass(frozen=True)
class Placed:
    """A schematic MOSFET with its nets as named in its flattened block."""
    path:   str
    block:  str
    model:  str
    drain:  str
    gate:   str
    source: str

    @property
    def key(self):
        return (self.model, self.gate) + tuple(sorted((self.drain, self.source)))


class Lookup:
    """Fingers of every checked device in the simulated netlist."""

    def __init__(self, schematic, netlist, roles, top=TOP, dut=DUT):
        self.schematic = schematic
        self.netlist   = netlist
        self.roles     = {path.lower(): role for path, role in roles.items()}
        self.top       = top
        self.dut       = dut
        self.flat      = {}

    def place(self, path):
        """Schematic device of a path, with its instance chain and flattened nets."""
        names = path.lower().split(".")
        if len(names) < 2:
            raise BenchError(f"'{path}' names no device inside a block")
        cell = self.schematic.cell(self.top)
        chain = []
        for name in names[:-1]:
            if name not in cell.instances:
                raise BenchError(f"the schematic of '{cell.name}' has no instance '{name}' on the way to '{path}'")
            chain.append(cell.instances[name])
            cell = self.schematic.cell(chain[-1].cell)
        if names[-1] not in cell.mosfets:
            raise BenchError(f"the schematic of '{cell.name}' has no MOSFET '{names[-1]}' for '{path}'")
        device = cell.mosfets[names[-1]]
        inner = chain[1:]
        placed = Placed(
            path.lower(), chain[0].cell, device.model,
            self.flat_net(inner, device.drain),
            self.flat_net(inner, device.gate),
            self.flat_net(inner, device.source),
        )
        return chain, device, placed

    def flat_net(self, chain, net):
        """Name of a net once the instances of chain are flattened into the block."""
        levels = list(chain)
        while levels and net != "0":
            ports = self.schematic.cell(levels[-1].cell).ports
            if net not in ports:
                return "_".join([level.name for level in levels] + [net])
            net = levels[-1].nodes[ports.index(net)]
            levels.pop()
        return net

    def block_is_flat(self, block):
        """True for a flat block, False for its schematic; anything else fails."""
        if block not in self.flat:
            drawn = self.netlist.cell(block)
            drawn_names = set(drawn.mosfets) | set(drawn.instances)
            schematic = self.schematic.cell(block)
            if set(schematic.mosfets) | set(schematic.instances) <= drawn_names:
                self.flat[block] = False
            elif not drawn.instances:
                self.flat[block] = True
            else:
                raise BenchError(
                    f"subcircuit '{block}' in the netlist is neither its schematic nor flat "
                    f"(it holds instances {', '.join(sorted(drawn.instances))})"
                )
        return self.flat[block]

    def fingers(self, path):
        chain, device, placed = self.place(path)
        if self.block_is_flat(placed.block):
            return self.flat_fingers(chain[0].name, placed)
        return [self.schematic_finger(chain, device, path)]

    def schematic_finger(self, chain, device, path):
        cell = self.netlist.cell(chain[0].cell)
        for link in chain[1:]:
            found = cell.instances.get(link.name)
            if found is None or found.cell != link.cell:
                raise BenchError(f"subcircuit '{cell.name}' in the netlist has no instance '{link.name}' of '{link.cell}'")
            cell = self.netlist.cell(found.cell)
        drawn = cell.mosfets.get(device.name)
        if drawn != device:
            raise BenchError(f"'{path}' in the netlist is not the MOSFET of the schematic in ip/")
        return device.finger(".".join([self.dut] + [link.name for link in chain]))

    def block_devices(self, block_instance):
        """Every schematic MOSFET of a block, placed."""
        top = self.schematic.cell(self.top)
        pending = [(block_instance, top.instances[block_instance].cell)]
        found = []
        while pending:
            prefix, cell_name = pending.pop()
            cell = self.schematic.cell(cell_name)
            found += [self.place(f"{prefix}.{name}")[2] for name in cell.mosfets]
            pending += [(f"{prefix}.{name}", link.cell) for name, link in cell.instances.items()]
        return found

    def flat_fingers(self, block_instance, placed):
        role = self.roles.get(placed.path)
        for other in self.block_devices(block_instance):
            other_role = self.roles.get(other.path)
            if other.key == placed.key and other_role is not None and other_role != role:
                raise BenchError(
                    f"'{placed.path}' ({role}) and '{other.path}' ({other_role}) have the same model "
                    f"and nets ({placed.drain} {placed.gate} {placed.source}), so their fingers cannot be told apart"
                )

        drawn = self.netlist.cell(placed.block)
        found = []
        for mosfet in drawn.mosfets.values():
            if mosfet.model != placed.model or mosfet.gate != placed.gate:
                continue
            if (mosfet.drain, mosfet.source) == (placed.drain, placed.source):
                sign = 1
            elif (mosfet.source, mosfet.drain) == (placed.drain, placed.source):
                sign = -1
            else:
                continue
            found.append(mosfet.finger(f"{self.dut}.{block_instance}", sign))
        if not found:
            raise BenchError(
                f"no device of the flat '{placed.block}' matches '{placed.path}' "
                f"({placed.model}, d g s {placed.drain} {placed.gate} {placed.source})"
            )
        return found


def roles():
    return {path: group.name for group in GROUPS for path in group.devices}


def all_fingers(schematic, netlist):
    lookup = Lookup(schematic, netlist, roles())
    paths = [path for group in GROUPS for path in group.devices] + [S_DEVICE]
    return {path: lookup.fingers(path) for path in dict.fromkeys(paths)}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

BENCH_CIRCUIT = bench.CHANNEL_BENCH

INPUT_ECHO = re.compile(r"^headroom_input\s+(\S+)\s*$", re.MULTILINE)
VALUE      = re.compile(r"^(@m\.\S+\[vds(?:at)?\])\s*=\s*(\S+)\s*$", re.MULTILINE)


def vectors(finger_map):
    names = dict.fromkeys(
        f"@m.{finger.vector}[{quantity}]"
        for fingers in finger_map.values()
        for finger in fingers
        for quantity in ("vds", "vdsat")
    )
    return list(names)


def deck_text(header, netlist_file, finger_map):
    lines = [
        "* headroom: Vds and Vdsat of every cascode and current source",
        f".include {header}",
        f".include {netlist_file}",
        top_text(),
        BENCH_CIRCUIT,
        ".control",
        "set num_threads=1",
        "set numdgt=16",
    ]
    for label, _ in INPUTS:
        lines += [f"alter ict dc = {label}", "op", 'echo "headroom_input $&@ict[dc]"']
        lines += [f"print {vector}" for vector in vectors(finger_map)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run and read
# ----------------------------------------------------------------------------

def read_log(log, returncode, deck, finger_map):
    """Vds and Vdsat of every finger, one dictionary for each input."""
    bench.check_log(log, returncode, deck)

    echoes = list(INPUT_ECHO.finditer(log))
    if len(echoes) != len(INPUTS):
        raise BenchError(f"{deck} finished {len(echoes)} of {len(INPUTS)} operating points")
    wanted = vectors(finger_map)
    results = []
    for index, ((label, current), echo) in enumerate(zip(INPUTS, echoes)):
        seen = float(echo.group(1))
        if abs(seen - current) > 1e-4 * abs(current) + 1e-15:
            raise BenchError(f"operating point {index + 1} of {deck} used {seen:g} A instead of {label}")
        end = echoes[index + 1].start() if index + 1 < len(echoes) else len(log)
        values = {match.group(1).lower(): float(match.group(2)) for match in VALUE.finditer(log, echo.end(), end)}
        missing = [vector for vector in wanted if vector not in values]
        if missing:
            raise BenchError(f"{deck} printed no {missing[0]} at {label} ({len(missing)} missing)")
        results.append(values)
    return results


def simulate(folder, header, netlist_file, finger_map):
    deck     = folder / "headroom.sp"
    log_file = folder / "headroom.log"
    deck.write_text(deck_text(header, netlist_file, finger_map))
    log, returncode = bench.run_ngspice(deck, log_file, TIMEOUT)
    return read_log(log, returncode, deck, finger_map)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
# Both kinds report Vds and Vdsat as positive magnitudes. A finger drawn with
# drain and source swapped reports a negative Vds, so its sign is turned back
# to the schematic's direction.

def device_margin(values, fingers):
    """Least Vds - Vdsat over the fingers of one device, and the finger that holds it."""
    return min(
        (finger.sign * values[f"@m.{finger.vector}[vds]"] - values[f"@m.{finger.vector}[vdsat]"], finger.instance)
        for finger in fingers
    )


def group_margins(results, finger_map, devices):
    """Least margin of a group and where it sits, the first of equal ones kept."""
    least, worst = None, None
    for (label, _), values in zip(INPUTS, results):
        for path in devices:
            margin, finger = device_margin(values, finger_map[path])
            if least is None or margin < least:
                least, worst = margin, (path, label, finger)
    return least, worst


def worst_text(worst):
    """Schematic device and input of a least margin, and its finger where the block is flat."""
    path, label, finger = worst
    device = f"{DUT}.{path}"
    if finger == device:
        return f"{device} at {label}"
    return f"{device} at {label}, finger {finger}"


def report(results, finger_map):
    figures = {}
    worst = {}
    for group in GROUPS:
        figures[group.name], worst[group.name] = group_margins(results, finger_map, group.devices)
    s_margin, _ = group_margins(results, finger_map, (S_DEVICE,))

    overall, overall_worst = None, None
    for group in GROUPS:
        if group.judged and (overall is None or figures[group.name] < overall):
            overall, overall_worst = figures[group.name], worst[group.name]

    lines = [
        f"margin_v = {overall:.10g}",
        *(f"{group.name}_margin_v = {figures[group.name]:.10g}" for group in GROUPS),
        f"s_margin_v = {s_margin:.10g}",
        f"worst device {worst_text(overall_worst)}",
    ]
    lines += [f"worst {group.name} {worst_text(worst[group.name])}" for group in GROUPS]
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder       = Path(os.environ["SIGNOFF_DIR"])
    header       = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist_file = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    try:
        schematic  = Netlist(read_with_includes(TOP_FILE))
        netlist    = Netlist(netlist_file.read_text())
        finger_map = all_fingers(schematic, netlist)
        (folder / "headroom_fingers.txt").write_text("".join(
            f"{path:24} {', '.join(finger.instance + (' reversed' if finger.sign < 0 else '') for finger in fingers)}\n"
            for path, fingers in finger_map.items()
        ))
        results = simulate(folder, header, netlist_file, finger_map)
    except (BenchError, probe.ProbeError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(results, finger_map)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
