# ============================================================================
# trimdac.py : device list of the trim DAC
# ============================================================================

from schematic import Sheet

s = Sheet("trimdac.sch : 6-bit offset-binary trim DAC")
ports = [("SUM", "io")] + [(f"D{k}", "in") for k in range(5, -1, -1)] \
    + [(f"D{k}B", "in") for k in range(5, -1, -1)] \
    + [("MUTE", "in"), ("MUTE_B", "in"), ("IREF", "in"), ("VPH", "io"), ("VNH", "io"), ("AGND", "io")]
for net, direction in ports:
    s.port(net, direction)

def nstack(prefix, top, gate, m, reason):
    nodes = [top, f"{prefix}1", f"{prefix}2", f"{prefix}3", "VNH"]
    for i in range(4):
        s.nmos(f"M{prefix}{i + 1}", nodes[i], gate, nodes[i + 1], "VNH", "1u", "10u",
               reason if i == 0 else "stack of 4, 40 um2 a unit", m=m)

def pstack(prefix, bottom, gate, m, reason, count=4):
    nodes = ["VPH"] + [f"{prefix}{i + 1}" for i in range(count - 1)] + [bottom]
    for i in range(count):
        s.pmos(f"M{prefix}{i + 1}", nodes[i + 1], gate, nodes[i], "VPH", "2u", "10u",
               reason if i == 0 else f"stack of {count}, 80 um2 a unit", m=m)

# The reference keeps m copies, because one draw there scales every bit
# alike (an LSB error that lsb_mv shows) or moves the fixed source against
# all bits at once (an offset that the search removes), never the step
# between two codes. Each weight and the fixed source below are built of
# unit stacks of their own, so every unit has its own mismatch draw.
s.group("Unit reference, 50 nA a unit")
nstack("NR", "IREF", "IREF", 16, "16 units, IREF = 0.8 uA, one draw sets the LSB")
nstack("NC", "PREF", "IREF", 32, "32 units into PREF, one draw shifts the offset")
pstack("PR", "PREF", "PREF", 32, "32 units, pMOS reference, one draw shifts the offset")

s.group("Fixed source and half unit")
for unit in range(32):
    pstack(f"PF{unit}_", "SUM", "PREF", 1, f"fixed source, unit {unit} of 32")
pstack("PH", "HU", "PREF", 1, "half unit, double length", count=8)
s.pmos("MHS", "SUM", "MUTE_B", "HU", "VPH", "1u", "0.45u", "switch")
s.pmos("MHA", "AGND", "MUTE", "HU", "VPH", "1u", "0.45u", "switch")

s.group("Binary sinks")
for k in range(5, -1, -1):
    for unit in range(2 ** k):
        nstack(f"B{k}U{unit}_", f"C{k}", "IREF", 1, f"bit {k}, unit {unit} of {2 ** k}")
    s.nmos(f"MS{k}", "SUM", f"D{k}", f"C{k}", "VNH", "1u", "0.45u", "switch")
    s.nmos(f"MA{k}", "AGND", f"D{k}B", f"C{k}", "VNH", "1u", "0.45u", "switch")

s.write("trimdac", __file__)
