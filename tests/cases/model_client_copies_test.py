import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
DEVICE = re.compile(r"name=(\w+) l=([0-9.]+)u w=([0-9.]+)u ng=(\d+)")
COPY = re.compile(r"^(x\w+_copy) .* w=([0-9.]+)u l=([0-9.]+)u ng=(\d+) m=1$", re.MULTILINE)


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def client_devices():
    """Name -> (W, L, fingers) of every MOS in the client's schematic."""
    return {name: (float(w), float(l), int(ng)) for name, l, w, ng in DEVICE.findall(read("xschem/krill_ota.sch"))}


def copies(path):
    return {name: (float(w), float(l), int(ng)) for name, w, l, ng in COPY.findall(read(path))}


def finger(device):
    width, length, fingers = device
    return width / fingers, length


# The benches read the client's VDSAT and gm from copies of its devices, because an extracted client has no
# device names. A resized client with a copy left behind would read another device without an error.
class ClientCopies(unittest.TestCase):

    def test_window_copies_are_one_finger_of_the_client(self):
        devices = client_devices()
        found = copies("bench/client_probe.inc")
        self.assertEqual(set(found), {"xpair_copy", "xload_copy"})
        for copy, original in (("xpair_copy", "M1"), ("xload_copy", "M4")):
            width, length, fingers = found[copy]
            self.assertEqual(fingers, 1, copy)
            self.assertAlmostEqual(width, finger(devices[original])[0], places=6, msg=copy)
            self.assertAlmostEqual(length, finger(devices[original])[1], places=6, msg=copy)

    def test_model_bench_copies_equal_the_pair(self):
        devices = client_devices()
        found = copies("bench/model/model.py")
        self.assertEqual(set(found), {"xm1_copy", "xm2_copy"})
        for copy, original in (("xm1_copy", "M1"), ("xm2_copy", "M2")):
            self.assertEqual(found[copy], devices[original], copy)

    def test_a_copy_of_another_size_is_found(self):
        devices = client_devices()
        width, length, fingers = devices["M1"]
        text = "xpair_copy d g s 0 sg13_lv_nmos w=%gu l=%gu ng=1 m=1\n" % (2 * width / fingers, length)
        self.assertNotAlmostEqual(float(COPY.findall(text)[0][1]), finger(devices["M1"])[0], places=6)

    def test_schematic_lists_the_pair_and_load(self):
        self.assertTrue({"M1", "M2", "M3", "M4"} <= set(client_devices()))


if __name__ == "__main__":
    unittest.main()
