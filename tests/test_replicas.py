# ==============================================================================
# test_replicas.py  Path replicas equal the ring's stage and tap
# ==============================================================================

import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# replica subcircuit, its file, and the ring subcircuit that it copies
REPLICAS = [
    ("receiver_stage", "receiver.spice", "ring_stage"),
    ("receiver_tap",   "receiver.spice", "ring_tap"),
    ("steering_stage", "steering.spice", "ring_stage"),
    ("steering_tap",   "steering.spice", "ring_tap"),
]


class NetlistError(ValueError):
    pass


def devices(text, name):
    """Devices of one subcircuit as sorted tuples of nodes, model and sizes."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines)
             if line.split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise NetlistError(f"{len(heads)} definitions of {name}")
    ports = lines[heads[0]].split()[2:]
    found = []
    for line in lines[heads[0] + 1:]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if not words[0].lower().startswith("x") or len(words) < 6:
            raise NetlistError(f"{name}: cannot read {line.strip()!r}")
        nodes, model, sizes = words[1:5], words[5], words[6:]
        values = {}
        for size in sizes:
            key, equals, value = size.partition("=")
            if not equals or not value:
                raise NetlistError(f"{name}: cannot read {size!r}")
            values[key.lower()] = value.lower()
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise NetlistError(f"{name}: {words[0]} has no {key}")
        # inner nodes are compared by position among the ports
        nodes = tuple(f"port{ports.index(node)}" if node in ports else node for node in nodes)
        found.append((nodes, model, tuple(sorted(values.items()))))
    else:
        raise NetlistError(f"{name}: no .ends")
    if not found:
        raise NetlistError(f"{name}: no devices")
    return sorted(found)


def read(file):
    return (CIRCUITS / file).read_text(encoding="ascii")


class Replicas(unittest.TestCase):

    def test_every_replica_equals_the_ring(self):
        ring = read("ring.spice")
        for replica, file, original in REPLICAS:
            with self.subTest(replica=replica):
                self.assertEqual(devices(read(file), replica), devices(ring, original))


class Comparison(unittest.TestCase):

    STAGE = """.subckt ring_stage a b y vdd vss
xpa  y a vdd vdd sg13_lv_pmos w=1.7u  l=0.13u ng=2 ad=0.323p as=0.578p pd=2.46u ps=4.76u   $ two fingers
xna  y a m   vss sg13_lv_nmos w=1.4u  l=0.13u ng=2 ad=0.266p as=0.476p pd=2.16u ps=4.16u
.ends ring_stage
"""

    def test_same_devices_in_another_order_match(self):
        lines = self.STAGE.splitlines()
        swapped = "\n".join([lines[0], lines[2], lines[1], lines[3]])
        self.assertEqual(devices(swapped, "ring_stage"), devices(self.STAGE, "ring_stage"))

    def test_renamed_ports_match(self):
        renamed = self.STAGE.replace(".subckt ring_stage a b y", ".subckt copy_stage in b out")
        renamed = renamed.replace(" y a ", " out in ").replace(".ends ring_stage", ".ends copy_stage")
        self.assertEqual(devices(renamed, "copy_stage"), devices(self.STAGE, "ring_stage"))

    def test_resized_device_differs(self):
        resized = self.STAGE.replace("w=1.4u", "w=1.5u")
        self.assertNotEqual(devices(resized, "ring_stage"), devices(self.STAGE, "ring_stage"))

    def test_rewired_device_differs(self):
        rewired = self.STAGE.replace("xna  y a m", "xna  y b m")
        self.assertNotEqual(devices(rewired, "ring_stage"), devices(self.STAGE, "ring_stage"))

    def test_missing_device_differs(self):
        shorter = "\n".join(line for line in self.STAGE.splitlines() if not line.startswith("xna"))
        self.assertNotEqual(devices(shorter, "ring_stage"), devices(self.STAGE, "ring_stage"))


class BrokenInput(unittest.TestCase):

    def test_missing_subcircuit(self):
        with self.assertRaises(NetlistError):
            devices(Comparison.STAGE, "ring_tap")

    def test_missing_ends(self):
        with self.assertRaises(NetlistError):
            devices(Comparison.STAGE.replace(".ends ring_stage", ""), "ring_stage")

    def test_missing_junction_area(self):
        with self.assertRaises(NetlistError):
            devices(Comparison.STAGE.replace(" ad=0.266p", ""), "ring_stage")

    def test_garbled_size(self):
        with self.assertRaises(NetlistError):
            devices(Comparison.STAGE.replace("w=1.4u", "w="), "ring_stage")


if __name__ == "__main__":
    unittest.main()
